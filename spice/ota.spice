* Tusvin folded-cascode OTA with regulated cascodes
.subckt tusvin_ota inp inn outp outn vcmfb vbp vbpc vbnc vbn vrp vrn vdd vss

* input pair
* L 0.4 keeps the tail above 120 mV at ss_cold with the input at VDD/2
xm1a foldn inp tail vss sg13_lv_nmos w=128u l=0.4u ng=8
xm1b foldp inn tail vss sg13_lv_nmos w=128u l=0.4u ng=8
* tail, 26 fingers of about 12.8 uA on vbn, the only slewing current
* every NMOS on vbn has 6 um fingers like the bias diode, because the threshold moves with finger width
xmt tail vbn vss vss sg13_lv_nmos w=156u l=0.5u ng=26

* top sources, the half tail plus the sink current, about the tail a side
* the vbp part alone carries 1.2 times the half tail, so a start with vcmfb at VDD cannot starve the cascodes
xtpbp foldp vbp vdd vdd sg13_lv_pmos w=191.1u l=0.3u ng=21
xtpbn foldn vbp vdd vdd sg13_lv_pmos w=191.1u l=0.3u ng=21
* 31 to 40% of the top current on vcmfb, short and dense, about 0.2 pF of gate a side by the gm/ID tables
xtpcp foldp vcmfb vdd vdd sg13_lv_pmos w=100u l=0.2u ng=10
xtpcn foldn vcmfb vdd vdd sg13_lv_pmos w=100u l=0.2u ng=10

* PMOS cascodes, a third of the first cut's gate area for a fast regulating loop
xcpp outp gcpp foldp vdd sg13_lv_pmos w=180u l=0.3u ng=18
xcpn outn gcpn foldn vdd sg13_lv_pmos w=180u l=0.3u ng=18

* NMOS cascodes, half the first cut's width for less output load
xcnp outp gcnp xnp vss sg13_lv_nmos w=96u l=0.5u ng=12
xcnn outn gcnn xnn vss sg13_lv_nmos w=96u l=0.5u ng=12

* sinks, 16 fingers on vbn
* More sink current squeezes the cascode at full output and slows the end of the step at ss_hot.
xsnp xnp vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=16
xsnn xnn vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=16

* regulating amplifiers on the PMOS cascodes
* common source from vrp, so the folding node sits one VGS above vrp
xrapp gcpp foldp vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xrapn gcpn foldn vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xlapp gcpp vbpc vdd vdd sg13_lv_pmos w=57.6u l=1u ng=6
xlapn gcpn vbpc vdd vdd sg13_lv_pmos w=57.6u l=1u ng=6

* regulating amplifiers on the NMOS cascodes, 20 uA each, long devices for gain
xranp gcnp xnp vrn vdd sg13_lv_pmos w=17u l=0.8u ng=2
xrann gcnn xnn vrn vdd sg13_lv_pmos w=17u l=0.8u ng=2
xlanp gcnp vbnc vss vss sg13_lv_nmos w=6.4u l=2u ng=2
xlann gcnn vbnc vss vss sg13_lv_nmos w=6.4u l=2u ng=2

.ends tusvin_ota
