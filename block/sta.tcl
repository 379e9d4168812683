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
    # the design's spice path: its delay from FS_SPICE_FROM to FS_SPICE_TO, minus the
    # start's arrival when it is a point of the path (an input port: its input delay);
    # a register's clock pin is not a point (paths start at its Q): the ideal clock
    # edge is at 0
    set ends {}
    foreach {k v} [list from $::env(FS_SPICE_FROM) to $::env(FS_SPICE_TO)] {
      lappend ends [expr {[string first / $v] >= 0 ? [get_pins $v] : [get_ports $v]}]
    }
    set ps [find_timing_paths -path_delay max -corner $c -from [lindex $ends 0] \
              -through [lindex $ends 1]]
    foreach p $ps {
      set pts [get_property $p points]
      set p0 [lindex $pts 0]
      set t0 [expr {[get_full_name [get_property $p0 pin]] eq $::env(FS_SPICE_FROM) ?
                    [get_property $p0 arrival] : 0.0}]
      foreach pt $pts {
        if {[get_full_name [get_property $pt pin]] eq $::env(FS_SPICE_TO)} {
          set d [expr {[get_property $pt arrival] - $t0}]
          puts "SPICEPATH $c [format %.4f $d]"
        }
      }
    }
  }
  # FS_PATHS "from to ...": the worst delay from a top input to a top output (arrival at
  # the output minus the input's arrival: the SDC's input delay taken out)
  foreach {a b} $::env(FS_PATHS) {
    set ps [find_timing_paths -path_delay max -corner $c -from [get_ports $a] -to [get_ports $b]]
    foreach p $ps {
      set pts [get_property $p points]
      set d [expr {[get_property [lindex $pts end] arrival] - [get_property [lindex $pts 0] arrival]}]
      puts "PORTPATH $c $a $b [format %.4f $d]"
    }
  }
  # power with every input toggling FS_ACTIVITY times per clock period (the SDC's clock)
  set_power_activity -input -activity $::env(FS_ACTIVITY) -duty 0.5
  # FS_QUIET: inputs held (SLEEP: one add after another, awake)
  foreach q $::env(FS_QUIET) {
    set_power_activity -input_ports [get_ports $q] -activity 0 -duty 0
  }
  puts "POWER $c"
  report_power -corner $c -digits 6
  puts "END POWER $c"
  set w [lindex [find_timing_paths -path_delay max -corner $c] 0]
  puts "WNS $c [format %.4f [get_property $w slack]]"
}
