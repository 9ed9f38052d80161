* Tusvin integrator stage
.subckt tusvin_stage vinp vinn outp outn vcm clk iref vdd vss
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss tusvin_clkgen
xbias iref vbn vbnc vbpc vbp vbc vrp vrn vdd vss tusvin_bias
xota sump sumn outp outn vcmfb vbp vbpc vbnc vbn vrp vrn vdd vss tusvin_ota
xcmfb outp outn vcmfb vcm vbc p1 p1b p2 p2b vdd vss tusvin_cmfb

* S2 references on vcm
xcaps vinp vinn sump sumn outp outn vcm vcm vcm p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss tusvin_stage_caps
.ends tusvin_stage

* switches, Cs, Cf and their loads
* The held-phase benches instantiate this cell with S2 on their own references, so every switch
* and capacitor of the stage belongs in here, where a resize reaches the benches and the model.
.subckt tusvin_stage_caps vinp vinn sump sumn outp outn vcm refp refn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss

* vinp side, lands on the OTA input whose Cf goes to outp
xs1p vinp ctp p1 p1b vdd vss tusvin_tgate
xs2pa ctp refp p2 p2b vdd vss tusvin_tgate
xs2pb ctp refp p2 p2b vdd vss tusvin_tgate
xs3p cbp vcm p1e p1eb vdd vss tusvin_tgate
xs4pa cbp sumn p2e p2eb vdd vss tusvin_tgate
xs4pb cbp sumn p2e p2eb vdd vss tusvin_tgate
* Cs and Cf, 300 fF of MIM each (14.1 um square at 1.5 fF/um2) for a unity integrator gain
* MIM top plate on the quiet side
xcsp cbp ctp cap_cmim w=14.1u l=14.1u
xcfp sumn outp cap_cmim w=14.1u l=14.1u

* vinn side
xs1n vinn ctn p1 p1b vdd vss tusvin_tgate
xs2na ctn refn p2 p2b vdd vss tusvin_tgate
xs2nb ctn refn p2 p2b vdd vss tusvin_tgate
xs3n cbn vcm p1e p1eb vdd vss tusvin_tgate
xs4na cbn sump p2e p2eb vdd vss tusvin_tgate
xs4nb cbn sump p2e p2eb vdd vss tusvin_tgate
* Cs and Cf as on the vinp side
xcsn cbn ctn cap_cmim w=14.1u l=14.1u
xcfn sump outn cap_cmim w=14.1u l=14.1u

* bottom plates of Cs (ctp, ctn) and Cf (outp, outn) to substrate, an estimated 15 fF each
cbotp ctp vss 15f
cbotn ctn vss 15f
cbfp outp vss 15f
cbfn outn vss 15f

* wire loads on the summing nodes and the Cs top plates, an estimated 5 fF each
cwsp sump vss 5f
cwsn sumn vss 5f
cwcp cbp vss 5f
cwcn cbn vss 5f
.ends tusvin_stage_caps
