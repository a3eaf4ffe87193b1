# Merged GDS of a routed block: our cell GDS (read first, read-only, so the DEF's components are those
# cells) under the routed DEF, written as one GDS with the block as top cell.
# env: GDS_FILES (space-separated cell GDS), CELL_SIZES (name w h ... in um, from the LEF), TLEF (tech LEF: via definitions), DEF, TOP, OUT (GDS path).
# Errors -> "MAGIC_SCRIPT_ERROR: ..." and exit 2.
if {[catch {
    gds readonly true
    gds noduplicates true
    foreach g $::env(GDS_FILES) {
        if {![file readable $g]} { error "cannot read $g" }
        gds read $g
    }
    # def read places a cell by its bounding box unless FIXED_BBOX says where its abutment box is;
    # our cells' rails, implants and well reach past the box, so set it from the LEF SIZE.
    foreach {c w h} $::env(CELL_SIZES) {
        if {[lsearch -exact [cellname list allcells] $c] < 0} { error "cell $c not in the GDS files" }
        load $c
        box 0um 0um ${w}um ${h}um
        set want [box values]
        # The property is read in other units than `box values` gives (Magic 8.3 doubles them):
        # set it once, read it back, and set it again in the units the read-back shows.
        property FIXED_BBOX $want
        set got [property FIXED_BBOX]
        set k [expr {double([lindex $got 2]) / [lindex $want 2]}]
        set fixed {}
        foreach v $want { lappend fixed [expr {round($v / $k)}] }
        property FIXED_BBOX $fixed
        if {[property FIXED_BBOX] ne $want} { error "FIXED_BBOX of $c reads back as [property FIXED_BBOX], wanted $want" }
    }
    lef read $::env(TLEF)
    if {![file readable $::env(DEF)]} { error "cannot read $::env(DEF)" }
    def read $::env(DEF)
    if {[lsearch -exact [cellname list allcells] $::env(TOP)] < 0} { error "DEF did not create cell $::env(TOP)" }
    load $::env(TOP)
    select top cell
    gds write $::env(OUT)
    if {![file exists $::env(OUT)]} { error "gds write did not write $::env(OUT)" }
    puts "MERGED $::env(TOP) [llength [cellname list children $::env(TOP)]] children"
} err]} { puts "MAGIC_SCRIPT_ERROR: $err"; exit 2 }
quit -noprompt
