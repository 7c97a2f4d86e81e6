# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(SIKOR_LIBERTY)
read_sdc $::env(SIKOR_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(SIKOR_REPORT)

# TIMING AND RULES
if {$::env(SIKOR_CORNER) ne "typ"} {
  report_worst_slack -max -digits 4 > $report
  report_worst_slack -min -digits 4 >> $report
  # sta::max_fanout_violation_count crashes on this design, so every rule is counted from
  # the violators that report_check_types lists.
  foreach {rule option} {slew -max_slew capacitance -max_capacitance fanout -max_fanout} {
    set listing $report.$rule
    report_check_types $option -violators > $listing
    set stream [open $listing]
    set text [read $stream]
    close $stream
    set counts [open $report a]
    puts $counts "max $rule violation count [regexp -all -line {\(VIOLATED\)\s*$} $text]"
    puts -nonewline $counts $text
    close $counts
    file delete $listing
  }
  report_checks -path_delay max -group_path_count 5 -format end -digits 4 >> $report
  report_checks -path_delay min -group_path_count 5 -format end -digits 4 >> $report
  report_checks -path_delay min_max -digits 4 >> $report
  exit
}

# LOCKED-LOOP ACTIVITY
# In lock the divider runs at the reference rate, so div is redefined at 10 ns here. Toggle
# rates are counted from the RTL in lock. The sequencer timer, the window count and the
# divider-edge count run as binary counters, the Gray count and its synchronizer change one
# bit a cycle, the modulator's state bits move at random, and up and dn pulse once a period.
# Every other register and input holds.
create_clock -name div -period 10.0 [get_ports div]
set_propagated_clock [get_clocks div]

proc outputs_of {cells} {
  return [get_pins -of_objects $cells -filter "direction == output"]
}

proc set_rate {pattern rate clock} {
  set cells [get_cells $pattern]
  if {[llength $cells] == 0} { error "no register matches $pattern" }
  set_power_activity -pins [outputs_of $cells] -activity $rate -clock $clock
}

# bit k of a binary count toggles 2^-k times a cycle, and of a Gray count 2^-(k+1)
proc set_count {name width first clock} {
  for {set bit 0} {$bit < $width} {incr bit} {
    set_rate "$name\[$bit\]*" [expr {$first / double(1 << $bit)}] $clock
  }
}

set_power_activity -input_ports [all_inputs -no_clocks] -activity 0.0
set_power_activity -input_ports [get_ports dn] -activity 2.0 -clock ph0
set_power_activity -pins [outputs_of [all_registers]] -activity 0.0

set_count sequencer.timer 14 1.0 ph0
set_count counter.left 13 1.0 ph0
set_count counter.gray_meta 15 0.5 ph0
set_count counter.gray_sync 15 0.5 ph0
set_rate {watchdog.toggle$*} 0.5 ph0
set_rate {watchdog.beat$*} 1.0 ph0

set_count counter.edges 15 1.0 div
set_count counter.gray 14 0.5 div
set_rate ratio.mash.* 0.5 div
set_rate watchdog.toggle_sync* 0.5 div
set_count watchdog.idle 7 0.5 div

report_power -digits 4 > $report
