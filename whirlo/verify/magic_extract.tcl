# Magic extraction, batch mode. Environment: WHIRLO_GDS (absolute path), WHIRLO_CELLS (names),
# WHIRLO_MODE (lvs | c | rc), WHIRLO_OUTDIR (absolute, exists). Writes <cell>.spice (lvs),
# <cell>_c.spice (C-only parasitics) or <cell>_rc.spice (R+C) into WHIRLO_OUTDIR, then DONE.
set dir $env(WHIRLO_OUTDIR)
set mode $env(WHIRLO_MODE)
gds noduplicates true
gds read $env(WHIRLO_GDS)
foreach cell $env(WHIRLO_CELLS) {
    load $cell
    select top cell
    extract path $dir
    if {$mode eq "rc"} { extract do resistance }
    extract all
    ext2spice lvs
    if {$mode eq "lvs"} {
        ext2spice -p $dir -o $dir/$cell.spice
    } elseif {$mode eq "c"} {
        ext2spice cthresh 0
        ext2spice -p $dir -o $dir/${cell}_c.spice
    } else {
        ext2sim labels on
        ext2sim -p $dir
        extresist tolerance 10
        extresist all
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -p $dir -o $dir/${cell}_rc.spice
    }
}
set f [open $dir/DONE w]; puts $f ok; close $f
quit -noprompt
