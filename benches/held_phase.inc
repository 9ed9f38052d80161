* Tusvin stage built from its blocks, the phase that the deck names held (held = 2: integration, 1: sampling), DC restored across Cf and C1
.param per=20n vbcic=0.79
.param restore=0 vcfp=0 vcfn=0 vc1p={vdd/2-vbcic} vc1n={vdd/2-vbcic}
.param vac=0 iac=0 vaccm=0 iaccm=0 sig=0 pin_signal=0
.param reference_resistance=1m reference_noisy=0
.param slewstep=0 slewat=3n slewwidth=6n

* blocks
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 tusvin_clkgen
xbias iref vbn vbnc vbpc vbp vbc vrp vrn vdd 0 tusvin_bias
xota otainp otainn otaoutp otaoutn otavcmfb vbp vbpc vbnc vbn vrp vrn vdd 0 tusvin_ota
xcmfb outp outn vcmfb vcm vbc p1 p1b p2 p2b vdd 0 tusvin_cmfb

* OTA input pins, series sources for the OTA's own noise gain
vpin_p sump otainp dc 0 ac {pin_signal/2}
vpin_n sumn otainn dc 0 ac {-pin_signal/2}

* Tian probes at the OTA outputs and at the vcmfb gate pin, idle unless vac, iac, vaccm or iaccm is set
vprobe_p otaoutp outp dc 0 ac {vac}
iprobe_p otaoutp 0 dc 0 ac {iac}
vprobe_n otaoutn outn dc 0 ac {-vac}
iprobe_n otaoutn 0 dc 0 ac {-iac}
vprobe_cm vcmfb otavcmfb dc 0 ac {vaccm}
iprobe_cm vcmfb 0 dc 0 ac {iaccm}

* the stage's own switches, Cs, Cf and loads, S2 on the references
.include $ROOT/spice/stage.spice
xcaps vinp vinn sump sumn outp outn vcm refp refn p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 tusvin_stage_caps

* S2 references, the stage input in the integration phase
* slewstep moves them in a transient with the phase held (model bench), zero elsewhere
* rreference is 1 mOhm and silent except in the noise deck's known case
vsigp refp_sig vcm dc 0 ac {sig/2} pulse(0 {slewstep/2} {slewat} 50p 50p {slewwidth} 1)
rreference refp refp_sig r={reference_resistance} noisy={reference_noisy}
vsign refn vcm dc 0 ac {-sig/2} pulse(0 {-slewstep/2} {slewat} 50p 50p {slewwidth} 1)

* DC restoration across Cf and C1, left out of the transient
* The 1 MH inductors make the transient fail at its first time point, so the transient runs
* without them. The held analyses after it take series sources at the capacitor voltages that
* it measured, so the operating point lands where the clocked stage sits at the end of the held phase.
.if (restore == 1)
lcfp outp dcfp 1meg
vcfp dcfp sumn dc {vcfp}
lcfn outn dcfn 1meg
vcfn dcfn sump dc {vcfn}
lc1p outp dc1p 1meg
vc1p dc1p vcmfb dc {vc1p}
lc1n outn dc1n 1meg
vc1n dc1n vcmfb dc {vc1n}
.endif

* supply and reference current
vdd vdd 0 {vdd}
iiref vdd iref 10u
riref vdd iref 10meg noisy=0
ciref iref 0 1p

* common mode, clock and inputs through their source impedances
* The DC value of a clock pulse is its first level, so .op, .ac and .noise see clk low and hold
* phase 2 here (phase 1 in the next stage), or with held = 1 see clk high and hold phase 1.
* Both forms give the same edges from the first falling edge on.
.param clkfirst={held == 1 ? vdd : 0} clkdelay={held == 1 ? per/2 : 0}
vcmsrc vcm_src 0 {vdd/2}
rvcm vcm_src vcm 100 noisy=0
vclk clk_src 0 pulse({clkfirst} {vdd-clkfirst} {clkdelay} 100p 100p {per/2-100p} {per})
rclk clk_src clk 50 noisy=0
vclkn clkn_src 0 pulse({vdd-clkfirst} {clkfirst} {clkdelay} 100p 100p {per/2-100p} {per})
bheld_phase held_phase_flag 0 v={held}
rinp vcm_src vinp 100 noisy=0
rinn vcm_src vinn 100 noisy=0

.include $ROOT/benches/next_stage.inc

.ic v(vcmfb)={vbcic} v(xcmfb.c2bp)={vbcic} v(xcmfb.c2bn)={vbcic}
+ v(xcmfb.c2tp)={vdd/2} v(xcmfb.c2tn)={vdd/2}
+ v(outp)={vdd/2} v(outn)={vdd/2} v(sump)={vdd/2} v(sumn)={vdd/2}

