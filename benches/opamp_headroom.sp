Filter op-amp headroom in the heaviest lossy integrator

.include $ROOT/benches/include/opamp_fixture.inc

* Run by benches/opamp_headroom.sh on the schematic devices
.control
set num_threads=1

* Headroom of every stacked device, input common mode at vcm and vcm +-50 mV
* The integrator sources move the input common mode, and the virtual grounds follow by half.
op
set common_mode = "$&v(vref)"
setplot const
let headroom_least = 1e3
let vout_cm_worst = 0
foreach offset -0.05 0 0.05
  let source_level = $common_mode + $offset
  alter vsa dc = $&source_level
  alter vsb dc = $&source_level
  op

  * offset of the output common mode from vcm
  let vout_cm = ((v(oap) + v(oan)) / 2 - v(vref)) * 1000
  let vin_cm = (v(inp) + v(inn)) / 2
  echo "input common mode offset $offset V: virtual ground $&vin_cm V, output common mode $&vout_cm mV from vcm"
  if abs(vout_cm) gt abs(const.vout_cm_worst)
    let const.vout_cm_worst = vout_cm
  end

  * Vds above Vdsat, in mV
  foreach device xmpt xmpc xmp1 xmp2 xmc1 xmc2 xmpl1 xmpl2
    let headroom = (abs(@n.xdut.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_pmos[vdss])) * 1000
    echo "  $device headroom $&headroom mV"
    if headroom lt const.headroom_least
      let const.headroom_least = headroom
    end
  end
  foreach device xml1 xml2 xmx1 xmx2 xmd1 xmd2 xmn1 xmn2
    let headroom = (abs(@n.xdut.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xdut.{$device}.nsg13_lv_nmos[vdss])) * 1000
    echo "  $device headroom $&headroom mV"
    if headroom lt const.headroom_least
      let const.headroom_least = headroom
    end
  end
  setplot const
end
echo "vout_cm_worst_mv = $&vout_cm_worst"
echo "headroom_mv = $&headroom_least"

* Restore the sources to vcm
alter vsa dc = $common_mode
alter vsb dc = $common_mode

.endc

.end
