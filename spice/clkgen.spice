* Tusvin non-overlapping clock generator
.subckt tusvin_clkgen_inv in out vdd vss wn=0.5 wp=1
xn out in vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1
.ends

* series pmos at three times the nmos width, so the rising edge keeps up with the falling one
.subckt tusvin_clkgen_nor a b out vdd vss wn=0.5 wp=1.5
xna out a vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1
xnb out b vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1
xpa stack a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1
xpb out b stack vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1
.ends

* One phase and its complement, high from the rise of start until both start and stop have
* fallen. The true side goes through an always-on transmission gate and the complement through
* an inverter of about the same delay, and a weak cross-coupled pair pulls the two driver inputs
* into step. Every device scales with size, the driver nmos width in um.
.subckt tusvin_clkgen_phase start stop p pb vdd vss size=1
* drives the gate and inverter below plus the driver gate seen through the pass gate
xgate start stop active vdd vss tusvin_clkgen_nor wn={size*0.75} wp={size*2.25}
* weak nmos slows the complement's rise to the pass gate's slow rising edge
xinvert active high vdd vss tusvin_clkgen_inv wn={size/3} wp={size}
* wide pmos for the rising edge, which the nmos passes poorly
xpassn active vdd low vss sg13_lv_nmos w={size/2*1u} l=0.13u ng=1
xpassp active vss low vdd sg13_lv_pmos w={size*1.5*1u} l=0.13u ng=1
* alignment pair, weak enough for the drivers' inputs to overpower it
xholdhigh high low vdd vss tusvin_clkgen_inv wn={size/10} wp={size/5}
xholdlow low high vdd vss tusvin_clkgen_inv wn={size/10} wp={size/5}
* about 100 to 170 ps edges (10 to 90 %) into the switch gates at tt
xdrivep low p vdd vss tusvin_clkgen_inv wn={size} wp={size*2}
xdrivepb high pb vdd vss tusvin_clkgen_inv wn={size} wp={size*2}
.ends

.subckt tusvin_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* clock input, small to keep the 50 Ohm source's load light
xclkb clk clkb vdd vss tusvin_clkgen_inv wn=0.5 wp=1
xclkd clkb clkd vdd vss tusvin_clkgen_inv wn=0.5 wp=1

* latch, each side waits for the other phase's late output to fall
* sized for the phase gates that each side feeds (p2 and p2e are twice p1 and p1e)
xlatch1 clkb p2 n1 vdd vss tusvin_clkgen_nor wn=1.5 wp=4.5
xlatch2 clkd p1 n2 vdd vss tusvin_clkgen_nor wn=2 wp=6

* lag of the late phases behind the early ones, four small inverters for about 150 ps at tt
xlag1a n1 lag1a vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8
xlag1b lag1a lag1b vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8
xlag1c lag1b lag1c vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8
xlag1d lag1c late1 vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8
xlag2a n2 lag2a vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8
xlag2b lag2a lag2b vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8
xlag2c lag2b lag2c vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8
xlag2d lag2c late2 vdd vss tusvin_clkgen_inv wn=0.4 wp=0.8

* outputs, size in proportion to the switch gates on each (4, 2, 8 and 4)
* the early phases use the same cell with stop tied low, so their rising edges match
xphase1 n1 late1 p1 p1b vdd vss tusvin_clkgen_phase size=2
xphase1e n1 vss p1e p1eb vdd vss tusvin_clkgen_phase size=1
xphase2 n2 late2 p2 p2b vdd vss tusvin_clkgen_phase size=4
xphase2e n2 vss p2e p2eb vdd vss tusvin_clkgen_phase size=2
.ends
