Replica integrating capacitance from its charge
* Supplies and references
vsupply vdd 0 {vdd}
vreference vref 0 0.8
ibias vdd bias_diode 10u
xbiasdiode bias_diode bias_diode 0 0 sg13_lv_nmos w=4u l=2u
xbiasmirror ib bias_diode 0 0 sg13_lv_nmos w=4u l=2u

* Designed fixed part, in unit cells
* The replica cell states C_design(n) = (K + n) C_unit with this K; keep the two equal.
.param fixed_units=23.57

* Charge currents
* 9 uA takes code 7 to the threshold in about the tuner's 333 ns window, so the node ramps as
* it does there. The unit's current is 1/30 of it for the same timing.
.param charge_current=9u unit_current=0.3u charge_start=150n charge_rise=1n
.csparam fixed_units={fixed_units} charge_current={charge_current} unit_current={unit_current}
.csparam charge_start={charge_start} charge_rise={charge_rise}

* Replica with its comparator and gate drivers, as in the tuner
* dis clears the node with every bit on until 100 ns, then the code's bits stay on.
* integrate stays high, as through a window, so the hold switch keeps the comparator's
* input at vth and off the node. The integrate switch then joins the resistor string to the
* replica's vref port, which floats here, so that no current but the charge reaches the node
* and the string still hangs on it in full. The reading then also takes the integrate switch's
* channel and the vref port's wiring, near 25 fF, which vref drives in a window. latch stays low.
vbit0 trial0 0 0
vbit1 trial1 0 0
vbit2 trial2 0 0
vbit3 trial3 0 0
vdischarge dis 0 pulse({vdd} 0 100n 100p 100p 1 2)
vintegrate integrate 0 {vdd}
vlatch latch 0 0
xgate0 gate0 trial0 dis vdd 0 sg13g2_or2_1
xgate1 gate1 trial1 dis vdd 0 sg13g2_or2_1
xgate2 gate2 trial2 dis vdd 0 sg13g2_or2_1
xgate3 gate3 trial3 dis vdd 0 sg13g2_or2_1
xdisdrive dis_gate dis vdd 0 sg13g2_buf_1
xintdrive integrate_gate integrate vdd 0 sg13g2_buf_1
xlatchdrive latch_gate latch vdd 0 sg13g2_buf_1
xreplica vref_open vc sense vth gate0 gate1 gate2 gate3 dis_gate integrate_gate vdd 0 replica
xthreshold vref vth 0 threshold
xcomparator sense vth latch_gate decision ib vdd 0 comparator
* 1 Tohm gives the floating vref port a path at the operating point
ropen vref_open 0 1T

* Known charge into the node, from 150 ns
icharge 0 vc pulse(0 {charge_current} {charge_start} {charge_rise} {charge_rise} 1 2)

* Separate unit cell, charged the same way for C_unit
* 1 Tohm gives the node a path at the operating point, 0.5 pA against 0.3 uA
xunit unit 0 cap_cmim w=11.27u l=11.27u
iunit 0 unit pulse(0 {unit_current} {charge_start} {charge_rise} {charge_rise} 1 2)
runit unit 0 1T

.control
set num_threads=1
save v(vc) v(vth) v(sense) v(unit)
let supply = @vsupply[dc]
let start_before = charge_start - 1n
let start_mid = charge_start + charge_rise / 2
let worst = 0
let failures = 0

foreach code 0 7 15
  * Set the code's bits
  let remainder = $code
  foreach bit 3 2 1 0
    let weight = 2 ^ $bit
    let level = 0
    if remainder ge weight
      let level = supply
      let remainder = remainder - weight
    end
    alter vbit{$bit} dc = $&level
  end

  * Charge from the cleared node
  tran 0.1n 700n 0 0.1n
  let crossing = -1
  let unit_crossing = -1
  meas tran start_level find v(vc) at=$&start_before
  meas tran threshold_start find v(vth) at=$&start_before
  meas tran crossing when v(vc)=v(vth) cross=1
  meas tran unit_crossing when v(unit)=threshold_start cross=1
  if crossing lt 0
    echo "error: the replica node never reached the threshold at code $code"
    let failures = failures + 1
  end
  if unit_crossing lt 0
    echo "error: the unit cell never reached the threshold at code $code"
    let failures = failures + 1
  end

  * Capacitance from the charge, and its error against the design
  if failures eq 0
    * Take the threshold where the node meets it, since the preamplifier's tail couples the ramp into vth
    meas tran threshold find v(vth) at=$&crossing
    * Read the held comparator input against vth where the node crosses
    meas tran sense_held find v(sense) at=$&crossing
    let creplica = charge_current * (crossing - start_mid) / (threshold - start_level) * 1e15
    let cunit = unit_current * (unit_crossing - start_mid) / threshold_start * 1e15
    let cdesign = (fixed_units + $code) * cunit
    let units = creplica / cunit - $code
    let error = (creplica - cdesign) / cdesign * 100
    if abs(error) gt abs(worst)
      let worst = error
    end
    let start_mv = start_level * 1000
    echo "start_code{$code}_mv = $&start_mv"
    echo "creplica_code{$code}_ff = $&creplica"
    echo "cdesign_code{$code}_ff = $&cdesign"
    echo "fixed_units_code{$code} = $&units"
    echo "error_code{$code}_pct = $&error"
    echo "threshold_code{$code}_v = $&threshold"
    let held_mv = (sense_held - threshold) * 1000
    echo "sense_held_code{$code}_mv = $&held_mv"
    echo "unit_ff = $&cunit"
  end
end

if failures gt 0
  quit 1
end
echo "worst_error_pct = $&worst"
.endc
.end
