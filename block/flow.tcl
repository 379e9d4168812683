# fractionswing blocks: our own OpenROAD flow for any design folder block/<design>/
# (floorplan with our double-height SITE beside unithd rows, taps, PDN with VPWR/VGND
# block pins, place, VREF straps, route with antenna repair, fill, OpenRCX SPEF).
# Inputs come from the environment (block.py sets them from block/<design>/design.yaml):
# FS_ROOT (repo), FS_OUT (build folder), FS_TOP (top module), FS_NETLIST, FS_SDC,
# FS_FLOORPLAN ("die W H MX MY" or "util U MX MY", um), FS_CELLS, FS_LIB, FS_DIODE.
set root $::env(FS_ROOT)
set out $::env(FS_OUT)
set top $::env(FS_TOP)
set fh $::env(FLOW_HOME)/platforms/sky130hd
proc step {name} { puts "STEP $name [clock milliseconds]" }

step read
read_lef $fh/lef/sky130_fd_sc_hd.tlef
read_lef $fh/lef/sky130_fd_sc_hd_merged.lef
read_lef $root/lef/fractionswing_tech.lef
foreach c $::env(FS_CELLS) { read_lef $root/lef/$c.lef }
read_liberty $fh/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {[info exists ::env(FS_LIB)] && $::env(FS_LIB) ne ""} { read_liberty $::env(FS_LIB) }
read_verilog $::env(FS_NETLIST)
link_design $top
read_sdc $::env(FS_SDC)

step floorplan
lassign $::env(FS_FLOORPLAN) kind a b mx my
if {$kind eq "die"} {
  initialize_floorplan -die_area [list 0 0 $a $b] \
      -core_area [list $mx $my [expr {$a - $mx}] [expr {$b - $my}]] \
      -site unithd -additional_sites fs_dsl
} else {
  initialize_floorplan -utilization [expr {100.0 * $a}] -aspect_ratio 1 \
      -core_space [list $my $my $mx $mx] -site unithd -additional_sites fs_dsl
}
source $fh/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
# A design that makes its VREF (vref_gen -> vref_sw, issue 15): the two are placed first
# and fixed, abutting at the left of the lowest double-height row (vref_gen's VREF track
# then joins vref_sw's VREF_IN part in drawn met2: the net vref_in needs no routing), so
# the taps go around them (vref_gen, 163 sites, ties its own pwell and is wider than the
# taps' spacing).
set block [ord::get_db_block]
set gens {}
set sws {}
foreach inst [$block getInsts] {
  set mn [[$inst getMaster] getName]
  if {$mn eq "vref_gen"} { lappend gens $inst }
  if {$mn eq "vref_sw"} { lappend sws $inst }
}
if {[llength $gens] > 1 || [llength $sws] > 1 || [llength $gens] != [llength $sws]} {
  error "FS: a design with its own VREF has one vref_gen and one vref_sw (found [llength $gens] and [llength $sws])"
}
if {[llength $gens] == 1} {
  set low {}
  foreach r [$block getRows] {
    if {[[$r getSite] getName] ne "fs_dsl"} { continue }
    if {$low eq "" || [lindex [$r getOrigin] 1] < [lindex [$low getOrigin] 1]} { set low $r }
  }
  lassign [$low getOrigin] rx ry
  set g [lindex $gens 0]
  set sw [lindex $sws 0]
  $g setOrient [$low getOrient]
  $g setLocation $rx $ry
  $g setPlacementStatus FIRM
  $sw setOrient [$low getOrient]
  $sw setLocation [expr {$rx + [[$g getMaster] getWidth]}] $ry
  $sw setPlacementStatus FIRM
}
tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1

step pdn
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
add_global_connection -net VREF -pin_pattern {^VREF$} -power
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
# -pins: the met4 stripes are the block's VPWR and VGND pins (ports, not internal nodes)
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 27.14 -offset 13.57
add_pdn_connect -grid grid -layers {met1 met4}

step place
global_placement -density 0.35 -skip_io
detailed_placement
check_placement -verbose
write_def $out/placed.def

step pdn_rails
# pdngen puts followpins on every row and takes a row's bottom rail as ground; a
# double-height R0 row's top rail would then be VPWR where the hd rows have VGND.
# The unithd rows alone give the right rails, so the double rows are set aside
# while pdngen runs and put back for fill and the placement check.
set block [ord::get_db_block]
set saved {}
foreach r [$block getRows] {
  if {[[$r getSite] getName] eq "fs_dsl"} {
    lappend saved [list [$r getName] [$r getSite] {*}[$r getOrigin] [$r getOrient] \
                       [$r getDirection] [$r getSiteCount] [$r getSpacing]]
    odb::dbRow_destroy $r
  }
}
pdngen
foreach r $saved { odb::dbRow_create $block {*}$r }

