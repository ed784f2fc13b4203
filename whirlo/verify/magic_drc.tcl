# Magic full DRC of cells in a GDS, batch mode. Environment: WHIRLO_GDS (absolute path),
# WHIRLO_CELLS (space-separated cell names), WHIRLO_OUT (result file).
# Writes per cell: "CELL <name> <total>" then "RULE <count> <message>" lines; ends with "DONE".
set out [open $env(WHIRLO_OUT) w]
gds noduplicates true
gds read $env(WHIRLO_GDS)
foreach cell $env(WHIRLO_CELLS) {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    set lines {}
    foreach {msg boxes} [drc listall why] {
        set n [llength $boxes]
        incr total $n
        lappend lines "RULE $n $msg"
    }
    puts $out "CELL $cell $total"
    foreach l $lines { puts $out $l }
}
puts $out "DONE"
close $out
quit -noprompt
