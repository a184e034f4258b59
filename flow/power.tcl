# the routed block's power over a window of the logic bench's locked case
#   LIBERTY=... RESULTS=... VCD=... sta -no_init -exit flow/power.tcl
# The VCD (benches/logic.py vcd --netlist) names the netlist's pins below the scope
# kirlock_ctrl: the ports, the pins that drive nets named after RTL signals, and the
# flops' outputs; the clock trees take their activity from the clocks, and the other
# nets from OpenSTA's propagation.
read_liberty $env(LIBERTY)
read_verilog $env(RESULTS)/6_final.v
link_design kirlock_ctrl
read_spef $env(RESULTS)/6_final.spef
read_sdc [file join [file dirname [info script]] kirlock_ctrl.sdc]
# locked at N = 10, FB runs at REFCLK's 100 MHz, not at the SDC's fastest
create_clock -name fb -period 10.0 [get_ports fb_clk]
set_propagated_clock [all_clocks]

read_vcd -scope kirlock_ctrl $env(VCD)
report_activity_annotation

# a VCD whose names no longer meet the netlist annotates next to nothing; Icarus dumps
# no unpacked array and synthesis re-encodes one state register, so a few flops miss
proc annotated {pins} {
  set count 0
  foreach pin $pins {
    if {[lindex [get_property $pin activity] 2] == "vcd"} {
      incr count
    }
  }
  return $count
}
set outputs [get_pins -of_objects [all_registers -cells] -filter "direction == output"]
set flops [annotated $outputs]
# the clock ports take their activity from the clocks
set ports [get_ports *]
set inputs 0
foreach port $ports {
  if {[lindex [get_property $port activity] 2] in {vcd clock}} {
    incr inputs
  }
}
puts "flop_outputs_annotated = $flops of [llength $outputs]"
puts "ports_annotated = $inputs of [llength $ports]"
if {$flops < 0.9 * [llength $outputs] || $inputs < [llength $ports]} {
  puts stderr "the VCD annotates $flops of [llength $outputs] flop outputs and $inputs of [llength $ports] ports"
  exit 1
}

sta::redirect_string_begin
report_power
set report [sta::redirect_string_end]
puts $report
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> total]
    || ![string is double -strict $total]} {
  puts stderr "no total in report_power"
  exit 1
}
puts "logic_power_mw = [format %.3g [expr {$total * 1e3}]]"
