* Tusvin folded-cascode OTA with regulated cascodes
.subckt tusvin_ota inp inn outp outn vcmfb vbp vbpc vbnc vbn vrp vrn vdd vss

* input pair
* L 0.4 keeps the tail above 120 mV at ss_cold with the input at VDD/2
xm1a foldn inp tail vss sg13_lv_nmos w=128u l=0.4u ng=8
xm1b foldp inn tail vss sg13_lv_nmos w=128u l=0.4u ng=8
* tail, 288 uA on vbn
* every NMOS on vbn has 6 um fingers like the bias diode, because the threshold moves with finger width
xmt tail vbn vss vss sg13_lv_nmos w=144u l=0.5u ng=24

* top sources, 75% on vbp and 25% on vcmfb
* 336 uA a side, so the cascode keeps 48 uA while the pair slews and the folding node never collapses
xtp75p foldp vbp vdd vdd sg13_lv_pmos w=273u l=0.3u ng=30
xtp75n foldn vbp vdd vdd sg13_lv_pmos w=273u l=0.3u ng=30
* short device keeps the gate load on vcmfb near 0.15 pF
xtpcp foldp vcmfb vdd vdd sg13_lv_pmos w=84u l=0.3u ng=9
xtpcn foldn vcmfb vdd vdd sg13_lv_pmos w=84u l=0.3u ng=9

* PMOS cascodes, short for a high folding-node pole
xcpp outp gcpp foldp vdd sg13_lv_pmos w=240u l=0.5u ng=20
xcpn outn gcpn foldn vdd sg13_lv_pmos w=240u l=0.5u ng=20

* NMOS cascodes
xcnp outp gcnp xnp vss sg13_lv_nmos w=192u l=0.8u ng=16
xcnn outn gcnn xnn vss sg13_lv_nmos w=192u l=0.8u ng=16

* sinks, 192 uA on vbn
xsnp xnp vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=16
xsnn xnn vbn vss vss sg13_lv_nmos w=96u l=0.5u ng=16

* regulating amplifiers on the PMOS cascodes
* common source from vrp, so the folding node sits one VGS above vrp
xrapp gcpp foldp vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xrapn gcpn foldn vrp vss sg13_lv_nmos w=3.2u l=0.13u ng=2
xlapp gcpp vbpc vdd vdd sg13_lv_pmos w=57.6u l=1u ng=6
xlapn gcpn vbpc vdd vdd sg13_lv_pmos w=57.6u l=1u ng=6

* regulating amplifiers on the NMOS cascodes
xranp gcnp xnp vrn vdd sg13_lv_pmos w=21.2u l=0.5u ng=2
xrann gcnn xnn vrn vdd sg13_lv_pmos w=21.2u l=0.5u ng=2
xlanp gcnp vbnc vss vss sg13_lv_nmos w=12.8u l=1u ng=6
xlann gcnn vbnc vss vss sg13_lv_nmos w=12.8u l=1u ng=6

.ends tusvin_ota
