* Tusvin non-overlapping clock generator
.subckt tusvin_clkgen_inv in out vdd vss wn=0.5 wp=1
xn out in vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1
.ends

* out is high while a and b are both low, or while c is low
.subckt tusvin_clkgen_gate a b c out vdd vss wn=1 wp=3 wc=0.3
* c next to the output, so a main phase ends soon after its lag input rises
xnc out c mid vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1
xna mid a vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1
xnb mid b vss vss sg13_lv_nmos w={wn*1u} l=0.13u ng=1
* series pmos at three times the nmos width, so the phase's start keeps up with its end
xpa stack a vdd vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1
xpb out b stack vdd sg13_lv_pmos w={wp*1u} l=0.13u ng=1
* only holds out high from the clock edge until the lag input rises
xpc out c vdd vdd sg13_lv_pmos w={wc*1u} l=0.13u ng=1
.ends

* One phase and its complement. The phase starts once the clock input and the other phase's
* tracking input are both low, and ends when the lag input rises after the clock input (the
* early phases tie lag high and end at the clock edge). on is high while the phase is on. The
* complement goes through an always-on transmission gate and the true side through an
* inverter of about the same delay, and a weak cross-coupled pair pulls the two driver inputs
* into step. Every device scales with size, the driver nmos width in um.
.subckt tusvin_clkgen_phase clock other lag on p pb vdd vss size=1 gate=1
* gate above 1 where on also drives a tracking resistor
xgate clock other lag on vdd vss tusvin_clkgen_gate wn={size*gate} wp={size*gate*3} wc={size*0.3}
* weak nmos holds the start of p back to the pass gate's slow rising edge
xinvert on low vdd vss tusvin_clkgen_inv wn={size*0.45} wp={size*1.3}
* wide pmos for the rising edge, which the nmos passes poorly
xpassn on vdd high vss sg13_lv_nmos w={size/2*1u} l=0.13u ng=1
xpassp on vss high vdd sg13_lv_pmos w={size*1.5*1u} l=0.13u ng=1
* alignment pair, weak enough for the drivers' inputs to overpower it
xholdhigh high low vdd vss tusvin_clkgen_inv wn={size/10} wp={size/5}
xholdlow low high vdd vss tusvin_clkgen_inv wn={size/10} wp={size/5}
* about 100 to 150 ps edges (10 to 90 %) into the switch gates at tt
xdrivep low p vdd vss tusvin_clkgen_inv wn={size} wp={size*2}
xdrivepb high pb vdd vss tusvin_clkgen_inv wn={size} wp={size*2}
.ends

.subckt tusvin_clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss
* Clock buffers, sized for the phase gates' clock inputs (16 and 26 um). Phase 2 has to end
* within about one inverter delay of phase 1 after its clock edge. The next stage's generator
* runs on the inverted clock, and its p1 switches kick our outputs if they open before our p2e
* has fallen.
xclkb clk clkb vdd vss tusvin_clkgen_inv wn=1.5 wp=3
xclkd clkb clkd vdd vss tusvin_clkgen_inv wn=1.5 wp=3

* Each phase waits for the other's main gate output through a poly resistor into the other
* phase's gate inputs, not for the other's drivers. The RC delay moves much less with the
* corner than a gate delay, which keeps the gap within 150 to 350 ps from ff_cold to ss_cold,
* where a chain of gates spreads by about 2.3 times. The gap then relies on the drivers of the
* two phases keeping step, so both use the same scaled cell.
* 2.5 kOhm into 26 um of phase 2's gate inputs
xtrack1 on1 track1 vss rppd w=0.5u l=4.6u
* 3.7 kOhm into 16 um of phase 1's gate inputs
xtrack2 on2 track2 vss rppd w=0.5u l=7.1u

* lag of the main phases behind the early ones, about 105 ps at ff_cold
* each inverter drives the lag input of its main phase (2 and 4)
xlag1 start1 lag1 vdd vss tusvin_clkgen_inv wn=0.37 wp=0.74
xlag2 start2 lag2 vdd vss tusvin_clkgen_inv wn=0.58 wp=1.16

* outputs, size in proportion to the switch gates on each (4, 2, 8 and 4)
* the early phases use the same cell with lag tied high, so their rising edges match
* the main gates are stronger by the tracking load they drive (phase 1's is the larger one)
xphase1 clkb track2 lag1 on1 p1 p1b vdd vss tusvin_clkgen_phase size=2 gate=1.5
xphase1e clkb track2 vdd start1 p1e p1eb vdd vss tusvin_clkgen_phase size=1
xphase2 clkd track1 lag2 on2 p2 p2b vdd vss tusvin_clkgen_phase size=4 gate=1.1
xphase2e clkd track1 vdd start2 p2e p2eb vdd vss tusvin_clkgen_phase size=2
.ends
