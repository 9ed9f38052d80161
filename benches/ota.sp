Tusvin OTA gain in the held integration phase, at zero and at 0.8 V differential output
.param held=2
.include $ROOT/benches/held_phase.inc

* Device operating points are read by schematic instance name, which the extracted OTA does
* not have, so they are printed only with devices=1 (make devices, on the schematic).
.param devices=0
bdevices devflag 0 v={devices}

.control
setplot const

* supply current and output stacks at zero output
op
let flag = v(devflag)
set devices_on = $&flag
let idd_ua = -i(vdd) * 1e6
echo "idd_ua = $&idd_ua"
let top_vsd_v = v(vdd) - v(xota.foldp)
let sink_vds_v = v(xota.xnp)
echo "top_vsd_v = $&top_vsd_v"
echo "sink_vds_v = $&sink_vds_v"

* bias levels
foreach net vrp vrn vbpc vbnc vbc vbn vbp
  let lvl = v({$net})
  echo "level_$net = $&lvl"
end
if $devices_on > 0.5
  foreach net gcpp gcnp
    let lvl = v(xota.{$net})
    echo "level_$net = $&lvl"
  end
end

* bias generator branches, each at the device that carries it
foreach dev xmi2 xmi3 xmnd xmpas xrap xrbp xrpr xrs xmnb xrsn
  let ids = abs(@n.xbias.{$dev}.nsg13_lv_nmos[ids]) * 1e6
  echo "bias_ua_$dev = $&ids"
end
foreach dev xmi
  let ids = abs(@n.xbias.{$dev}.nsg13_lv_nmos[ids]) * 1e6
  echo "bias_ua_$dev = $&ids"
end
foreach dev xrw xran xdv1 xrns
  let ids = abs(@n.xbias.{$dev}.nsg13_lv_pmos[ids]) * 1e6
  echo "bias_ua_$dev = $&ids"
end
let xrps_ua = abs(@n.xbias.xrps.nsg13_lv_nmos[ids]) * 1e6
echo "bias_ua_xrps = $&xrps_ua"

* OTA currents and device operating points
if $devices_on > 0.5
* supply current of the bias generator with the reference, the regulating amplifiers' share of xrns taken out
  let ota_amp_n_ua = (abs(@n.xota.xranp.nsg13_lv_pmos[ids]) + abs(@n.xota.xrann.nsg13_lv_pmos[ids])) * 1e6
  let ota_amp_p_ua = (abs(@n.xota.xrapp.nsg13_lv_nmos[ids]) + abs(@n.xota.xrapn.nsg13_lv_nmos[ids])) * 1e6
  let bias_vdd_ua = 0
  foreach dev xmpl xmpd xmpn xmbpc xmpa xr0s xr75 xrc xrbl xdv1 xmnbs xrns
    let bias_vdd_ua = bias_vdd_ua + abs(@n.xbias.{$dev}.nsg13_lv_pmos[ids]) * 1e6
  end
  let bias_vdd_ua = bias_vdd_ua + abs(@n.xbias.xrwn.nsg13_lv_nmos[ids]) * 1e6 - ota_amp_n_ua + abs(@n.xbias.xmi.nsg13_lv_nmos[ids]) * 1e6
  let ota_tail_ua = abs(@n.xota.xmt.nsg13_lv_nmos[ids]) * 1e6
  let ota_top_ua = (abs(@n.xota.xtpbp.nsg13_lv_pmos[ids]) + abs(@n.xota.xtpcp.nsg13_lv_pmos[ids])) * 1e6
  let ota_vcmfb_share_pct = abs(@n.xota.xtpcp.nsg13_lv_pmos[ids]) * 1e6 / ota_top_ua * 100
  echo "bias_total_ua = $&bias_vdd_ua"
  echo "ota_tail_ua = $&ota_tail_ua"
  echo "ota_top_ua = $&ota_top_ua"
  echo "ota_vcmfb_share_pct = $&ota_vcmfb_share_pct"
  echo "ota_amp_p_ua = $&ota_amp_p_ua"
  echo "ota_amp_n_ua = $&ota_amp_n_ua"
  foreach dev xtpbp xtpbn xtpcp xtpcn
    let ids = @n.xota.{$dev}.nsg13_lv_pmos[ids]
    let gds = @n.xota.{$dev}.nsg13_lv_pmos[gds]
    let vds = @n.xota.{$dev}.nsg13_lv_pmos[vds]
    if abs(ids) < 1u
      echo "Error: $dev carries no current"
      quit 1
    end
    let gds_id = gds / abs(ids)
    echo "gds_id_$dev = $&gds_id"
    echo "vds_$dev = $&vds"
  end
  foreach dev xsnp xsnn
    let ids = @n.xota.{$dev}.nsg13_lv_nmos[ids]
    let gds = @n.xota.{$dev}.nsg13_lv_nmos[gds]
    let vds = @n.xota.{$dev}.nsg13_lv_nmos[vds]
    if abs(ids) < 1u
      echo "Error: $dev carries no current"
      quit 1
    end
    let gds_id = gds / abs(ids)
    echo "gds_id_$dev = $&gds_id"
    echo "vds_$dev = $&vds"
  end

