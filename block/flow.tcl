# Place and route gd_block with OpenROAD. Run from the repo root through `make block`;
# inputs come in as environment variables (see the Makefile's `block` recipe):
#   TECH_LEF SC_LEF GD_LEFS (views/lef) LIBS (kit + views/lib, typ) RC_TCL (ORFS layer RC) VERILOG OUT
# Floorplan: the ME decoder chains (bias generator | ME slice | wordline driver, abutted so the
# Metal5 bias rails and the Metal3 dot join) are FIXED on the left, right-aligned to the start of
# the standard-cell rows, one empty row pair between chains (a bipolar section stacks only on
# bipolar sections or nothing). No rows under the chains, so no followpin crosses a bipolar
# section; their Metal1 VSS/VDD rails meet the followpins by abutment at x = XB. The CMOS cells
# of ours sit FIXED on even rows (R0) of the standard-cell region, rails on the followpins.
foreach v {TECH_LEF SC_LEF GD_LEFS LIBS RC_TCL VERILOG OUT} { set $v $::env($v) }
# the output latch is modelled with preset / clear arcs: time them instead of cutting them
set sta_preset_clear_arcs_enabled 1
set t0 [clock seconds]

read_lef $TECH_LEF
read_lef $SC_LEF
foreach f $GD_LEFS { read_lef $f }
foreach f $LIBS { read_liberty $f }
read_verilog $VERILOG
link_design gd_block
source $RC_TCL
# one clock for the address / output flops; the read-path timing inputs (SAE, PCH, EN) arrive
# with the clock edge, outputs are sampled a clock later
create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {clk vcc vb vcl vg iref ref_in}]]
set_output_delay 0 -clock clk [all_outputs]

set RP 7.56   ;# row pair = our cell height = two CoreSite rows
set CX 4.80   ;# core offset: a multiple of the Metal2/4 pitch (0.48) and of the Metal1/3/5 pitch (0.42)
set CY 7.56
set XB 73.44  ;# left end of the standard-cell rows (widest chain 63.36 + 10.08 um routing room)
set SCW 40.32 ;# width of the standard-cell region
set NPAIR 7
set core_w [expr {$XB + $SCW}]
set core_h [expr {$NPAIR * $RP}]
initialize_floorplan -site CoreSite \
  -die_area [list 0 0 [expr {$core_w + 2*$CX}] [expr {$core_h + 2*$CY}]] \
  -core_area [list $CX $CY [expr {$CX + $core_w}] [expr {$CY + $core_h}]]

# Rows only over the standard-cell region: cut every row back to x >= XB.
set block [ord::get_db_block]
set dbu [$block getDefUnits]
foreach row [$block getRows] {
  set name [$row getName]; set site [$row getSite]; set orient [$row getOrient]
  set y [lindex [$row getOrigin] 1]
  odb::dbRow_destroy $row
  set x0 [expr {round(($CX + $XB) * $dbu)}]
  set n [expr {round($SCW / 0.48)}]
  odb::dbRow_create $block $name $site $x0 $y $orient HORIZONTAL $n [expr {round(0.48 * $dbu)}]
}
# Tracks as in the tech LEF (ORFS's ihp-sg13g2 make_tracks uses other pitches).
make_tracks Metal1 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42

proc fix {inst x y} {
  place_inst -name $inst -location [list [expr {$::CX + $x}] [expr {$::CY + $y}]] -orient R0 -status FIRM
}
proc chain {pair cells} {
  set w 0.0
  foreach c $cells { set w [expr {$w + [[[[ord::get_db_block] findInst $c] getMaster] getWidth] / 1000.0}] }
  set x [expr {$::XB - $w}]
  foreach c $cells {
    fix $c $x [expr {$pair * $::RP}]
    set x [expr {$x + [[[[ord::get_db_block] findInst $c] getMaster] getWidth] / 1000.0}]
  }
}
chain 0 {clamp me2 wld0}
chain 2 {vgref me3 wld1}
chain 4 {febias me4a wld2}
chain 6 {me4b wld3}
set X1 [expr {$XB + 2.88}]
fix nand4 $X1 0
fix wld4 [expr {$X1 + 4.80}] 0
fix sa $X1 [expr {2 * $RP}]
fix olat [expr {$X1 + 4.80}] [expr {2 * $RP}]
for {set k 0} {$k < 4} {incr k} { fix pch$k [expr {$X1 + 0.96 * $k}] [expr {4 * $RP}] }
fix cmux $X1 [expr {5 * $RP}]
foreach i [[ord::get_db_block] getInsts] {
  if {[string match gd_* [[$i getMaster] getName]]} { $i setPlacementStatus FIRM }
}
# Our row cells abut sg13g2_stdcell cells (ties, pSD and NWell edges as the kit's, checked in
# build/abut/gd_abut_std.gds), so standard cells and fillers sit right beside, over and under
# them with no keep-out. (gd_colmux4, the NMOS mux, would need one empty site each side: NW.d.)

