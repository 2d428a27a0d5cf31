read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(TYP_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# loads of the clk port, and where the clock stop's output leads through the clock tree
set block [ord::get_db_block]
set clk_net [$block findNet clk]
foreach iterm [$clk_net getITerms] {
  set instance [$iterm getInst]
  puts "clk load: [$instance getName] [[$instance getMaster] getName] [[$iterm getMTerm] getName]"
}

proc clock_sinks {net} {
  set sinks {}
  foreach iterm [$net getITerms] {
    if {![$iterm isInputSignal]} {
      continue
    }
    set instance [$iterm getInst]
    set master [[$instance getMaster] getName]
    if {[regexp {^sg13g2_(buf|inv)_} $master]} {
      foreach output [$instance getITerms] {
        if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
          lappend sinks {*}[clock_sinks [$output getNet]]
        }
      }
    } else {
      lappend sinks "$master/[[$iterm getMTerm] getName]"
    }
  }
  return $sinks
}

set stop [$block findInst stop.stop]
if {$stop ne "NULL"} {
  foreach iterm [$stop getITerms] {
    if {[$iterm isOutputSignal] && [$iterm getNet] ne "NULL"} {
      puts "stop sinks: [lsort -unique [clock_sinks [$iterm getNet]]]"
    }
  }
}

# pd high with the clock running at its pin: the lo buffer holds lop high,
# the comparator is off, and no input but clk moves
set_power_activity -input_ports [get_ports pd] -density 0 -duty 1
set_power_activity -input_ports [get_ports lo_sense] -density 0 -duty 1
set_power_activity -input_ports [get_ports en] -density 0 -duty 1
set_power_activity -input_ports [get_ports decision] -density 0 -duty 0

# the tool gives tie cells the default activity
foreach {tie level} {sg13g2_tiehi 1 sg13g2_tielo 0} {
  set ties [get_cells -quiet -filter "ref_name == $tie" *]
  if {[llength $ties] > 0} {
    set_power_activity -pins [get_pins -of_objects $ties -filter "direction == output"] -density 0 -duty $level
  }
}

# done held either way, each reported
set done_flop [get_fanin -to [get_ports done] -startpoints_only -only_cells -flat]
if {[llength $done_flop] != 1} {
  error "expected one flop behind done, found [llength $done_flop]"
}
set done_pin [get_pins -of_objects $done_flop -filter "direction == output"]
foreach done {1 0} {
  set_case_analysis $done $done_pin
  puts "power-down state: done $done"
  report_power -digits 5
  unset_case_analysis $done_pin
}
