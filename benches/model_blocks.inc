* Tusvin stage model parameters from block runs: clock timing, feedback factor, gain curve, loop and slew
* Follows held_phase.inc with the integration phase held (held = 2).
.control
* clock timing, from the running clock of the held-phase transient
setplot $endplot
let p1 = v(p1e)
let p2 = v(p2e)
let vdd = v(vdd)
wrdata model_clock.txt p1 p2 vdd

* feedback factor, from the outputs to the OTA inputs at 10 MHz
setplot const
alterparam vac = 1
reset
ac lin 1 10meg 10meg
let beta = abs((v(otainp) - v(otainn)) / (v(outp) - v(outn)))
echo "model_beta = $&beta"
setplot const
alterparam vac = 0

* gain curve: the outputs moved to each level with the CMFB's C1 sources, 0.1 V apart, the Cf
* sources trimmed by secant steps until the C1 loop carries no differential current, so the OTA
* alone holds the output there (as full_output.inc does at 0.8 V with one step)
* Each level starts from the last level's trim, and -0.8 V from the opposite of the trim at 0.8 V.
* A level that does not converge within eight operating points ends the sweep there, which is the
* end of the swing. The sources are moved with alter, since a reset would read the whole netlist
* again for every point.
* At tt gmin stepping failed at every level and source stepping found the point, so gmin
* stepping is off for the sweep. A reset sets it on again: at ss_cold the points after a retry
* below came by dynamic gmin stepping (logs of the CI run on eb9ac3f).
reset
option gminsteps=0
setplot const
let point_loop = 1e9
op
set opplot = $curplot
let point_loop = (i(vc1p) - i(vc1n)) / 2 * 1e6
set loop_now = $&point_loop
setplot const
let loop_now = $loop_now
if abs(loop_now) > 1e8
* Without gmin stepping the zero-output point failed at ss_cold on an extracted core of the
* attempts note (attempt 5), where the held operating point before it had converged with it, so
* a failed point is taken again with ngspice's default stepping (gminsteps=1, dynamic gmin
* stepping), the one that the held operating point uses. Ten fixed gmin steps failed there
* with both cascode pairs at 0.13 um (the cascodes_minimum_length fault at ss_cold).
  reset
  option gminsteps=1
  op
  set opplot = $curplot
  echo "gain_retry = 0"
  option gminsteps=0
