Stability bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/tuning.control
.control
* loop gain of each op-amp by Tian's double injection, differential at its outputs
* (vloop from the network side x to the op-amp side y, iloop into x) and common mode
* between its sensing node and its CMFB amplifier
alter vsignal acmag=0
setplot const
let worst_dm = 360
let worst_cm = 360
save v(outp) v(outn)
foreach amp 1 2 3
  save v(xdut.xlpf.amp{$amp}p) v(xdut.xlpf.amp{$amp}n)
  save v.xdut.xlpf.vloop{$amp}p#branch v.xdut.xlpf.vloop{$amp}n#branch
  save v(xdut.xlpf.sense{$amp}) v(xdut.xlpf.cmfb{$amp}) v.xdut.xlpf.vcmloop{$amp}#branch
end
save v(xdut.xlpf.out1p) v(xdut.xlpf.out1n) v(xdut.xlpf.out2p) v(xdut.xlpf.out2n)

* mode 0 is differential, 1 common
foreach amp 1 2 3
  foreach mode 0 1
    if $mode eq 0
      set mode_name = differential
    else
      set mode_name = common
    end

    * network side of the break; op-amp 3 drives the outputs
    if $amp eq 3
      set network_p = outp
      set network_n = outn
    else
      set network_p = xdut.xlpf.out{$amp}p
      set network_n = xdut.xlpf.out{$amp}n
    end

    * voltage injection
    if $mode eq 0
      alter @v.xdut.xlpf.vloop{$amp}p[acmag] = 1
      alter @v.xdut.xlpf.vloop{$amp}n[acmag] = 1
      alter @v.xdut.xlpf.vloop{$amp}n[acphase] = 180
      ac dec 40 100k 3g
      let loop_v = -(v(xdut.xlpf.amp{$amp}p) - v(xdut.xlpf.amp{$amp}n)) / (v($network_p) - v($network_n))
      alter @v.xdut.xlpf.vloop{$amp}p[acmag] = 0
      alter @v.xdut.xlpf.vloop{$amp}n[acmag] = 0
    else
      alter @v.xdut.xlpf.vcmloop{$amp}[acmag] = 1
      ac dec 40 100k 3g
      let loop_v = -v(xdut.xlpf.sense{$amp}) / v(xdut.xlpf.cmfb{$amp})
      alter @v.xdut.xlpf.vcmloop{$amp}[acmag] = 0
    end
    set voltage_plot = $curplot

    * current injection
    if $mode eq 0
      alter @i.xdut.xlpf.iloop{$amp}p[acmag] = 1
      alter @i.xdut.xlpf.iloop{$amp}n[acmag] = 1
      alter @i.xdut.xlpf.iloop{$amp}n[acphase] = 180
      ac dec 40 100k 3g
      let current_y = (i(v.xdut.xlpf.vloop{$amp}p) - i(v.xdut.xlpf.vloop{$amp}n)) / 2
      alter @i.xdut.xlpf.iloop{$amp}p[acmag] = 0
      alter @i.xdut.xlpf.iloop{$amp}n[acmag] = 0
    else
      alter @i.xdut.xlpf.icmloop{$amp}[acmag] = 1
      ac dec 40 100k 3g
      let current_y = i(v.xdut.xlpf.vcmloop{$amp})
      alter @i.xdut.xlpf.icmloop{$amp}[acmag] = 0
    end
    let loop_i = current_y / (1 - current_y)

    * combine and read the margin at the first and last crossings
    let loop_v = {$voltage_plot}.loop_v
    let loop_gain = (loop_v * loop_i - 1) / (loop_v + loop_i + 2)
    let gain_db = db(loop_gain)
    let phase_deg = 180 / pi * cph(loop_gain)
    let crossing_first = -1
    let crossing_last = -1
    meas ac crossing_first when gain_db=0 cross=1
    meas ac crossing_last when gain_db=0 cross=last
    if crossing_first lt 0
      echo "error: op-amp $amp $mode_name loop gain never crosses 0 dB"
      quit 1
    end
    meas ac phase_first find phase_deg at=$&crossing_first
    meas ac phase_last find phase_deg at=$&crossing_last
    * wrap both phases into (-360, 0], because cph may start a turn away at low frequency
    while phase_first gt 0
      let phase_first = phase_first - 360
    end
    while phase_first le -360
      let phase_first = phase_first + 360
    end
    while phase_last gt 0
      let phase_last = phase_last - 360
    end
    while phase_last le -360
      let phase_last = phase_last + 360
    end
    let margin = 180 + phase_first
    if phase_last lt phase_first
      let margin = 180 + phase_last
    end
    let dc_db = gain_db[0]
    let crossing_mhz = crossing_last / 1e6
    echo "op-amp $amp $mode_name: dc loop gain $&dc_db dB, last crossing $&crossing_mhz MHz, margin $&margin deg"

    * keep the worst of each mode
    set margin_value = "$&margin"
    set result_plot = $curplot
    setplot const
    let candidate = $margin_value
    if $mode eq 0
      if candidate lt worst_dm
        let worst_dm = candidate
      end
    else
      if candidate lt worst_cm
        let worst_cm = candidate
      end
    end
    setplot $result_plot
  end
end

* worst margins
setplot const
echo "pm_deg = $&worst_dm"
echo "cm_pm_deg = $&worst_cm"
.endc
.end
