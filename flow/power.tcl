# sukdecade: switching activity of ctrl for the flow's power figures
# (PRE_FINAL_REPORT_TCL in flow/config.mk; report_power then gives the power
# at each corner in build/flow/reports/6_finish.rpt).
#
# The activities are simulated: `make flow` runs flow/activity_tb.sv (the
# automatic search, two conversions at each of eleven currents from 20 nA to
# 2 mA) and scripts/vcd_activity.py turns its VCD into flow_activity(BIT),
# {transitions per lclk cycle, share of time at 1}, in the file
# FLOW_ACTIVITY_TCL. They are set here on every input but lclk (a clock,
# two transitions a cycle) and on every register's output; OpenSTA carries
# them through the gates between. A pin with no simulated activity stops the
# flow.
source $::env(FLOW_ACTIVITY_TCL)

set n_inputs 0
foreach port [all_inputs] {
  set name [get_full_name $port]
  if {$name eq "lclk"} continue
  if {![info exists flow_activity($name)]} {
    error "power.tcl: no simulated activity for input $name"
  }
  lassign $flow_activity($name) activity duty
  set_power_activity -input_ports $port -activity $activity -duty $duty
  incr n_inputs
}

# A register instance is named after its RTL bit and the cell Yosys gave it,
# e.g. cyc[0]$_DFF_PN0_.
set n_registers 0
foreach reg [all_registers -cells] {
  set name [get_full_name $reg]
  set bit [lindex [split $name "\$"] 0]
  if {![info exists flow_activity($bit)]} {
    error "power.tcl: no simulated activity for register $name"
  }
  lassign $flow_activity($bit) activity duty
  set q [get_pins -of_objects $reg -filter "direction==output"]
  if {[llength $q] != 1} {
    error "power.tcl: register $name has [llength $q] outputs"
  }
  set_power_activity -pins $q -activity $activity -duty $duty
  incr n_registers
}
puts "power.tcl: simulated activity set on $n_inputs inputs and $n_registers registers"
