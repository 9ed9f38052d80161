Tusvin stage start-up from a supply ramp with every capacitor discharged
.param vcmfbic=0 ramp=100n

* stage
.include $ROOT/spice/stage.spice
xdut inp inn outp outn vcm clk iref vdd 0 tusvin_stage

* supply and reference ramp up in 100 ns, or start at full value for the second run
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iiref vdd iref pwl(0 0 {ramp} 10u)
riref vdd iref 10meg
ciref iref 0 1p

* common mode follows the supply, inputs at the common mode
vcmsrc vcm_src 0 pwl(0 0 {ramp} {vdd/2})
rvcm vcm_src vcm 100
rinp vcm_src inp 100
rinn vcm_src inn 100

* bench clock at 50 MHz from the start
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclk clk_src clk 50
vclkn clkn_src 0 pulse({vdd} 0 0 100p 100p 9.9n 20n)

.include $ROOT/benches/next_stage.inc

.ic v(xdut.vcmfb)={vcmfbic}

.option method=gear reltol=1e-4 rshunt=1e12
.control
save v(outp) v(outn) v(xdut.p1e) v(xdut.p2e) v(vdd) v(vcm_src) v(xdut.vcmfb)
set wr_singlescale
set wr_vecnames

* every capacitor discharged
tran 20p 540n 0 100p uic
let p1 = v(xdut.p1e)
let p2 = v(xdut.p2e)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
let vcm = v(vcm_src)
let vcmfb = v(xdut.vcmfb)
wrdata startup.txt outp outn p1 p2 vdd vcm vcmfb
let vfinal = vdd[length(vdd) - 1]

* supply already up and vcmfb held at it for the operating point, to show that no state locks
alterparam vcmfbic = $&vfinal
alterparam ramp = 1p
reset
tran 20p 540n 0 100p
let p1 = v(xdut.p1e)
let p2 = v(xdut.p2e)
let outp = v(outp)
let outn = v(outn)
let vdd = v(vdd)
let vcm = v(vcm_src)
let vcmfb = v(xdut.vcmfb)
wrdata startup_high.txt outp outn p1 p2 vdd vcm vcmfb
.endc
.end
