# umc_block place and route, driven straight through `openroad` (not ORFS make).
# Inputs come from the environment (set by block/run.py); prints "STAGE <name> <seconds>".
# Every iterative step is bounded by a count of the rule table (UMC_*_ITER, UMC_RT_PASSES:
# rules/umc.rules "run limits by count"), never by seconds.
proc env {k} { return $::env($k) }
set ::t0 [clock milliseconds]
proc stage {name} {
    set t [clock milliseconds]
    puts [format "STAGE %s %.2f" $name [expr {($t - $::t0) / 1000.0}]]
    set ::t0 $t
}
set out [env UMC_OUT]
set_thread_count [env NUM_CORES]
read_lef [env UMC_TECH_LEF]
read_lef [env UMC_SC_LEF]
# every corner (name=liberty): the resizer repairs setup at the worst of them
set corners {}
foreach cl [env UMC_LIBS] { lappend corners [lindex [split $cl =] 0] }
define_corners {*}$corners
foreach cl [env UMC_LIBS] {
    lassign [split $cl =] corner lib
    read_liberty -corner $corner $lib
}
read_verilog [env UMC_NETLIST]
link_design [env UMC_TOP]
read_sdc [env UMC_SDC]
source [env UMC_SETRC]

# ---- floorplan: die origin 0,0; core on the site/row grid -------------------------------
set dbu [[ord::get_db] getDbuPerMicron]
set site ""
foreach lib [[ord::get_db] getLibs] {
    set s [$lib findSite [env UMC_SITE]]
    if {$s ne "NULL" && $s ne ""} { set site $s }
}
if {$site eq ""} { puts "ERROR no SITE [env UMC_SITE]"; exit 1 }
set sw [expr {[$site getWidth] / double($dbu)}]
set sh [expr {[$site getHeight] / double($dbu)}]
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    set area [expr {$area + [$m getWidth] * [$m getHeight] / double($dbu) / $dbu}]
}
set util [env UMC_UTIL]
set side [expr {sqrt($area / $util)}]
# room for the I/O pins (every 2nd met2 column on 2 sides, every 2nd met3 track on 2),
# with 20 % to spare
set npins [llength [get_ports *]]
set pin_side [expr {1.2 * $npins / (2.0 / (2 * 0.48) + 2.0 / (2 * 0.74)) - 2 * [env UMC_MARGIN_SITES] * 0.48}]
if {$pin_side > $side} { set side $pin_side }
set nx [expr {int(ceil($side / $sw))}]
set ny [expr {int(ceil($side / $sh))}]
if {$ny % 2} { incr ny }
set mx [expr {[env UMC_MARGIN_SITES] * $sw}]
set my [expr {[env UMC_MARGIN_ROWS] * $sh}]
set cw [expr {$nx * $sw}]
set ch [expr {$ny * $sh}]
initialize_floorplan -site [env UMC_SITE] \
    -die_area [list 0 0 [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}]] \
    -core_area [list $mx $my [expr {$mx + $cw}] [expr {$my + $ch}]]
source [env UMC_TRACKS]
puts [format "FLOORPLAN core %.3f x %.3f um, die %.3f x %.3f um, rows %d, cell area %.3f um2" \
    $cw $ch [expr {$cw + 2*$mx}] [expr {$ch + 2*$my}] $ny $area]
stage floorplan

tapcell -distance [env UMC_TAP_PITCH] -tapcell_master [env UMC_TAP_CELL]
stage tapcell

source [env UMC_PDN]
pdngen
stage pdn

place_pins -hor_layers [env UMC_PIN_HOR] -ver_layers [env UMC_PIN_VER] -min_distance 2 -min_distance_in_tracks
stage place_pins

set_routing_layers -signal [env UMC_MIN_LAYER]-[env UMC_MAX_LAYER]
global_placement -density [env UMC_DENSITY] -pad_left 1 -pad_right 1 \
    -initial_place_max_iter [env UMC_GPL_INIT_ITER]
stage global_place

# port buffers (as ORFS does): inputs see one small buffer each, outputs are driven by a
# strong one whatever the logic behind them
buffer_ports -inputs -buffer_cell [env UMC_IN_BUF]
buffer_ports -outputs -buffer_cell [env UMC_OUT_BUF]
estimate_parasitics -placement
repair_design
foreach tie [env UMC_TIES] { repair_tie_fanout $tie }
stage repair_design

detailed_placement
optimize_mirroring
check_placement -verbose
stage detailed_place

estimate_parasitics -placement
repair_timing -setup -max_passes [env UMC_RT_PASSES]
detailed_placement
check_placement -verbose
puts "WORST_SLACK_PLACED [sta::worst_slack_cmd max]"
stage repair_timing

# CTS: clock_tree_synthesis builds trees to register clock pins and the block has none: the
# detector clock (umc_clkinv_pair, then the hand-built inv_2 -> 4 x inv_4 spine of the RTL)
# is ordinary timed logic from port ck; the virtual clock times every I/O path.  The step
# runs as soon as a design has registers.
if {[llength [all_registers]] > 0} {
    clock_tree_synthesis -buf_list [env UMC_CTS_BUF] -root_buf [env UMC_CTS_BUF]
    detailed_placement
    stage cts
} else {
    puts "CTS skipped: no sequential cells"
    stage cts_skipped
}

global_route -allow_congestion -verbose -congestion_iterations [env UMC_GRT_ITER]
stage global_route

# setup repair again on global-route parasitics (the placement estimate is optimistic)
estimate_parasitics -global_routing
global_route -start_incremental -congestion_iterations [env UMC_GRT_ITER]
repair_timing -setup -max_passes [env UMC_RT_PASSES]
detailed_placement
global_route -end_incremental -allow_congestion -congestion_iterations [env UMC_GRT_ITER]
estimate_parasitics -global_routing
puts "WORST_SLACK_GROUTED [sta::worst_slack_cmd max]"
stage repair_timing_grt

# the globally routed block, kept for a check that the route count bounds detailed_route
write_db $out/umc_block.grt.odb
detailed_route -output_drc $out/route_drc.rpt -droute_end_iter [env UMC_DRT_END_ITER] -verbose 1
puts "DRT_END_ITER [env UMC_DRT_END_ITER]"
set nviol [detailed_route_num_drvs]
puts "DRT_VIOLATIONS $nviol"
stage detailed_route

filler_placement [env UMC_FILL_CELLS]
check_placement
stage fill

if {[info exists ::env(UMC_RCX)] && [file exists $::env(UMC_RCX)]} {
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file [env UMC_RCX]
    write_spef $out/umc_block.spef
    stage extract_rc
}
write_db $out/umc_block.odb
write_def $out/umc_block.def
write_verilog $out/umc_block.routed.v
write_verilog -include_pwr_gnd $out/umc_block.routed_pg.v
set n 0; set util_area 0.0
foreach inst [[ord::get_db_block] getInsts] { incr n }
report_design_area
puts "INSTANCES $n"
stage write
exit
