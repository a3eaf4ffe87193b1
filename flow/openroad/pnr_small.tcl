# Reads the orslice LEF after the kit's tech LEF, then places and routes a small block of orslice cells
# (a 4-bit shift register of CPSFFs with tap cells at the row ends): the LEF must be readable by
# OpenROAD and its pins reachable by the router.
# env: LEF (our macros), NETLIST (structural Verilog), TOP, OUT (work dir).
set P $::env(FLOW_HOME)/platforms/sky130hd
if {[catch {
    read_lef $P/lef/sky130_fd_sc_hd.tlef
    read_lef $::env(LEF)
    foreach m {orslice_cpsff orslice_tap} {
        if {[[ord::get_db] findMaster $m] == "NULL"} { error "LEF master $m not read" }
    }
    read_verilog $::env(NETLIST)
    link_design $::env(TOP)
    initialize_floorplan -die_area {0 0 80 40} -core_area {5 5 75 35} -site unithddbl
    source $P/make_tracks.tcl
    place_pins -hor_layers met3 -ver_layers met2
    set_routing_layers -signal met1-met4
    global_placement -density 0.5 -skip_io
    detailed_placement
    check_placement -verbose
    global_route
    detailed_route -output_drc $::env(OUT)/drc.rpt
    puts "DRVS [detailed_route_num_drvs]"
} err]} { puts "OPENROAD_SCRIPT_ERROR: $err"; exit 2 }
exit
