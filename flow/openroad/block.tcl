# Places and routes a block of orslice cells with plain OpenROAD commands (no ORFS platform copy):
# the kit's tech LEF (site unithddbl, 0.46 x 5.44), our cell LEFs, our tap and fill cells, a power grid,
# global/detailed placement, global/detailed routing (signals on met1-met3, met4 holds the straps). The clock is routed as an ordinary signal net:
# the library has no buffer or inverter, so CTS has nothing to build a tree from.
# env: LEFS (space-separated, our macros), MACROS (inst site-column row ..., fixed block macros), LIB (Liberty, for pin directions and parasitics estimation),
#      NETLIST (structural Verilog), TOP, OUT (work dir), DIE (um, square), TAP_DIST (um),
#      FILLERS (fill masters), SDC (the block's timing spec as SDC: flow/timing_spec.py), RC_CORNERS ("name rules ...":
#      each RC corner of the spec with the kit's OpenRCX rule file).
# Writes OUT/TOP.def, OUT/TOP.pwr.v (netlist with supplies, taps and fills), OUT/TOP.<rc>.spef for each RC corner
# (OpenRCX on the detailed routes), OUT/openroad.sdc (OpenROAD's write_sdc: what it placed and routed under),
# OUT/drc.rpt. Prints "DRVS n", "UNROUTED n" and "OPENROAD_SCRIPT_ERROR: ..." on failure.
set P $::env(FLOW_HOME)/platforms/sky130hd
# Two threads whatever the machine: the pin access of our cells (each signal pin's port holds its whole net) is
# most of the run (300 s on one core, 172 s on two), and one fixed count gives every machine the same result.
set_thread_count 2
set out $::env(OUT)
set top $::env(TOP)
if {[catch {
    read_lef $P/lef/sky130_fd_sc_hd.tlef
    foreach l $::env(LEFS) { read_lef $l }
    foreach l $::env(LIB) { read_liberty $l }
    read_verilog $::env(NETLIST)
    link_design $top
    read_sdc $::env(SDC)
    set d $::env(DIE)
    initialize_floorplan -die_area "0 0 $d $d" -core_area "5.52 5.44 [expr {$d - 5.52}] [expr {$d - 5.44}]" -site unithddbl
    source $P/make_tracks.tcl
    # Macros (MACROS: "inst sites row ..."): fixed at a site column and row from the core's lower left
    # (or "right" / "top"),
    # unmirrored on an even row, so their rails lie where the rows' rails run. tapcell cuts the rows
    # around them with no halo: the row segments (and their follow-pin rails) end on a macro's edge.
    set block [ord::get_db_block]
    set core [$block getCoreArea]
    set site_w [[[lindex [$block getRows] 0] getSite] getWidth]
    set row_h [[[lindex [$block getRows] 0] getSite] getHeight]
    set macros [expr {[info exists ::env(MACROS)] ? $::env(MACROS) : ""}]
    foreach {inst sites row} $macros {
        # "right" / "top": against the core's right edge / in the highest even row it fits under
        set m [[ord::get_db] findMaster [[[$block findInst $inst] getMaster] getName]]
        if {$sites eq "right"} { set sites [expr {([$core xMax] - [$core xMin] - [$m getWidth]) / $site_w}] }
        if {$row eq "top"} {
            set row [expr {([$core yMax] - [$core yMin] - [$m getHeight]) / $row_h}]
            set row [expr {$row - $row % 2}]
        }
        if {$row % 2} { error "macro $inst on odd row $row: its rails would face the wrong supplies" }
        set dbu [$block getDefUnits]
        place_inst -name $inst -origin [list [expr {double([$core xMin] + $sites * $site_w) / $dbu}] [expr {double([$core yMin] + $row * $row_h) / $dbu}]] -orientation R0 -status FIRM
        puts "MACRO $inst at site $sites, row $row"
    }
    tapcell -distance $::env(TAP_DIST) -tapcell_master orslice_tap -endcap_master orslice_tap -halo_width_x 0 -halo_width_y 0
    # tapcell staggers its taps (a column every TAP_DIST, each row using every other one). Fill in the
    # other rows too, so every tap column is a tap in every row: the met4 straps run over these columns
    # and their via stacks to the met1 rails land on tap cells, away from the cells' met2 (the clock
    # spines reach the cell edges, where a via stack between two other cells would meet them).
    set dbu [$block getDefUnits]
    set tap [[ord::get_db] findMaster orslice_tap]
    set tap_w [$tap getWidth]
    set core [$block getCoreArea]
    set dist [expr {round($::env(TAP_DIST) * $dbu)}]
    # Columns (x, supply of the met4 strap over them): every TAP_DIST, VGND and VPWR alternating. A row
    # segment beside a macro must hold a column of each supply, else pdngen's channel repair adds a strap
    # of its own whose via stacks land on cells (a short the DRC does not see): the missing supply gets a
    # column one site from the macro's left edge (its strap, wider than the tap, must not reach over the macro).
    set columns {}
    set k 0
    for {set x [expr {[$core xMin] + $dist}]} {$x + 2 * $tap_w <= [$core xMax]} {incr x $dist} {
        lappend columns [list $x [lindex {VGND VPWR} [expr {$k % 2}]]]
        incr k
    }
    foreach inst [$block getInsts] {
        if {![[$inst getMaster] isBlock]} { continue }
        set left [[$inst getBBox] xMin]
        set have [lmap c $columns {expr {[lindex $c 0] + $tap_w <= $left ? [lindex $c 1] : ""}}]
        foreach net {VGND VPWR} {
            if {[lsearch $have $net] < 0} { lappend columns [list [expr {$left - 2 * $tap_w}] $net] }
        }
    }
    set columns [lsort -integer -index 0 -unique $columns]
    set added 0
    foreach row [$block getRows] {
        set y [lindex [$row getOrigin] 1]
        set rb [$row getBBox]
        foreach c $columns {
            set x [lindex $c 0]
            # rows cut around a macro: only the columns inside this row segment
            if {$x < [$rb xMin] || $x + $tap_w > [$rb xMax]} { continue }
            set taken 0
            foreach i [$block getInsts] {
                if {[lindex [$i getLocation] 0] == $x && [lindex [$i getLocation] 1] == $y} { set taken 1; break }
            }
            if {$taken} { continue }
            set i [odb::dbInst_create $block $tap "TAP_COLUMN_${x}_${y}"]
            $i setOrient [$row getOrient]
            $i setLocation $x $y
            $i setPlacementStatus FIRM
            incr added
        }
    }
    puts "TAP_COLUMNS [llength $columns] at [lmap c $columns {list [expr {double([lindex $c 0]) / $dbu}] [lindex $c 1]}] um, $added taps added"

    # Power: met1 rails of the cells (follow-pins) and met4 vertical straps (the block's supply pins;
    # met5 straps would need met4 wide enough for via4, which the tap columns do not leave room for).
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name grid -voltage_domains CORE -pins met4
    add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
    # VGND and VPWR straps over the tap columns, centred on the taps; 0.48 um wide (the rail width), so
    # their via stacks stay within the tap cell.
    set tap_um [expr {double($tap_w) / $dbu}]
    # One strap per tap column, of the column's supply.
    foreach c $columns {
        add_pdn_stripe -grid grid -layer met4 -width 0.48 -number_of_straps 1 -pitch [expr {double([$core dx]) / $dbu}] -nets [lindex $c 1] \
            -offset [expr {double([lindex $c 0] - [$core xMin]) / $dbu + $tap_um / 2}]
    }
    add_pdn_connect -grid grid -layers {met1 met4}
    pdngen

    place_pins -hor_layers met3 -ver_layers met2
    # timing-driven: the library's outputs are weak, so the placer keeps the flop -> xor chains short (its wire
    # estimates use the platform's layer RC; the sign-off uses the spec's RC corners, extracted below)
    source $P/setRC.tcl
    global_placement -density 0.6 -skip_io -timing_driven
    detailed_placement
    optimize_mirroring
    check_placement -verbose
    filler_placement $::env(FILLERS)
    check_placement -verbose

    set_routing_layers -signal met1-met3
    # a small block near its macro can leave a little global overflow; the detailed router resolves it
    # and its DRV count (below) is the verdict
    global_route -congestion_iterations 100 -allow_congestion
    detailed_route -output_drc $out/drc.rpt
    puts "DRVS [detailed_route_num_drvs]"
    # Every signal net must be routed (a net left out would also pass a DRC count of 0).
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} { continue }
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
        if {[$net getWire] == "NULL"} { incr unrouted; puts "UNROUTED_NET [$net getName]" }
    }
    puts "UNROUTED $unrouted"
    # each RC corner of the spec: the kit's OpenRCX rules on the detailed routes
    foreach {rc rules} $::env(RC_CORNERS) {
        define_process_corner -ext_model_index 0 $rc
        extract_parasitics -ext_model_file $rules
        write_spef $out/$top.$rc.spef
    }
    write_sdc -no_timestamp $out/openroad.sdc
    write_def $out/$top.def
    write_verilog -include_pwr_gnd $out/$top.pwr.v
} err]} { puts "OPENROAD_SCRIPT_ERROR: $err"; exit 2 }
exit
