# One line per signal pin of every instance of ours: instance, cell, orientation, lower left corner
# in nm, pin and its number of preferred access points.
proc write_access_report {file ours} {
    set channel [open $file w]
    puts $channel "# instance cell orient x y pin preferred"
    foreach inst [[ord::get_db_block] getInsts] {
        set cell [[$inst getMaster] getName]
        if {$cell ni $ours} {
            continue
        }
        set orient [dict get {R0 N MX FS MY FN R180 S} [$inst getOrient]]
        lassign [$inst getLocation] x y
        foreach iterm [$inst getITerms] {
            if {[$iterm getSigType] in {POWER GROUND}} {
                continue
            }
            puts $channel [join [list [$inst getName] $cell $orient $x $y [[$iterm getMTerm] getName] \
                [llength [$iterm getPrefAccessPoints]]]]
        }
    }
    close $channel
}