* input pair gate capacitance, per side
  let cgg_p = @n.xota.xm1a.nsg13_lv_nmos[cgg] + @n.xota.xm1a.nsg13_lv_nmos[cgsol] + @n.xota.xm1a.nsg13_lv_nmos[cgdol]
  let cgg_n = @n.xota.xm1b.nsg13_lv_nmos[cgg] + @n.xota.xm1b.nsg13_lv_nmos[cgsol] + @n.xota.xm1b.nsg13_lv_nmos[cgdol]
  let pair_cgg_ff = cgg_p * 1e15
  let pair_cgg_n_ff = cgg_n * 1e15
  echo "pair_cgg_ff = $&pair_cgg_ff"
  echo "pair_cgg_n_ff = $&pair_cgg_n_ff"
end

* gain at 10 kHz, driven through the S2 references
alterparam sig = 1
reset
ac lin 1 10k 10k
let gain = (v(otaoutp) - v(otaoutn)) / (v(otainp) - v(otainn))
let dc_gain_db = db(gain)
echo "dc_gain_db = $&dc_gain_db"

.endc
.include $ROOT/benches/full_output.inc
.control
let hi_top_vsd_v = v(vdd) - v(xota.foldp)
let hi_sink_vds_v = v(xota.xnn)
echo "hi_top_vsd_v = $&hi_top_vsd_v"
echo "hi_sink_vds_v = $&hi_sink_vds_v"
if $devices_on > 0.5
  foreach net gcpp gcpn gcnp gcnn xnp xnn foldp foldn
    let lvl = v(xota.{$net})
    echo "hi_level_$net = $&lvl"
  end
  foreach net vrp vrn vbpc vbnc
    let lvl = v({$net})
    echo "hi_level_$net = $&lvl"
  end
  foreach dev xtpbp xtpbn xtpcp xtpcn
    let ids = @n.xota.{$dev}.nsg13_lv_pmos[ids]
    let gds = @n.xota.{$dev}.nsg13_lv_pmos[gds]
    let vds = @n.xota.{$dev}.nsg13_lv_pmos[vds]
    let gds_id = gds / abs(ids)
    echo "hi_gds_id_$dev = $&gds_id"
    echo "hi_vds_$dev = $&vds"
  end
  foreach dev xsnp xsnn
    let ids = @n.xota.{$dev}.nsg13_lv_nmos[ids]
    let gds = @n.xota.{$dev}.nsg13_lv_nmos[gds]
    let vds = @n.xota.{$dev}.nsg13_lv_nmos[vds]
    let gds_id = gds / abs(ids)
    echo "hi_gds_id_$dev = $&gds_id"
    echo "hi_vds_$dev = $&vds"
  end
end

alterparam sig = 1
reset
ac lin 1 10k 10k
let gain = (v(otaoutp) - v(otaoutn)) / (v(otainp) - v(otainn))
let gain_hi_db = db(gain)
echo "gain_hi_db = $&gain_hi_db"
.endc
.end
