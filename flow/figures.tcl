# ------------------------------------------------------------------
# figures.tcl  routed logic timed at one corner
# ------------------------------------------------------------------
# Run inside openroad with FIGURES_RESULTS (the flow's results folder)
# and FIGURES_LIBERTY (one corner's Liberty) in the environment.

set results $::env(FIGURES_RESULTS)

# design
read_db      [file join $results 6_final.odb]
read_liberty $::env(FIGURES_LIBERTY)
read_sdc     [file join $results 6_final.sdc]
read_spef    [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# slack
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]

# insertion delay at the word_o launch flops
foreach port [get_ports word_o*] {
  set path [find_timing_paths -to $port -path_delay max]
  set cell [get_cells -of_objects [get_property $path startpoint]]
  foreach pin [get_pins -of_objects $cell] {
    if {[get_property $pin is_register_clock]} {
      puts [format "insertion [get_full_name $port] = %.4f" \
                [get_property $pin arrival_max_rise]]
    }
  }
}

# size
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {![[$instance getMaster] isFiller]} { incr cells }
}
set core   [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts [format "core_area_um2 = %.1f" \
          [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
