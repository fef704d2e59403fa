# SAR power from the routed netlist
foreach name {POWER_LIB POWER_ODB POWER_SPEF POWER_SDC POWER_DIR} {
  if { ![info exists ::env($name)] } {
    error "flow/power.tcl needs $name"
  }
}

# Load the routed design at the typical corner
read_liberty $::env(POWER_LIB)
read_db $::env(POWER_ODB)
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_SPEF)
set_propagated_clock [all_clocks]

# Report each stretch
foreach record {search idle} {
  set vcd $::env(POWER_DIR)/$record.vcd
  puts "reading the $record activity from $vcd"
  read_vcd -scope power_bench/dut $vcd
  report_activity_annotation > $::env(POWER_DIR)/${record}_annotation.rpt
  report_power > $::env(POWER_DIR)/${record}_power.rpt
  report_power -format json -digits 4 > $::env(POWER_DIR)/${record}_power.json
}
