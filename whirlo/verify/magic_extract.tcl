# Magic extraction, batch mode. Environment: WHIRLO_GDS (absolute path), WHIRLO_CELLS (names),
# WHIRLO_MODE (lvs | c | rc | pex), WHIRLO_OUTDIR (absolute, exists). Writes <cell>.spice (lvs),
# <cell>_c.spice (C-only parasitics), <cell>_rc.spice (R+C) or <cell>_pex.spice (R+C of the cell flattened
# first, one subckt <cell>_flat with no sub-subckts: post-layout netlists for the benches) into
# WHIRLO_OUTDIR, then DONE.
set dir $env(WHIRLO_OUTDIR)
set mode $env(WHIRLO_MODE)
gds noduplicates true
gds read $env(WHIRLO_GDS)
foreach cell $env(WHIRLO_CELLS) {
    load $cell
    select top cell
    if {$mode eq "pex"} {
        # Flatten so that the R network runs through every level and no primitive subckt of ours
        # (lg_inv, MiM units) is written beside the cell; only the top labels are kept (ports stay the
        # cell's own pin labels).
        flatten -dotoplabels ${cell}_flat
        load ${cell}_flat
        select top cell
        set mode rc
    }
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
        set suffix [expr {$env(WHIRLO_MODE) eq "pex" ? "_pex" : "_rc"}]
        ext2sim labels on
        ext2sim -p $dir
        extresist tolerance 10
        extresist all
        ext2spice cthresh 0
        ext2spice rthresh 0
        ext2spice extresist on
        ext2spice -p $dir -o $dir/${cell}${suffix}.spice
    }
    set mode $env(WHIRLO_MODE)
}
set f [open $dir/DONE w]; puts $f ok; close $f
quit -noprompt
