# Magic full-style DRC of several top cells of ONE GDS in one Magic start-up.
# env: GDS (path), CELLS (space-separated top-cell names).
# Run: magic -dnull -noconsole -rcfile $MAGICRC magic_drc.tcl </dev/null
# Output per cell:  CELL <name> / RULE: <why> / "  BOX x0 y0 x1 y1" (um) / DRC_BOXES <name> <n>
# Any problem -> "MAGIC_SCRIPT_ERROR: ..." and exit 2 (Magic itself would print a warning,
# check an empty cell and report 0 errors with rc 0 -- see RECIPES s2).
if {[catch {
    if {![file readable $::env(GDS)]} { error "cannot read $::env(GDS)" }
    if {[llength $::env(CELLS)] == 0} { error "CELLS is empty" }
    gds read $::env(GDS)
    # Check all names before doing any work, so a typo fails fast.
    set all [cellname list allcells]
    foreach c $::env(CELLS) {
        # Magic reads a garbage file without a Tcl error: it then just has no such cell.
        if {[lsearch -exact $all $c] < 0} { error "cell $c not in GDS (cells read: [lrange $all 0 5])" }
    }
    drc style drc(full)
    drc euclidean on
    set s [cif scale out]                  ;# internal units -> um
    foreach c $::env(CELLS) {
        # load replaces the edit cell; the DRC results live in the cell being checked
        # (and its children get re-checked by "drc check"), so nothing leaks from the
        # previous top cell -- verified by comparing with one-cell-per-process runs.
        load $c
        select top cell
        # Errors on the bbox edge lie outside the bbox: grow or they are missed (RECIPES s2).
        box grow c 2um
        expand
        drc check
        drc catchup
        puts "CELL $c"
        set n 0
        foreach {why boxes} [drc listall why] {
            puts "RULE: $why"
            foreach b $boxes {
                incr n
                set um {}
                foreach v $b { lappend um [format %.3f [expr {$v * $s}]] }
                puts "  BOX $um"
            }
        }
        puts "DRC_BOXES $c $n"
    }
} err]} { puts "MAGIC_SCRIPT_ERROR: $err"; exit 2 }
quit -noprompt
