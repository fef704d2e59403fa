Cascade stability bench
.model tune_sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar/tune_sar"]
.param supply_initial={vdd} supply_ramp=1n reset_release=40n start_time=100n tone_amplitude=0
.include $ROOT/benches/include/cascade_fixture.inc
.include $ROOT/benches/include/solver.inc
.include $ROOT/benches/include/cascade_search.control
.include $ROOT/benches/include/tuning.control
.control
* loop gain of each op-amp of both sections by Tian's double injection, differential at
* its outputs (vloop from the network side x to the op-amp side y, iloop into x) and common
* mode between its sensing node and its CMFB amplifier
alter vsignal acmag=0
save v(outp) v(outn) v(xdut.midp) v(xdut.midn)
foreach amp 1 2 3
  save v(xdut.xlpf.amp{$amp}p) v(xdut.xlpf.amp{$amp}n) v(xdut.xlpf.out{$amp}p) v(xdut.xlpf.out{$amp}n)
  save v.xdut.xlpf.vloop{$amp}p#branch v.xdut.xlpf.vloop{$amp}n#branch
  save v(xdut.xlpf.sense{$amp}) v(xdut.xlpf.cmfb{$amp}) v.xdut.xlpf.vcmloop{$amp}#branch
end
foreach amp 1 2 3 4 5
  save v(xdut.xlpf5.amp{$amp}p) v(xdut.xlpf5.amp{$amp}n) v(xdut.xlpf5.out{$amp}p) v(xdut.xlpf5.out{$amp}n)
  save v.xdut.xlpf5.vloop{$amp}p#branch v.xdut.xlpf5.vloop{$amp}n#branch
  save v(xdut.xlpf5.sense{$amp}) v(xdut.xlpf5.cmfb{$amp}) v.xdut.xlpf5.vcmloop{$amp}#branch
end

* sections by their op-amp count; measure.loop_gain reads the margins of every table
* 20 points a decade read every margin within 0.05 degrees and 0.02 dB of 40 a decade
* (tables of the run at tt, commit f037635) in half the time of 32 sweeps.
foreach order 3 5
  if $order eq 3
    set section = xlpf
    set section_name = third
    set amps = ( 1 2 3 )
  else
    set section = xlpf5
    set section_name = fifth
    set amps = ( 1 2 3 4 5 )
  end
  foreach amp $amps
    * mode 0 is differential, 1 common
    foreach mode 0 1
      if $mode eq 0
        set mode_name = differential
      else
        set mode_name = common
      end

      * network side of the break; the last op-amp of each section drives its outputs
      set network_p = xdut.{$section}.out{$amp}p
      set network_n = xdut.{$section}.out{$amp}n
      if $order eq 3
        if $amp eq 3
          set network_p = xdut.midp
          set network_n = xdut.midn
        end
      else
        if $amp eq 5
          set network_p = outp
          set network_n = outn
        end
      end

      * voltage injection
      if $mode eq 0
        alter @v.xdut.{$section}.vloop{$amp}p[acmag] = 1
        alter @v.xdut.{$section}.vloop{$amp}n[acmag] = 1
        alter @v.xdut.{$section}.vloop{$amp}n[acphase] = 180
        ac dec 20 100k 3g
        let loop_v = -(v(xdut.{$section}.amp{$amp}p) - v(xdut.{$section}.amp{$amp}n)) / (v($network_p) - v($network_n))
        alter @v.xdut.{$section}.vloop{$amp}p[acmag] = 0
        alter @v.xdut.{$section}.vloop{$amp}n[acmag] = 0
        alter @v.xdut.{$section}.vloop{$amp}n[acphase] = 0
      else
        alter @v.xdut.{$section}.vcmloop{$amp}[acmag] = 1
        ac dec 20 100k 3g
        let loop_v = -v(xdut.{$section}.sense{$amp}) / v(xdut.{$section}.cmfb{$amp})
        alter @v.xdut.{$section}.vcmloop{$amp}[acmag] = 0
      end
      set voltage_plot = $curplot

      * current injection
      if $mode eq 0
        alter @i.xdut.{$section}.iloop{$amp}p[acmag] = 1
        alter @i.xdut.{$section}.iloop{$amp}n[acmag] = 1
        alter @i.xdut.{$section}.iloop{$amp}n[acphase] = 180
        ac dec 20 100k 3g
        let current_y = (i(v.xdut.{$section}.vloop{$amp}p) - i(v.xdut.{$section}.vloop{$amp}n)) / 2
        alter @i.xdut.{$section}.iloop{$amp}p[acmag] = 0
        alter @i.xdut.{$section}.iloop{$amp}n[acmag] = 0
        alter @i.xdut.{$section}.iloop{$amp}n[acphase] = 0
      else
        alter @i.xdut.{$section}.icmloop{$amp}[acmag] = 1
        ac dec 20 100k 3g
        let current_y = i(v.xdut.{$section}.vcmloop{$amp})
        alter @i.xdut.{$section}.icmloop{$amp}[acmag] = 0
      end
      let loop_i = current_y / (1 - current_y)

      * combine and write the loop gain for the margin reading
      let loop_v = {$voltage_plot}.loop_v
      let loop_gain = (loop_v * loop_i - 1) / (loop_v + loop_i + 2)
      let loop_real = real(loop_gain)
      let loop_imag = imag(loop_gain)
      set wr_singlescale
      set wr_vecnames
      wrdata loop_{$mode_name}_{$section_name}{$amp}.txt loop_real loop_imag
      echo "op-amp $amp of the {$section_name}-order section, $mode_name loop written"
    end
  end
end
.endc
.end
