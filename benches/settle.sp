Tusvin stage step response at 50 and 70 MS/s against a stretched reference
.include $ROOT/benches/step_stage.inc

.control

* reference: step period stretched five times
* Steps up to 100 ps, since the stage rests for most of each stretched phase. Against 20 ps
* steps the reference moves by about 10 uV and settle.error_50_pct by 0.001% at tt.
alterparam per = 100n
reset
tran 20p 405n 0 100p
let vind = v(inp_src) - v(inn_src)
let p1 = v(xdut.p1e)
let p2 = v(xdut.p2e)
let ivdd = -i(vdd)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata settle_ref.txt vind outp outn p1 p2 ivdd vdd

* regulating amplifiers' source nodes
set source_p_node = xdut.vrp
set source_n_node = xdut.vrn

* 50 MS/s, on to the end of the phase 1 after the step
save v(xdut.vbc) v($source_p_node) v($source_n_node)
alterparam per = 20n
reset
tran 10p 92n
let vind = v(inp_src) - v(inn_src)
let p1 = v(xdut.p1e)
let p2 = v(xdut.p2e)
let ivdd = -i(vdd)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
let vbc = v(xdut.vbc)
let source_p = v($source_p_node)
let source_n = v($source_n_node)
wrdata settle_50.txt vind outp outn p1 p2 ivdd vdd vbc source_p source_n

* 70 MS/s
alterparam per = 14.2857n
reset
tran 10p 58n
let vind = v(inp_src) - v(inn_src)
let p1 = v(xdut.p1e)
let p2 = v(xdut.p2e)
let ivdd = -i(vdd)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata settle_70.txt vind outp outn p1 p2 ivdd vdd
.endc
.end
