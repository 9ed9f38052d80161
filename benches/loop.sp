Tusvin differential and common-mode loop gain in the held integration phase, next stage as load
.param held=2
.include $ROOT/benches/held_phase.inc

.control
set tian_file = loop.txt
.endc
.include $ROOT/benches/tian_diff.inc
.control

* folding-node pole
* The two runs give the folding nodes and the OTA output current as functions of the OTA's
* input and output voltages, so both are solved for the outputs held at AC ground.
* The regulating amplifiers hold the folding nodes near AC ground at low frequency, and the
* transfer to them rises by 15 to 20 dB as the amplifiers fade, so the pole is taken where it
* falls 3 dB below its peak, above the peak. gm_pole_mhz is the -3 dB point of the
* short-circuit transconductance against its value at 100 kHz.
let vin_first = {$tian_first}.vin
let fold_first = {$tian_first}.fold
let iout_first = b
* in run 2 the OTA pins also feed the probe current sources
let iout_second = a + 1
let det = vin_first * c - vin * d
let fold_gain = abs((fold_first * c - fold * d) / det)
let gm_short = abs((iout_first * c - iout_second * d) / det)
let fold_top = vecmax(fold_gain)
let fold_top_at = vecmax((fold_gain ge fold_top) * real(frequency))
let fold_edge = fold_top / sqrt(2)
let fold_low_db = db(fold_gain[0])
let fold_top_db = db(fold_top)
let fold_top_mhz = fold_top_at / 1e6
let gm_low_ms = gm_short[0] * 1e3
let gm_edge = gm_short[0] / sqrt(2)
echo "fold_low_db = $&fold_low_db"
echo "fold_top_db = $&fold_top_db"
echo "fold_top_mhz = $&fold_top_mhz"
echo "gm_low_ms = $&gm_low_ms"
let fold_pole = -1
meas ac fold_pole when fold_gain=fold_edge fall=1 from=$&fold_top_at
if fold_pole < 0
  echo "Error: folding-node transfer never falls 3 dB below its peak"
  quit 1
end
let gm_pole = -1
meas ac gm_pole when gm_short=gm_edge fall=1
if gm_pole < 0
  echo "Error: OTA short-circuit transconductance never falls 3 dB"
  quit 1
end
let fold_pole_mhz = fold_pole / 1e6
let gm_pole_mhz = gm_pole / 1e6
echo "fold_pole_mhz = $&fold_pole_mhz"
echo "gm_pole_mhz = $&gm_pole_mhz"

* CMFB loop, cut between the C1 node and the vcmfb gate pin, single-ended Tian
alterparam vaccm = 1
reset
ac dec 20 100k 20g
set cm_first = $curplot
let b = i(vprobe_cm)
let d = v(vcmfb)

alterparam vaccm = 0
alterparam iaccm = 1
reset
ac dec 20 100k 20g
let a = i(vprobe_cm)
let c = v(vcmfb)
let b = {$cm_first}.b
let d = {$cm_first}.d
let a_re = real(a)
let a_im = imag(a)
let b_re = real(b)
let b_im = imag(b)
let c_re = real(c)
let c_im = imag(c)
let d_re = real(d)
let d_im = imag(d)
wrdata loop_cm.txt a_re a_im b_re b_im c_re c_im d_re d_im
alterparam iaccm = 0
.endc

* differential loop again at the step's end, where the last part of settling happens
.include $ROOT/benches/full_output.inc
.control
set tian_file = loop_hi.txt
.endc
.include $ROOT/benches/tian_diff.inc
.end
