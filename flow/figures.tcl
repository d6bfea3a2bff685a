# routed lna_cal timed at both corners with the committed SDC
set lib $::env(SKY130HD_LIB)
set results $::env(FLOW_RESULTS)

define_corners slow fast
read_liberty -corner slow $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc flow/lna_cal.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "setup [worst_slack -max]"
puts "hold [worst_slack -min]"

# cells without taps and fillers
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} { continue }
  incr cells
  set width [ord::dbu_to_microns [$master getWidth]]
  set height [ord::dbu_to_microns [$master getHeight]]
  set area [expr {$area + $width * $height}]
}
puts "cells $cells [format %.2f $area]"
