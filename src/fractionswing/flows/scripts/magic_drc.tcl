# Full Magic DRC of one GDS top cell, flattened so that errors between sub-cells
# are counted with the rest. Inputs (environment): FS_GDS, FS_TOP, FS_OUT.
# Output file: "COUNT n" (Magic's own total), then one "rule<TAB>x1 y1 x2 y2" per
# error box in microns, then "END" (a missing END means the run broke).
set gds $env(FS_GDS)
set top $env(FS_TOP)
set out $env(FS_OUT)
gds read $gds
load $top
flatten ${top}__flat
load ${top}__flat
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc listall count total]
set why [drc listall why]
set s [cif scale out]
set f [open $out.part w]
puts $f "COUNT $count"
foreach {rule boxes} $why {
    foreach b $boxes {
        set um {}
        foreach v $b { lappend um [format %.3f [expr {$v * $s}]] }
        puts $f "$rule\t$um"
    }
}
puts $f "END"
close $f
file rename -force $out.part $out
quit -noprompt
