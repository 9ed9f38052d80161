* Tusvin differential loop, Tian probes at the OTA outputs, written to the table that tian_file names
.control
* Tian run 1, voltage injected at the OTA outputs
alterparam vac = 1
alterparam iac = 0
reset
ac dec 20 100k 20g
set tian_first = $curplot
let b = (i(vprobe_p) - i(vprobe_n)) / 2
let d = (v(otaoutp) - v(otaoutn)) / 2
let vin = (v(otainp) - v(otainn)) / 2
let fold = (v(xota.foldp) - v(xota.foldn)) / 2

* Tian run 2, current injected
alterparam vac = 0
alterparam iac = 1
reset
ac dec 20 100k 20g
let a = (i(vprobe_p) - i(vprobe_n)) / 2
let c = (v(otaoutp) - v(otaoutn)) / 2
let vin = (v(otainp) - v(otainn)) / 2
let fold = (v(xota.foldp) - v(xota.foldn)) / 2
let b = {$tian_first}.b
let d = {$tian_first}.d
let a_re = real(a)
let a_im = imag(a)
let b_re = real(b)
let b_im = imag(b)
let c_re = real(c)
let c_im = imag(c)
let d_re = real(d)
let d_im = imag(d)
wrdata $tian_file a_re a_im b_re b_im c_re c_im d_re d_im
alterparam iac = 0
.endc
