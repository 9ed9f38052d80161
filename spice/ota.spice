* Tusvin folded-cascode OTA with regulated cascodes
.subckt tusvin_ota inp inn outp outn vcmfb vbp vbpg vbn vbnc vlp vln vdd vss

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

* PMOS cascodes, a third of the first cut's gate area, so the regulating loop can cross at 1.5 fc
xcpp outp gcpp foldp vdd sg13_lv_pmos w=90u l=0.3u ng=9
xcpn outn gcpn foldn vdd sg13_lv_pmos w=90u l=0.3u ng=9

* NMOS cascodes, L 0.4 for the DC gain at ss_hot
xcnp outp gcnp xnp vss sg13_lv_nmos w=56u l=0.4u ng=7
xcnn outn gcnn xnn vss sg13_lv_nmos w=56u l=0.4u ng=7

* sinks, 16 fingers on vbn
* More sink current squeezes the cascode at full output and slows the end of the step at ss_hot.
xsnp xnp vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=16
xsnn xnn vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=16

* PMOS-side regulating amplifiers, folded
* The input's drain sits one VSG above vbpg, so gcpp can fall to about 0.3 V at full output
* with no device of the amplifier in triode.
xrapp foldcp foldp rsp vss sg13_lv_nmos w=8u l=0.3u ng=4
xrapn foldcn foldn rsp vss sg13_lv_nmos w=8u l=0.3u ng=4
* four top fingers, so the input carries the source less the load, about 30 uA
xsapp foldcp vbp vdd vdd sg13_lv_pmos w=36.4u l=0.3u ng=4
xsapn foldcn vbp vdd vdd sg13_lv_pmos w=36.4u l=0.3u ng=4
xgapp gcpp vbpg foldcp vdd sg13_lv_pmos w=4u l=0.13u ng=2
xgapn gcpn vbpg foldcn vdd sg13_lv_pmos w=4u l=0.13u ng=2
xlapp gcpp vbn vss vss sg13_lv_nmos w=6u l=0.5u ng=1
xlapn gcpn vbn vss vss sg13_lv_nmos w=6u l=0.5u ng=1
* shared source, own sink and level device
* The level device's gate is on vlp, so the folding nodes sit at vlp when it runs at the inputs' density.
xsrsp rsp vbn vss vss sg13_lv_nmos w=36u l=0.5u ng=6
xlvrp vdd vlp rsp vss sg13_lv_nmos w=10.4u l=0.3u ng=4

* NMOS-side regulating amplifiers, common source, long devices for gain
xranp gcnp xnp rsn vdd sg13_lv_pmos w=17u l=0.8u ng=2
xrann gcnn xnn rsn vdd sg13_lv_pmos w=17u l=0.8u ng=2
xlanp gcnp vbnc vss vss sg13_lv_nmos w=6.4u l=2u ng=2
xlann gcnn vbnc vss vss sg13_lv_nmos w=6.4u l=2u ng=2
* shared source, own source current and level device on the sink level vln
xsrsn rsn vbp vdd vdd sg13_lv_pmos w=54.6u l=0.3u ng=6
xlvrn vss vln rsn vdd sg13_lv_pmos w=17u l=0.8u ng=2

.ends tusvin_ota
