# Static timing of a routed block with its OpenRCX parasitics, at every corner in
# FS_CORNERS ("name kit_lib our_lib ..."), from the database flow.tcl wrote.
# FS_THROUGH: pins whose worst path is reported as well.
set out $::env(FS_OUT)
set top $::env(FS_TOP)
read_db $out/$top.odb
set names {}
foreach {c kit ours} $::env(FS_CORNERS) { lappend names $c }
define_corners {*}$names
foreach {c kit ours} $::env(FS_CORNERS) {
  read_liberty -corner $c $kit
  if {$ours ne "-"} { read_liberty -corner $c $ours }
}
read_sdc $::env(FS_SDC)
read_spef $out/$top.spef
foreach c $names {
  puts "CORNER $c"
  report_checks -path_delay max -corner $c -format full_clock_expanded -fields {slew cap} -digits 3
  foreach p $::env(FS_THROUGH) {
    report_checks -path_delay max -corner $c -through [get_pins $p] -fields {slew cap} -digits 3
  }
  if {$::env(FS_SPICE_FROM) ne ""} {
    set ps [find_timing_paths -path_delay max -corner $c -from [get_pins $::env(FS_SPICE_FROM)] \
              -to [get_pins $::env(FS_SPICE_TO)]]
    foreach p $ps {
      set pts [get_property $p points]
      puts "SPICEPATH $c [format %.4f [get_property [lindex $pts end] arrival]]"
    }
  }
  set w [lindex [find_timing_paths -path_delay max -corner $c] 0]
  puts "WNS $c [format %.4f [get_property $w slack]]"
}
