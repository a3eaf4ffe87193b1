# Magic extraction of one top cell: LVS netlist + C-parasitic netlist.
# env: GDS, CELL, OUT_DIR.  Writes $OUT_DIR/$CELL.lvs.spice and $OUT_DIR/$CELL.pex.spice;
# .ext files go to $OUT_DIR/ext/$CELL/ (out of the source tree; one dir per cell so parallel
# runs never write the same .ext).
# Run: magic -dnull -noconsole -rcfile $MAGICRC magic_extract.tcl </dev/null
# Errors -> "MAGIC_SCRIPT_ERROR: ..." and exit 2 (same guards as magic_drc.tcl).
if {[catch {
    if {![file readable $::env(GDS)]} { error "cannot read $::env(GDS)" }
    set cell $::env(CELL)
    set out [file normalize $::env(OUT_DIR)]
    file mkdir $out/ext/$cell
    gds read $::env(GDS)
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "cell $cell not in GDS (cells read: [lrange [cellname list allcells] 0 5])" }
    # Flatten so the netlist is one subckt of transistors (our GDS is flat anyway; for
    # test GDS built from kit cells this makes the subcells' pin labels top-level ports).
    # flatten writes a NEW cell: rename the original so the flat copy gets the real name,
    # otherwise the .subckt would carry the wrong name.
    load $cell
    cellname rename $cell ${cell}__hier
    flatten $cell
    load $cell
    select top cell
    extract path $out/ext/$cell
    # Same-named labels on unconnected geometry must stay separate nets (name_uq0, ...): without
    # this, ext2spice joins them by name and an open on a labelled net (a cut wire, a gate labelled on
    # both sides) extracts as connected -- found by tests/run_damage.py (cut damage passed LVS).
    extract unique
    extract all
    # One extraction, two netlists: the .ext already holds the caps, ext2spice filters them.
    ext2spice lvs
    ext2spice -p $out/ext/$cell -o $out/$cell.lvs.spice
    ext2spice cthresh 0
    ext2spice -p $out/ext/$cell -o $out/$cell.pex.spice
    foreach f [list $out/$cell.lvs.spice $out/$cell.pex.spice] {
        if {![file exists $f]} { error "ext2spice did not write $f" }
    }
    puts "EXTRACT_DONE $cell"
} err]} { puts "MAGIC_SCRIPT_ERROR: $err"; exit 2 }
quit -noprompt
