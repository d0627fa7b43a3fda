# Routed controller timing

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set platform $::env(FLOW_HOME)/platforms/sky130hd

# Load the routed block
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $::env(FLOW_OUT)/$corner.spef
read_spef $::env(FLOW_OUT)/$corner.spef

# Check the constraints
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
puts "check_setup end"

# Report slack
puts "figure corner $corner"
puts "figure supply_v $::env(FLOW_VOLTS)"
puts "figure setup_slack_ns [format %.4f [worst_slack -max]]"
puts "figure hold_slack_ns [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock -digits 3
report_checks -path_delay min -format full_clock -digits 3

# Count the logic cells, without fill, well taps and end caps
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [$block getDefUnits]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if {[$master isFiller] || $type eq "CORE_WELLTAP" || [string match "ENDCAP*" $type]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
puts "figure cells $cells"
puts "figure area_um2 [format %.2f $area]"

# Estimate power
# Every input but the clock makes 0.1 transitions per clock period, and inner nets take what the timer propagates.
# The stored code and load hold still while the controller runs, so they make none.
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports {load code_in[*]}] -activity 0
report_power -digits 6
