Stability bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/tuning.control
.control
* loop gain of each op-amp by Tian's double injection, differential at its outputs
* (vloop from the network side x to the op-amp side y, iloop into x) and common mode
* between its sensing node and its CMFB amplifier
alter vsignal acmag=0
save v(outp) v(outn)
foreach amp 1 2 3
  save v(xdut.xlpf.amp{$amp}p) v(xdut.xlpf.amp{$amp}n)
  save v.xdut.xlpf.vloop{$amp}p#branch v.xdut.xlpf.vloop{$amp}n#branch
  save v(xdut.xlpf.sense{$amp}) v(xdut.xlpf.cmfb{$amp}) v.xdut.xlpf.vcmloop{$amp}#branch
end
save v(xdut.xlpf.out1p) v(xdut.xlpf.out1n) v(xdut.xlpf.out2p) v(xdut.xlpf.out2n)

* mode 0 is differential, 1 common; measure.loop_gain reads the margins of every table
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

    * combine and write the loop gain for the margin reading
    let loop_v = {$voltage_plot}.loop_v
    let loop_gain = (loop_v * loop_i - 1) / (loop_v + loop_i + 2)
    let loop_real = real(loop_gain)
    let loop_imag = imag(loop_gain)
    set wr_singlescale
    set wr_vecnames
    wrdata loop_{$mode_name}_opamp{$amp}.txt loop_real loop_imag
    echo "op-amp $amp $mode_name loop written"
  end
end
.endc
.end
