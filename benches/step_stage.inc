* Tusvin stage with its step sources, brought to its zero-input steady state
.param per=20n amp=0.4
.param tstep={3*per}

* returns from full scale: with ret = 1 the input goes on to -0.8 V, -0.8 V and +0.8 V, 4, 7 and
* 10 periods after the step, so the output comes back to zero from +0.8 V, goes to -0.8 V and
* comes back again. Then +0.8, -0.8, -0.8 and +0.8 V follow in four consecutive periods from 13
* periods after the step, so the output goes to +0.8 V, 0, -0.8 V and 0 with no hold between.
* With ret = 0 those pulses lie a second later, beyond every run's end, where they add no time
* points that would move the other runs' figures.
.param ret=0
.param treturn={tstep + 1 - ret}

* stage
.include $ROOT/spice/stage.spice
xdut inp inn outp outn vcm clk iref vdd 0 tusvin_stage

* supply, reference current with its output resistance and pin capacitance
vdd vdd 0 {vdd}
iiref vdd iref 10u
riref vdd iref 10meg
ciref iref 0 1p

* common mode and clock through their source impedances
vcmsrc vcm_src 0 {vdd/2}
rvcm vcm_src vcm 100
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {per/2-100p} {per})
rclk clk_src clk 50
vclkn clkn_src 0 pulse({vdd} 0 0 100p 100p {per/2-100p} {per})

* differential step, sampled in one phase 1 only
vstepp inp_src vcm_src pwl(0 0 {tstep-per/4} 0 {tstep-per/4+200p} {amp} {tstep+3*per/4} {amp} {tstep+3*per/4+200p} 0
+ {treturn+15*per/4} 0 {treturn+15*per/4+200p} {-amp} {treturn+19*per/4} {-amp} {treturn+19*per/4+200p} 0
+ {treturn+27*per/4} 0 {treturn+27*per/4+200p} {-amp} {treturn+31*per/4} {-amp} {treturn+31*per/4+200p} 0
+ {treturn+39*per/4} 0 {treturn+39*per/4+200p} {amp} {treturn+43*per/4} {amp} {treturn+43*per/4+200p} 0
+ {treturn+51*per/4} 0 {treturn+51*per/4+200p} {amp} {treturn+55*per/4} {amp} {treturn+55*per/4+200p} {-amp}
+ {treturn+63*per/4} {-amp} {treturn+63*per/4+200p} {amp} {treturn+67*per/4} {amp} {treturn+67*per/4+200p} 0)
vstepn inn_src vcm_src pwl(0 0 {tstep-per/4} 0 {tstep-per/4+200p} {-amp} {tstep+3*per/4} {-amp} {tstep+3*per/4+200p} 0
+ {treturn+15*per/4} 0 {treturn+15*per/4+200p} {amp} {treturn+19*per/4} {amp} {treturn+19*per/4+200p} 0
+ {treturn+27*per/4} 0 {treturn+27*per/4+200p} {amp} {treturn+31*per/4} {amp} {treturn+31*per/4+200p} 0
+ {treturn+39*per/4} 0 {treturn+39*per/4+200p} {-amp} {treturn+43*per/4} {-amp} {treturn+43*per/4+200p} 0
+ {treturn+51*per/4} 0 {treturn+51*per/4+200p} {-amp} {treturn+55*per/4} {-amp} {treturn+55*per/4+200p} {amp}
+ {treturn+63*per/4} {amp} {treturn+63*per/4+200p} {-amp} {treturn+67*per/4} {-amp} {treturn+67*per/4+200p} 0)
rinp inp_src inp 100
rinn inn_src inn 100

.include $ROOT/benches/next_stage.inc

* CMFB and summing nodes at their steady state, taken from a zero-input run of the same deck
.param vcmfbic=0.79 c2bic=0.79 c2tic=0.6 outic=0.6 sumic=0.6
.ic v(xdut.vcmfb)={vcmfbic} v(xdut.xcmfb.c2bp)={c2bic} v(xdut.xcmfb.c2bn)={c2bic}
+ v(xdut.xcmfb.c2tp)={c2tic} v(xdut.xcmfb.c2tn)={c2tic}
+ v(outp)={outic} v(outn)={outic} v(xdut.sump)={sumic} v(xdut.sumn)={sumic}

* rshunt: the clocked stage's operating point does not converge at ss_cold without it (1 TOhm from
* every node to ground, a picoampere at most against nanoamperes of gate current)
.option method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames

* the early phases open the first switch of each phase, so they mark the phase ends

* start from vcmfb = vbc, then eight zero-input cycles find the steady state
* vbc comes from a transient's initial point, because a plain operating point has floating
* summing nodes and does not converge at ss_cold
tran 10p 20p
let vbc0 = v(xdut.vbc)[0]
echo "vbc_op = $&vbc0"
alterparam vcmfbic = $&vbc0
alterparam c2bic = $&vbc0
let half = v(vdd)[0] / 2
alterparam c2tic = $&half
alterparam outic = $&half
alterparam sumic = $&half
alterparam amp = 0
reset
save v(vdd) v(outp) v(outn) v(xdut.sump) v(xdut.sumn) v(xdut.vcmfb) v(xdut.xcmfb.c2bp) v(xdut.xcmfb.c2bn) v(xdut.xcmfb.c2tp) v(xdut.xcmfb.c2tn)
tran 20p 160n 0 100p
meas tran vcmfb_ss find v(xdut.vcmfb) at=159.9n
meas tran c2b_ss find v(xdut.xcmfb.c2bp) at=159.9n
meas tran c2bn_ss find v(xdut.xcmfb.c2bn) at=159.9n
meas tran c2t_ss find v(xdut.xcmfb.c2tp) at=159.9n
meas tran c2tn_ss find v(xdut.xcmfb.c2tn) at=159.9n
meas tran outp_ss find v(outp) at=159.9n
meas tran outn_ss find v(outn) at=159.9n
meas tran sump_ss find v(xdut.sump) at=159.9n
meas tran sumn_ss find v(xdut.sumn) at=159.9n
meas tran vdd_ss find v(vdd) at=159.9n
let c2b = (c2b_ss + c2bn_ss) / 2
let c2t = (c2t_ss + c2tn_ss) / 2
let outcm = (outp_ss + outn_ss) / 2
let sumcm = (sump_ss + sumn_ss) / 2
echo "vcmfb_start = $&vcmfb_ss"
let cmoff = 1000 * (outcm - vdd_ss / 2)
echo "cm_start_mv = $&cmoff"
alterparam vcmfbic = $&vcmfb_ss
alterparam c2bic = $&c2b
alterparam c2tic = $&c2t
alterparam outic = $&outcm
alterparam sumic = $&sumcm
alterparam amp = 0.4
save v(outp) v(outn) v(xdut.p1e) v(xdut.p2e) i(vdd) v(vdd) v(inp_src) v(inn_src)
.endc
