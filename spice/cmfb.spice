* Tusvin switched-capacitor common-mode feedback
.subckt tusvin_cmfb outp outn vcmfb vcm vbc p1 p1b p2 p2b vdd vss

* C1, always across output and vcmfb, 75 fF each (7 um MIM)
* 54 fF took 21.5 cycles of common-mode start-up at ss_cold against the limit of 20
xc1p outp vcmfb cap_cmim w=7u l=7u
xc1n outn vcmfb cap_cmim w=7u l=7u

* C2, charged to vcm - vbc in phase 1, equal to C1 so each phase 2 removes about half of C1's error
xc2p c2tp c2bp cap_cmim w=7u l=7u
xc2n c2tn c2bn cap_cmim w=7u l=7u

* every switch passes a level near VDD/2 (vcm, vbc, vcmfb or an output), where each device has
* only about 0.5 V of drive at ss_cold, so the switches are twice the minimum for C2 to settle within a phase
* The PMOS keeps twice the NMOS width, because equal widths left 16 mV of common-mode error at ff_cold.

* phase 1 switches
xs1tpn c2tp p1 vcm vss sg13_lv_nmos w=1u l=0.13u
xs1tpp c2tp p1b vcm vdd sg13_lv_pmos w=2u l=0.13u
xs1bpn c2bp p1 vbc vss sg13_lv_nmos w=1u l=0.13u
xs1bpp c2bp p1b vbc vdd sg13_lv_pmos w=2u l=0.13u
xs1tnn c2tn p1 vcm vss sg13_lv_nmos w=1u l=0.13u
xs1tnp c2tn p1b vcm vdd sg13_lv_pmos w=2u l=0.13u
xs1bnn c2bn p1 vbc vss sg13_lv_nmos w=1u l=0.13u
xs1bnp c2bn p1b vbc vdd sg13_lv_pmos w=2u l=0.13u

* phase 2 switches
xs2tpn c2tp p2 outp vss sg13_lv_nmos w=1u l=0.13u
xs2tpp c2tp p2b outp vdd sg13_lv_pmos w=2u l=0.13u
xs2bpn c2bp p2 vcmfb vss sg13_lv_nmos w=1u l=0.13u
xs2bpp c2bp p2b vcmfb vdd sg13_lv_pmos w=2u l=0.13u
xs2tnn c2tn p2 outn vss sg13_lv_nmos w=1u l=0.13u
xs2tnp c2tn p2b outn vdd sg13_lv_pmos w=2u l=0.13u
xs2bnn c2bn p2 vcmfb vss sg13_lv_nmos w=1u l=0.13u
xs2bnp c2bn p2b vcmfb vdd sg13_lv_pmos w=2u l=0.13u

.ends tusvin_cmfb