# Supplies: Metal1 followpins on the rows, two Metal4 VDD/VSS stripe pairs (pins) right of
# our fixed CMOS cells. Nothing of the PDN is on Metal5 or above, where our read-path rails are.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.20 -spacing 1.20 -pitch 14.40 \
  -offset [expr {$XB + 14.40}] -number_of_straps 2 -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# Read-path supply VCC: its LEF pins are USE POWER (the router refuses a signal net on them,
# DRT-0307), so VCC is a supply net of its own, drawn here as special wiring on Metal5 only:
# each chain's Metal5 VCC rail (abutted through the chain) is carried left to a vertical Metal5
# strap in the routing room, which meets the block pin. No via, nothing on Metal1..Metal4, and
# not a TopMetal1 grid: the cells' VCC rails are 0.5 um wide, short of the 0.62 um a TopVia1
# (0.42 um) with its Metal5 enclosure (TV1.c 0.1 um) needs. VDD/VSS never reach Metal5.
set vcc [$block findNet vcc]
$vcc setSpecial
$vcc setSigType POWER
[$block findBTerm vcc] setSigType POWER
foreach it [$vcc getITerms] { $it setSpecial }  ;# listed in the DEF's SPECIALNETS like VDD's
set m5 [[ord::get_db_tech] findLayer Metal5]
set sw [odb::dbSWire_create $vcc ROUTED]
proc um {v} { return [expr {round($v * 1000)}] }
set SX0 [expr {$CX + 2.0}]   ;# the strap: 1.0 um wide, core x 2..3, left of every chain
set SX1 [expr {$SX0 + 1.0}]
set rails {}
foreach it [$vcc getITerms] {
  set inst [$it getInst]
  if {[$inst getOrient] ne "R0"} { error "VCC rail of [$inst getName]: only R0 chains are wired" }
  lassign [$inst getLocation] ix iy
  foreach mp [[$it getMTerm] getMPins] {
    foreach g [$mp getGeometry] {
      if {[[$g getTechLayer] getName] ne "Metal5"} continue
      set key [expr {$iy + [$g yMin]}],[expr {$iy + [$g yMax]}]
      set x [expr {$ix + [$g xMin]}]
      if {![dict exists $rails $key] || $x < [dict get $rails $key]} { dict set rails $key $x }
    }
  }
}
set ys {}
dict for {key x} $rails {
  lassign [split $key ,] y0 y1
  odb::dbSBox_create $sw $m5 [um $SX0] $y0 $x $y1 STRIPE
  lappend ys $y0 $y1
}
# the block pin on the lowest rail's level at the left edge, joined by the same Metal5
set y0 [tcl::mathfunc::min {*}$ys]; set y1 [lindex $ys [expr {[lsearch $ys $y0] + 1}]]
odb::dbSBox_create $sw $m5 0 $y0 [um $SX1] $y1 STRIPE
odb::dbSBox_create $sw $m5 [um $SX0] $y0 [um $SX1] [tcl::mathfunc::max {*}$ys] STRIPE
place_pin -pin_name vcc -layer Metal5 -location [list 0.50 [expr {($y0 + $y1) / 2000.0}]] \
  -pin_size [list 1.0 [expr {($y1 - $y0) / 1000.0}]]
puts "VCC rails [dict size $rails] on Metal5, strap x $SX0..$SX1"

# Biases: own pins on Metal5 at the left edge, beside the chains, routed by the router.
set ypins {vb 13.02 vcl 13.86 vg 27.30 iref 28.14 ref_in 43.26}
foreach {p y} $ypins {
  place_pin -pin_name $p -layer Metal5 -location [list 0.50 [expr {$CY + $y}]] -pin_size {1.0 0.40}
}
place_pins -hor_layers Metal3 -ver_layers Metal2 -exclude left:*

set_routing_layers -signal Metal1-Metal5
global_placement -skip_initial_place -density 0.6 -timing_driven
detailed_placement
filler_placement {sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8}
# check_placement would flag the chains, which sit off the rows on purpose; kit DRC judges them.

global_route -allow_congestion
detailed_route -output_drc $OUT/route_drc.rpt -verbose 0
set dr [detailed_route_num_drvs]
# timing after routing, on global-route parasitics (no extraction of the routed block here)
estimate_parasitics -global_routing
report_checks -path_delay max -format full_clock_expanded > $OUT/timing.rpt
puts "TIMING wns [sta::format_time [sta::worst_slack_cmd max] 4] tns [sta::format_time [sta::total_negative_slack_cmd max] 4] worst_slack_max [sta::format_time [sta::worst_slack_cmd max] 4] worst_slack_min [sta::format_time [sta::worst_slack_cmd min] 4]"
write_def $OUT/gd_block.def
write_db $OUT/gd_block.odb
write_verilog -include_pwr_gnd $OUT/gd_block_routed.v
puts "BLOCK die [ord::get_die_area] core [ord::get_core_area] drvs $dr runtime_s [expr {[clock seconds] - $t0}]"
