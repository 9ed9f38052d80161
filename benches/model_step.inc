* Tusvin stage step at 50 MS/s for the model bench, after step_stage.inc, as in the settle bench
.control
alterparam per = 20n
reset
tran 10p 81n
let vind = v(inp_src) - v(inn_src)
let p1 = v(xdut.p1e)
let p2 = v(xdut.p2e)
let ivdd = -i(vdd)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
wrdata model_step.txt vind outp outn p1 p2 ivdd vdd
.endc
