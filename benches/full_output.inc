* Tusvin held integration phase moved to the step's end, outputs 0.4 V either side of their common mode
.control
* outputs 0.4 V either side of their common mode
* The C1 sources alone would pin the outputs there and carry the current that the pair should
* supply, so the Cf sources are trimmed by one secant step until the C1 loop carries none.
setplot const
let hi_c1p = c1_p + 0.4
let hi_c1n = c1_n - 0.4
let hi_cfp = cf_p + 0.4
let hi_cfn = cf_n - 0.4
alterparam sig = 0
alterparam vc1p = $&hi_c1p
alterparam vc1n = $&hi_c1n
alterparam vcfp = $&hi_cfp
alterparam vcfn = $&hi_cfn
reset
op
let loop_ua = (i(vc1p) - i(vc1n)) / 2 * 1e6
set loop_first = $&loop_ua

setplot const
let hi_cfp = cf_p + 0.4 + 0.5m
let hi_cfn = cf_n - 0.4 - 0.5m
alterparam vcfp = $&hi_cfp
alterparam vcfn = $&hi_cfn
reset
op
let loop_ua = (i(vc1p) - i(vc1n)) / 2 * 1e6
set loop_second = $&loop_ua

setplot const
let loop_first = $loop_first
let loop_second = $loop_second
if abs(loop_second - loop_first) < 1e-6
  echo "Error: C1 loop current does not follow the Cf sources"
  quit 1
end
let trim_v = -loop_first * 1m / (loop_second - loop_first)
let hi_cfp = cf_p + 0.4 + trim_v / 2
let hi_cfn = cf_n - 0.4 - trim_v / 2
alterparam vcfp = $&hi_cfp
alterparam vcfn = $&hi_cfn
reset
op
let hi_loop_ua = (i(vc1p) - i(vc1n)) / 2 * 1e6
let hi_outp = v(outp)
let hi_outn = v(outn)
let hi_vod = hi_outp - hi_outn
let hi_vid_mv = (v(otainp) - v(otainn)) * 1e3
echo "hi_outp_v = $&hi_outp"
echo "hi_outn_v = $&hi_outn"
echo "hi_vid_mv = $&hi_vid_mv"
echo "hi_loop_ua = $&hi_loop_ua (untrimmed $loop_first)"
if abs(hi_vod - 0.8) > 2m
  echo "Error: differential output is $&hi_vod V, not 0.8 V"
  quit 1
end
if abs(hi_loop_ua) > 0.1
  echo "Error: C1 loop still carries $&hi_loop_ua uA after the trim"
  quit 1
end
.endc