* A plain operating point of the clocked stage has floating summing nodes and does not converge
* at ss_cold, so the start comes from a transient's initial point with the .ic above, and the
* held operating point gets a nodeset at the transient's end-of-phase values. rshunt (1 TOhm from
* every node, a picoampere against nanoamperes of gate current) lets ngspice converge there.
.param nsoutp={vdd/2} nsoutn={vdd/2} nsvcmfb=0.79 nssump={vdd/2} nssumn={vdd/2}
.nodeset v(outp)={nsoutp} v(outn)={nsoutn} v(vcmfb)={nsvcmfb} v(sump)={nssump} v(sumn)={nssumn}

.option method=gear reltol=1e-4 rshunt=1e12

.control
set wr_singlescale
set wr_vecnames

* CMFB start from the bias generator
tran 10p 20p
let vbc0 = v(vbc)[0]
alterparam vbcic = $&vbc0
reset

save v(p1e) v(p2e) v(vdd) v(outp) v(outn) v(vcmfb) v(sump) v(sumn) v(held_phase_flag)

* four clocked cycles, sampled where the clock edge that ends the held phase begins
* Even the early phase falls inside the kick of that edge, whose outputs move by several mV within 0.5 ns.
tran 10p 82n 0 100p
set endplot = $curplot
let phase = v(held_phase_flag)[0]
let held_at = 70n + 10n * (phase - 1)
let early_level = -1
if phase eq 1
  meas tran early_level find v(p1e) at=$&held_at
else
  meas tran early_level find v(p2e) at=$&held_at
end
if early_level < 0.9 * v(vdd)[0]
  echo "Error: held phase $&phase is not active at $&held_at s"
  quit 1
end
let end_outp = -99
let end_outn = -99
let end_vcmfb = -99
let end_sump = -99
let end_sumn = -99
meas tran end_outp find v(outp) at=$&held_at
meas tran end_outn find v(outn) at=$&held_at
meas tran end_vcmfb find v(vcmfb) at=$&held_at
meas tran end_sump find v(sump) at=$&held_at
meas tran end_sumn find v(sumn) at=$&held_at
if end_outp < -9 or end_outn < -9 or end_vcmfb < -9 or end_sump < -9 or end_sumn < -9
  echo "Error: end-of-phase measure failed"
  quit 1
end

setplot const
let held_phase = {$endplot}.phase
let held_outp = {$endplot}.end_outp
let held_outn = {$endplot}.end_outn
let held_vcmfb = {$endplot}.end_vcmfb
let held_sump = {$endplot}.end_sump
let held_sumn = {$endplot}.end_sumn
let cf_p = held_outp - held_sumn
let cf_n = held_outn - held_sump
let c1_p = held_outp - held_vcmfb
let c1_n = held_outn - held_vcmfb
alterparam restore = 1
alterparam nsoutp = $&held_outp
alterparam nsoutn = $&held_outn
alterparam nsvcmfb = $&held_vcmfb
alterparam nssump = $&held_sump
alterparam nssumn = $&held_sumn
alterparam vcfp = $&cf_p
alterparam vcfn = $&cf_n
alterparam vc1p = $&c1_p
alterparam vc1n = $&c1_n
reset

* held operating point against the end of the held phase
op
let op_outp = v(outp)
let op_outn = v(outn)
let op_vcmfb = v(vcmfb)
let op_sump = v(sump)
let op_sumn = v(sumn)
echo "held_outp_v = $&op_outp (end of phase $&const.held_phase $&const.held_outp)"
echo "held_outn_v = $&op_outn (end of phase $&const.held_phase $&const.held_outn)"
echo "held_vcmfb_v = $&op_vcmfb (end of phase $&const.held_phase $&const.held_vcmfb)"
echo "held_sump_v = $&op_sump (end of phase $&const.held_phase $&const.held_sump)"
echo "held_sumn_v = $&op_sumn (end of phase $&const.held_phase $&const.held_sumn)"
let held_error = max(max(abs(op_outp - const.held_outp), abs(op_outn - const.held_outn)), abs(op_vcmfb - const.held_vcmfb))
let held_error = max(held_error, max(abs(op_sump - const.held_sump), abs(op_sumn - const.held_sumn)))
if held_error > 2m
  echo "Error: held operating point is $&held_error V from the end of phase $&const.held_phase"
  quit 1
end
let phase_on = v(p2) * (const.held_phase - 1) + v(p1) * (2 - const.held_phase)
let phase_off = v(p1) * (const.held_phase - 1) + v(p2) * (2 - const.held_phase)
if phase_on < 0.9 * v(vdd) or phase_off > 0.1 * v(vdd)
  echo "Error: clock generator does not hold phase $&const.held_phase at the operating point"
  quit 1
end
.endc
