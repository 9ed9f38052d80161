* Tusvin cascode bias generator, 10 uA reference from the bench
.subckt tusvin_bias iref vbn vbnc vbpc vbp vbc vrp vrn vdd vss

* reference diode and its copies
* long devices, so the copies hold 10 uA whatever their drain voltage
xmi iref iref vss vss sg13_lv_nmos w=4u l=2u
xmi2 vbp iref vss vss sg13_lv_nmos w=4u l=2u
xmi3 vpl iref vss vss sg13_lv_nmos w=4u l=2u
xmpl vpl vpl vdd vdd sg13_lv_pmos w=8u l=2u

* vbp at the top sources' density
xmpd vbp vbp vdd vdd sg13_lv_pmos w=9u l=0.3u

* vbn at the sinks' density, 12 uA into one 6 um finger
* every NMOS on vbn has 6 um fingers, because the threshold moves with finger width
xmpn vbn vpl vdd vdd sg13_lv_pmos w=9.6u l=2u
xmnd vbn vbn vss vss sg13_lv_nmos w=6u l=0.5u

* regulating-amplifier load diodes, fed by the amplifier replicas below (four thirds on the PMOS side, half on the NMOS side),
* so every amplifier runs at its replica's density whatever the mirror errors
* Smaller replicas put a slow pole on vbpc and vbnc, inside every regulating loop (an eighth left 49 to 54 deg).
* xmbpc at the density of the sixth-size diode before it, eight times as wide
xmbpc vbpc vbpc vdd vdd sg13_lv_pmos w=76.8u l=1u ng=16
xmbnc vbnc vbnc vss vss sg13_lv_nmos w=3.2u l=2u

* folding-node level, VDD minus the VSG difference of a dense and a sparse PMOS
* xmpa sets the tops' drain at 0.11 to 0.14 V, which the OTA's DC gain at ss_hot needs
xmpa fold_level fold_level vdd vdd sg13_lv_pmos w=0.45u l=0.3u
xmpas fold_level vbn vss vss sg13_lv_nmos w=1.25u l=0.5u
xr0s xr0 vbp vdd vdd sg13_lv_pmos w=4.88u l=0.3u
xrw xr0 fold_level vss vdd sg13_lv_pmos w=9u l=0.3u

* vrp, shared source of every PMOS-side regulating amplifier
* xrap sets it so that each amplifier holds its folding node at xr0
* vrp, xrap, vbpc and the loads form a loop whose gain is the loads' current over the replica's.
* With a sixth-size replica (gain 13) it rang for tens of ns after every slewing step, and the output
* common mode rose through the next phase 1. Eight 0.55 um fingers at the amplifiers' density take
* the gain to 1.6, for 48 uA more in xrps, and vrp needs no gate capacitor, which would slow it.
xrap vbpc xr0 vrp vss sg13_lv_nmos w=4.4u l=0.13u ng=8
xrps vrp vbn vss vss sg13_lv_nmos w=72u l=0.5u ng=12

* replica of one OTA side, top at 1/14.3 scale, sink and tail parts one finger each
* the pair replica draws from the folding-node replica, the sink replica through the cascode
* its top is regulated like a folding node and each NMOS sits at its OTA drain voltage
* vbc is the vcmfb gate voltage that carries the branch current at balance
* xr75 is 1/14.2 of a top's vbp part, 1% over the replica's 1/14.3 scale, which lowers the output
* common mode by about 3 mV
xr75 xr1 vbp vdd vdd sg13_lv_pmos w=13.5u l=0.3u ng=2
xrc xr1 vbc vdd vdd sg13_lv_pmos w=7u l=0.2u
* gate capacitance on vbc, about 0.9 pF, the dominant pole of the replica's diode loop
* C2 shares its charge with vbc in every phase 1, and at full output vcmfb sits away from vbc, so
* vbc moves by about 1.4 mV at ss_hot. The large gate spreads that move over several cycles.
xcvbc vdd vbc vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xrcas vbc gcr xr1 vdd sg13_lv_pmos w=12.6u l=0.3u
* amplifier like one finger of the vrp replica, or the output common mode moves
xrbp gcr xr1 vrp vss sg13_lv_nmos w=0.55u l=0.13u
xrbl gcr vbpc vdd vdd sg13_lv_pmos w=9.6u l=1u ng=2
xrwc vbc sink_level replica_sink vss sg13_lv_nmos w=48u l=0.5u ng=4
xrs replica_sink vbn vss vss sg13_lv_nmos w=6u l=0.5u
xrpr xr1 vmid trr vss sg13_lv_nmos w=9.85u l=0.4u
xrt trr vbn vss vss sg13_lv_nmos w=6u l=0.5u

* VDD/2 for the pair replica, two equal PMOS diodes with their wells on their sources
xdv1 vmid vmid vdd vdd sg13_lv_pmos w=1u l=4u
xdv2 vss vss vmid vmid sg13_lv_pmos w=1u l=4u

* sink level, VGS difference of a dense and a sparse NMOS, 0.07 to 0.09 V
* A higher sink level gains DC gain but leaves the NMOS cascode no room at full output.
xmnb sink_level sink_level vss vss sg13_lv_nmos w=2.8u l=0.5u
xmnbs sink_level vbp vdd vdd sg13_lv_pmos w=2.25u l=0.3u
* follower at half its first width on a 1 um sink, 8.6 uA at tt
xrwn vdd sink_level xnr vss sg13_lv_nmos w=20u l=0.5u ng=2
xrsn xnr vbn vss vss sg13_lv_nmos w=6u l=1u

* vrn, shared source of every NMOS-side regulating amplifier
xran vbnc xnr vrn vdd sg13_lv_pmos w=8.5u l=0.8u
xrns vrn vbp vdd vdd sg13_lv_pmos w=45u l=0.3u ng=5
* gate capacitance on vrn, about 0.5 pF to VSS, for the cascode gates' charge that the amplifiers
* dump into vrn while the output slews
xcvrn vss vrn vss vss sg13_lv_nmos w=20u l=2u ng=2
.ends tusvin_bias
