Tusvin noise at 1 MHz in the held integration phase, referred to the stage input and to the OTA pins
.param held=2
.include $ROOT/benches/held_phase.inc

* KLU gives wrong .noise results, so the Sparse solver is named here
.option sparse

* run temperature as a node voltage, for the known case
btemper celsius 0 v=temper

* Device noise is read by schematic instance name, which the extracted OTA does not have,
* so it is printed only with devices=1 (make devices, on the schematic).
.param devices=0
bdevices devflag 0 v={devices}

* the spectrum is only for the datasheet plot (make plots sets spectrum=1)
.param spectrum=0
bspectrum specflag 0 v={spectrum}

.control
let kelvin = v(celsius) + 273.15
let flag = v(devflag)
set devices_on = $&flag
let flag = v(specflag)
set spectrum_on = $&flag
set kelvin = $&kelvin
setplot const
let boltzmann = 1.380649e-23

* gains at 1 MHz, from the S2 references and from the OTA pins
alterparam sig = 1
reset
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
set stage_gain = $&gain
echo "stage_gain = $&gain"
alterparam sig = 0
alterparam pin_signal = 1
reset
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
set pin_gain = $&gain

* output noise and the OTA's own share
alterparam pin_signal = 0
reset
noise v(outp,outn) vsigp lin 1 1meg 1meg 1
let total = onoise_spectrum
set total = $&total
if $devices_on > 0.5
  let ota_squared = 0
  foreach dev xm1a xm1b xmt xcnp xcnn xsnp xsnn xrapp xrapn xlanp xlann
    let part = onoise_n.xota.{$dev}.nsg13_lv_nmos
    let flicker = onoise_n.xota.{$dev}.nsg13_lv_nmos_flicker
    let ota_squared = ota_squared + part^2
    let part_nv = part / $pin_gain * 1e9
    let flicker_nv = flicker / $pin_gain * 1e9
    echo "pin_nv_$dev = $&part_nv (flicker $&flicker_nv)"
  end
  foreach dev xtpbp xtpbn xtpcp xtpcn xcpp xcpn xlapp xlapn xranp xrann
    let part = onoise_n.xota.{$dev}.nsg13_lv_pmos
    let flicker = onoise_n.xota.{$dev}.nsg13_lv_pmos_flicker
    let ota_squared = ota_squared + part^2
    let part_nv = part / $pin_gain * 1e9
    let flicker_nv = flicker / $pin_gain * 1e9
    echo "pin_nv_$dev = $&part_nv (flicker $&flicker_nv)"
  end

* device groups at the OTA pins
  let group_pair = onoise_n.xota.xm1a.nsg13_lv_nmos^2 + onoise_n.xota.xm1b.nsg13_lv_nmos^2
  let group_tail = onoise_n.xota.xmt.nsg13_lv_nmos^2
  let group_sink = onoise_n.xota.xsnp.nsg13_lv_nmos^2 + onoise_n.xota.xsnn.nsg13_lv_nmos^2
  let group_cascode = onoise_n.xota.xcnp.nsg13_lv_nmos^2 + onoise_n.xota.xcnn.nsg13_lv_nmos^2 + onoise_n.xota.xcpp.nsg13_lv_pmos^2 + onoise_n.xota.xcpn.nsg13_lv_pmos^2
  let group_top = onoise_n.xota.xtpbp.nsg13_lv_pmos^2 + onoise_n.xota.xtpbn.nsg13_lv_pmos^2 + onoise_n.xota.xtpcp.nsg13_lv_pmos^2 + onoise_n.xota.xtpcn.nsg13_lv_pmos^2
  let group_amp_p = onoise_n.xota.xrapp.nsg13_lv_nmos^2 + onoise_n.xota.xrapn.nsg13_lv_nmos^2 + onoise_n.xota.xlapp.nsg13_lv_pmos^2 + onoise_n.xota.xlapn.nsg13_lv_pmos^2
  let group_amp_n = onoise_n.xota.xranp.nsg13_lv_pmos^2 + onoise_n.xota.xrann.nsg13_lv_pmos^2 + onoise_n.xota.xlanp.nsg13_lv_nmos^2 + onoise_n.xota.xlann.nsg13_lv_nmos^2
  foreach group pair tail top cascode sink amp_p amp_n
    let group_nv = sqrt(group_{$group}) / $pin_gain * 1e9
    echo "pin_nv_group_$group = $&group_nv"
  end
  let ota_vn_1mhz_nv = sqrt(ota_squared) / $pin_gain * 1e9
  let ota_share_pct = ota_squared / total^2 * 100
  echo "ota_vn_1mhz_nv = $&ota_vn_1mhz_nv"
  echo "ota_share_pct = $&ota_share_pct"
end

let vn_1mhz_nv = total / $stage_gain * 1e9
let noise_gain = $pin_gain
echo "vn_1mhz_nv = $&vn_1mhz_nv"
echo "noise_gain = $&noise_gain"
set vn_first = $&vn_1mhz_nv

* spectrum referred to the stage input, for the datasheet
if $spectrum_on > 0.5
  alterparam sig = 1
  reset
  ac dec 10 1k 100meg
  set spectrum_gain = $curplot
  let gain = abs(v(outp) - v(outn))
  alterparam sig = 0
  reset
  noise v(outp,outn) vsigp dec 10 1k 100meg
* noise leaves the integrated noise as the current plot, and the spectrum is the one before it
  setplot previous
  let vn = onoise_spectrum / {$spectrum_gain}.gain
  wrdata noise.txt vn
end

* known case, 10 kOhm in series with the vinp side's S2 reference
alterparam reference_resistance = 10k
alterparam reference_noisy = 1
alterparam sig = 1
reset
ac lin 1 1meg 1meg
let gain = abs(v(outp) - v(outn))
set known_gain = $&gain
alterparam sig = 0
reset
noise v(outp,outn) vsigp lin 1 1meg 1meg 1
let vn_known = onoise_spectrum / $known_gain * 1e9
let added = vn_known^2 - $vn_first^2
if added <= 0
  echo "Error: the 10 kOhm resistor adds no noise"
  quit 1
end
let known_case_nv = sqrt(added)
let expected_nv = sqrt(4 * boltzmann * $kelvin * 10k) * 1e9
let known_error_pct = (known_case_nv / expected_nv - 1) * 100
echo "known_case_nv = $&known_case_nv"
echo "known_expected_nv = $&expected_nv"
echo "known_error_pct = $&known_error_pct"
if abs(known_error_pct) > 3
  echo "Error: known case reads $&known_case_nv nV/rtHz against $&expected_nv"
  quit 1
end
.endc
.end