end
setplot $opplot
let zero_vod = v(outp) - v(outn)
let zero_vid = v(otainp) - v(otainn)
let zero_cm = (v(outp) + v(outn)) / 2
echo "gain_point = $&zero_vod $&zero_vid 0 $&zero_cm"
let zero_outp = v(outp)
let zero_outn = v(outn)
let zero_vcmfb = v(vcmfb)
let zero_sump = v(sump)
let zero_sumn = v(sumn)
set outp_now = $&zero_outp
set outn_now = $&zero_outn
set vcmfb_now = $&zero_vcmfb
set sump_now = $&zero_sump
set sumn_now = $&zero_sumn
setplot const
let last_outp = $outp_now
let last_outn = $outn_now
let last_vcmfb = $vcmfb_now
let last_sump = $sump_now
let last_sumn = $sumn_now
let trim_guess = 0
let sweep_open = 1
let full_found = 0
let trim_full = 0
* No point of the sweep falls back to ngspice's transient operating point (optran with a zero
* step), which at ss_cold spent 76 and 92 s on the two points that then failed (a copy of this
* deck timed point by point), before their retries took 4 s each, and which can end on a state
* that is not a DC solution. Its first three numbers keep the stepping that the points had: the
* Newton start, gmin stepping off as above (on after a retry's reset) and source stepping.
optran 1 0 1 0 10u 0
foreach level 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 -0.8
  setplot const
  if sweep_open > 0.5
    let half = $level / 2
    if half < 0
      let trim_now = -trim_full
    else
      let trim_now = trim_guess
    end
    let trim_last = 0
    let loop_last = 0
    let iteration = 0
    let converged = 0
    while iteration < 8
      setplot const
      let lvl_c1p = c1_p + half
      let lvl_c1n = c1_n - half
      let lvl_cfp = cf_p + half + trim_now / 2
      let lvl_cfn = cf_n - half - trim_now / 2
      alter vc1p dc = $&lvl_c1p
      alter vc1n dc = $&lvl_c1n
      alter vcfp dc = $&lvl_cfp
      alter vcfn dc = $&lvl_cfn
      let point_loop = 1e9
      op
      set opplot = $curplot
      let point_loop = (i(vc1p) - i(vc1n)) / 2 * 1e6
      let point_off = 0
      if abs(point_loop) < 1e8
        let point_off = abs(v(outp) - v(outn) - ($level))
      end
      set loop_now = $&point_loop
      set off_now = $&point_off
      setplot const
      let loop_now = $loop_now
      let off_now = $off_now
      if abs(loop_now) > 1e8 or off_now > 0.02
* A failed operating point leaves the const plot current and point_loop at its mark, and with
* attempt 5 of the attempts note one level at ss_cold found a second state 0.7 V off its level
* (output common mode 0.32 V). Such a point is taken again from a fresh netlist with nodesets at
* the last converged level.
        alterparam vc1p = $&lvl_c1p
        alterparam vc1n = $&lvl_c1n
        alterparam vcfp = $&lvl_cfp
        alterparam vcfn = $&lvl_cfn
        alterparam nsoutp = $&last_outp
        alterparam nsoutn = $&last_outn
        alterparam nsvcmfb = $&last_vcmfb
        alterparam nssump = $&last_sump
        alterparam nssumn = $&last_sumn
* the retry with ngspice's own operating point settings, which the reset takes up
        optran 1 1 1 100n 10u 0
        reset
        op
        set opplot = $curplot
        echo "gain_retry = $level"
        optran 1 1 1 0 10u 0
      end
      setplot $opplot
      let point_loop = (i(vc1p) - i(vc1n)) / 2 * 1e6
      set loop_now = $&point_loop
      let point_vod = v(outp) - v(outn)
      let point_vid = v(otainp) - v(otainn)
      let point_cm = (v(outp) + v(outn)) / 2
      let node_outp = v(outp)
      let node_outn = v(outn)
      let node_vcmfb = v(vcmfb)
      let node_sump = v(sump)
      let node_sumn = v(sumn)
      set outp_now = $&node_outp
      set outn_now = $&node_outn
      set vcmfb_now = $&node_vcmfb
      set sump_now = $&node_sump
      set sumn_now = $&node_sumn
      set vod_now = $&point_vod
      set vid_now = $&point_vid
      set cm_now = $&point_cm
      setplot const
      let loop_now = $loop_now
      if abs(loop_now) < 0.02
        let converged = 1
        break
      end
      if iteration eq 0
        let trim_next = trim_now + 0.5m
      else
        if abs(loop_now - loop_last) < 1e-6
          break
        end
        let trim_next = trim_now - loop_now * (trim_now - trim_last) / (loop_now - loop_last)
      end
      let trim_last = trim_now
      let loop_last = loop_now
      let trim_now = trim_next
      let iteration = iteration + 1
    end
    setplot const
    if converged > 0.5
      echo "gain_point = $vod_now $vid_now $loop_now $cm_now"
      let last_outp = $outp_now
      let last_outn = $outn_now
      let last_vcmfb = $vcmfb_now
      let last_sump = $sump_now
      let last_sumn = $sumn_now
      if half > 0
        let trim_guess = trim_now
      end
      if abs(half - 0.4) < 1e-6
        let trim_full = trim_now
        let full_found = 1
      end
    else
      echo "gain_stop = $level"
      let sweep_open = 0
    end
  end
end

* back to the step's end, where the loop is taken next, with ngspice's own operating point
* settings again (each later run starts from a reset)
setplot const
optran 1 1 1 100n 10u 0
if full_found < 0.5
  echo "Error: the gain sweep did not reach 0.8 V"
  quit 1
end
let lvl_c1p = c1_p + 0.4
let lvl_c1n = c1_n - 0.4
let lvl_cfp = cf_p + 0.4 + trim_full / 2
let lvl_cfn = cf_n - 0.4 - trim_full / 2
alterparam vc1p = $&lvl_c1p
alterparam vc1n = $&lvl_c1n
alterparam vcfp = $&lvl_cfp
alterparam vcfn = $&lvl_cfn
set tian_file = model_loop_full.txt
.endc
.include $ROOT/benches/tian_diff.inc

.control
* slew: clock held in the integration phase, S2 references stepped up and back down
setplot const
alterparam restore = 0
alterparam clkdelay = 1
alterparam slewstep = 0.8
alterparam slewat = 3n
alterparam slewwidth = 25n
reset
save v(outp) v(outn) v(p2e) v(vdd)
tran 10p 45n
let vod = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let p2 = v(p2e)
let vdd = v(vdd)
wrdata model_slew.txt vod cm p2 vdd
.endc
