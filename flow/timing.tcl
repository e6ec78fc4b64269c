set root [file normalize [file join [file dirname [info script]] ..]]
set block $::env(BLOCK)
set out [file normalize $::env(OUT)]

read_liberty [file join $root lib hb_sg13g2_typ_1p20V_25C.lib]
read_verilog [file join $out $block.routed.v]
link_design $block
if {[info exists ::env(SDC)] && $::env(SDC) ne ""} {
  read_sdc $::env(SDC)
} else {
  read_sdc [file join $root flow $block.sdc]
}
read_spef [file join $out $block.spef]

report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3

# paths from each data input
# a block need not have a port D, so every input but the clocks and the supplies, which the
# routed netlist gives as inputs, is reported by name
set inputs {}
foreach port [all_inputs -no_clocks] {
  if {[get_name $port] ni {VDD VSS}} {
    lappend inputs [get_name $port]
  }
}
foreach name [lsort $inputs] {
  puts "paths from input $name"
  report_checks -path_delay min_max -from [get_ports $name] -fields {slew cap input_pins} -digits 3
}
report_clock_latency -digits 3
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