step vref
# VREF is a net of its own: a met3 stripe along each double-height row at the
# height of the cells' VREF met2 track, two via2 into every cell on it (into the
# part of the track that is VREF: on a vref_sw its right part), one met4 trunk joining
# the stripes, and a block pin on that trunk, unless the design makes VREF itself
# (vref_gen -> vref_sw: then vref_gen's net, joined by abutment, is special too and
# takes no via, and the block has no VREF pin).
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set vref [$block findNet VREF]
# a kit-only design (no cell of ours on our SITE) has no VREF: nothing to string
set ours 0
foreach inst [$block getInsts] {
  if {[[[$inst getMaster] getSite] getName] eq "fs_dsl"} { incr ours }
}
if {$ours > 0} {
$vref setSpecial
$vref setSigType POWER
set inside [expr {[llength $gens] == 1}]
if {$inside} {
  set vin [[[lindex $gens 0] findITerm VREF] getNet]
  if {$vin eq "NULL" || $vin eq $vref} {
    error "FS: vref_gen's VREF must be on a net of its own (vref_sw's VREF_IN), not VREF"
  }
  if {[[[lindex $sws 0] findITerm VREF_IN] getNet] ne $vin} {
    error "FS: vref_sw's VREF_IN is not on vref_gen's net [$vin getName]"
  }
  $vin setSpecial
  $vin setSigType POWER
}
set sw [odb::dbSWire_create $vref ROUTED]
set m3 [$tech findLayer met3]
set m4 [$tech findLayer met4]
set v2 [$tech findVia M2M3_PR_R]
set v3 [$tech findVia M3M4_PR]
set core [$block getCoreArea]
set trunk_x [expr {[$core xMin] + 2300}]
set ys {}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[[$m getSite] getName] ne "fs_dsl"} { continue }
  # the placed box, not getOrigin: a flipped instance's origin is its top edge
  set box [$inst getBBox]
  set ox [$box xMin]
  set oy [$box yMin]
  set flipped [expr {[$inst getOrient] in {MX R180}}]
  set yc [expr {$flipped ? $oy + 5440 - 690 : $oy + 690}]
  set it [$inst findITerm VREF]
  if {$it eq "NULL" || [$it getNet] ne $vref} { continue }
  # the VREF pin's part of the met2 track (0.31 um high at 0.535 um in the cell)
  set tx0 ""
  foreach mp [[$it getMTerm] getMPins] {
    foreach g [$mp getGeometry] {
      if {[[$g getTechLayer] getName] eq "met2" && [$g yMin] == 535 && [$g yMax] == 845} {
        set tx0 [$g xMin]
        set tx1 [$g xMax]
      }
    }
  }
  if {$tx0 eq ""} { error "FS: [$inst getName]: no VREF track on met2" }
  set cols {}
  for {set x 230} {$x + 300 <= $tx1 && [llength $cols] < 2} {incr x 460} {
    if {$x - 300 >= $tx0} { lappend cols $x }
  }
  if {[llength $cols] == 0} { error "FS: [$inst getName]: no column for a VREF via" }
  lappend ys $yc
  # the vias below are drawn where the cell is now: nothing may move it afterwards
  # (repair_antennas legalizes around its diodes and once left a cell 0.92 um from
  # its VREF vias: met2.2 in the routed block)
  $inst setPlacementStatus FIRM
  foreach x $cols { odb::dbSBox_create $sw $v2 [expr {$ox + $x}] $yc STRIPE }
}
set ys [lsort -integer -unique $ys]
foreach yc $ys {
  odb::dbSBox_create $sw $m3 [$core xMin] [expr {$yc - 200}] [$core xMax] [expr {$yc + 200}] STRIPE
  odb::dbSBox_create $sw $v3 $trunk_x $yc STRIPE
}
set y0 [expr {$inside ? [lindex $ys 0] - 400 : 0}]
odb::dbSBox_create $sw $m4 [expr {$trunk_x - 400}] $y0 [expr {$trunk_x + 400}] [expr {[lindex $ys end] + 400}] STRIPE
if {!$inside} {
set bt [odb::dbBTerm_create $vref VREF]
$bt setIoType INOUT
$bt setSigType POWER
set bp [odb::dbBPin_create $bt]
odb::dbBox_create $bp $m4 [expr {$trunk_x - 400}] 0 [expr {$trunk_x + 400}] 800
$bp setPlacementStatus FIRM
}
}

step route
set_routing_layers -signal met1-met4
global_route
# antennas: diodes where the global route predicts a violation, then after detailed
# routing the check that counts (check_antennas); repaired again while any remain
repair_antennas $::env(FS_DIODE) -iterations 3
detailed_route -output_drc $out/route_drc.rpt -verbose 0
set ant [check_antennas -report_file $out/antenna.rpt]
for {set k 0} {$ant > 0 && $k < 3} {incr k} {
  repair_antennas $::env(FS_DIODE) -iterations 3
  detailed_route -output_drc $out/route_drc.rpt -verbose 0
  set ant [check_antennas -report_file $out/antenna.rpt]
}
puts "ANTENNA violations $ant"
step fill
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement
# the diodes repair_antennas added (and the fill) get their power pins too
global_connect
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/${top}_pwr.v
write_verilog $out/$top.v
write_db $out/$top.odb
# the block's abstract: its signal pins, VREF and the VPWR/VGND stripes as power pins
write_abstract_lef $out/$top.lef
step rcx
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
write_spef $out/$top.spef
step sta
report_worst_slack -max
report_design_area
step done
