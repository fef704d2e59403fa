Stability bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/tuning.control
.control
* loop gain of each op-amp by Tian's double injection at its outputs
* (vloop from the network side x to the op-amp side y, iloop into x)
alter vsignal acmag=0
setplot const
let worst_dm = 360
let worst_cm = 360
foreach amp 1 2 3
  foreach mode dm cm
    if $mode eq dm
      set sign_n = 180
    else
      set sign_n = 0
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
    alter @v.xdut.xlpf.vloop{$amp}p[acmag] = 1
    alter @v.xdut.xlpf.vloop{$amp}n[acmag] = 1
    alter @v.xdut.xlpf.vloop{$amp}n[acphase] = $sign_n
    ac dec 40 100k 3g
    if $mode eq dm
      let loop_v = -(v(xdut.xlpf.amp{$amp}p) - v(xdut.xlpf.amp{$amp}n)) / (v($network_p) - v($network_n))
    else
      let loop_v = -(v(xdut.xlpf.amp{$amp}p) + v(xdut.xlpf.amp{$amp}n)) / (v($network_p) + v($network_n))
    end
    set voltage_plot = $curplot
    alter @v.xdut.xlpf.vloop{$amp}p[acmag] = 0
    alter @v.xdut.xlpf.vloop{$amp}n[acmag] = 0

    * current injection
    alter @i.xdut.xlpf.iloop{$amp}p[acmag] = 1
    alter @i.xdut.xlpf.iloop{$amp}n[acmag] = 1
    alter @i.xdut.xlpf.iloop{$amp}n[acphase] = $sign_n
    ac dec 40 100k 3g
    if $mode eq dm
      let current_y = i(v.xdut.xlpf.vloop{$amp}p) - i(v.xdut.xlpf.vloop{$amp}n)
    else
      let current_y = i(v.xdut.xlpf.vloop{$amp}p) + i(v.xdut.xlpf.vloop{$amp}n)
    end
    let loop_i = current_y / (2 - current_y)
    alter @i.xdut.xlpf.iloop{$amp}p[acmag] = 0
    alter @i.xdut.xlpf.iloop{$amp}n[acmag] = 0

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
      echo "error: op-amp $amp $mode loop gain never crosses 0 dB"
      quit 1
    end
    meas ac phase_first find phase_deg at=$&crossing_first
    meas ac phase_last find phase_deg at=$&crossing_last
    let margin = 180 + phase_first
    if phase_last lt phase_first
      let margin = 180 + phase_last
    end
    let dc_db = gain_db[0]
    let crossing_mhz = crossing_last / 1e6
    echo "op-amp $amp $mode: dc loop gain $&dc_db dB, last crossing $&crossing_mhz MHz, margin $&margin deg"

    * keep the worst of each mode
    set result_plot = $curplot
    setplot const
    if $mode eq dm
      if {$result_plot}.margin lt worst_dm
        let worst_dm = {$result_plot}.margin
      end
    else
      if {$result_plot}.margin lt worst_cm
        let worst_cm = {$result_plot}.margin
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
