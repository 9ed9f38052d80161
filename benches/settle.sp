Tusvin stage step response at 50 and 70 MS/s against a stretched reference
.include $ROOT/benches/step_stage.inc

.control

* four runs: the reference with its step period stretched five times, 50 MS/s on to the end
* of the phase 1 after the step, 70 MS/s, and 50 MS/s with held and consecutive full-scale steps
* The reference takes steps up to 100 ps, since the stage rests for most of each stretched
* phase. Against 20 ps steps the reference moves by about 10 uV and settle.error_50_pct by
* 0.001% at tt. The faster runs give their 10 ps step as the largest, which is ngspice's default.
* The return run reads only the common mode at its phase ends, so it takes steps up to 50 ps,
* which moved its worst phase end by 0.03 mV at ss_hot against 10 ps and halves its time.
* The values are quoted because ngspice rewrites bare numbers in a list in its own notation.
set rates = ( "ref" "50" "70" "return" )
set periods = ( "100n" "20n" "14.2857n" "20n" )
set returns = ( "0" "0" "0" "1" )
set time_steps = ( "20p" "10p" "10p" "10p" )
set stops = ( "405n" "92n" "58n" "432n" )
set largest_steps = ( "100p" "10p" "10p" "50p" )

* vbc and the regulating amplifiers' source nodes, in every table but read from settle_50 only
set source_p_node = xdut.vrp
set source_n_node = xdut.vrn
save v(xdut.vbc) v($source_p_node) v($source_n_node)

foreach run 1 2 3 4
  alterparam per = $periods[$run]
  alterparam ret = $returns[$run]
  reset
  tran $time_steps[$run] $stops[$run] 0 $largest_steps[$run]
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
  wrdata settle_$rates[$run].txt vind outp outn p1 p2 ivdd vdd vbc source_p source_n
end
.endc
.end
