# The timing spec of tests/cases/block.v (issue 32): every number the block is placed, routed and signed off against,
# and nowhere else. flow/timing_spec.py reads it (an error names this file and line) and writes the SDC from it;
# flow/openroad/block.tcl places with that SDC and extracts each RC corner below with the kit's OpenRCX rules;
# flow/block_signoff.py times each Liberty corner with the SDC, the corner's derates and the SPEF of its RC corner.
# tests/run_block.py reads back what OpenROAD and OpenSTA applied (their own write_sdc, the library OpenSTA linked,
# the wire capacitance it annotated on the clock net) and compares it with this file.
# Units: ns, pF.

[clock]
port = "clk"               # the clock's name is its port's
period = 5.0
# Timed ideal (no latency): the clock is routed as a signal net, with no tree (the library has no clock buffer).

[io]                       # against the clock's rising edge
input_delay = 0.5          # every input but the clock
output_delay = 0.5         # every output
input_transition = 0.1     # every input, the clock included
output_load = 0.002        # every output

[limits]                   # on the whole design, beside every pin's own Liberty limits
max_transition = 1.5
max_capacitance = 0.2
max_fanout = 10            # the data nets drive 5 pins at most

# Each Liberty corner with its RC corner and its derates (on-chip variation the corner's Liberty does not hold:
# cell and net delays 5 % late on late paths and 5 % early on early ones).
[corner.tt]
liberty = "orslice__tt_025C_1v80.lib"      # lib/liberty/
rc = "nom"
derate = { cell_late = 1.05, cell_early = 0.95, net_late = 1.05, net_early = 0.95 }

[corner.ss]
liberty = "orslice__ss_100C_1v60.lib"
rc = "max"                 # the slow Liberty with the kit's worst-case interconnect
derate = { cell_late = 1.05, cell_early = 0.95, net_late = 1.05, net_early = 0.95 }

# The RC corners: the kit's OpenRCX rule files (under $PDK_ROOT/$PDK).
[rc.nom]
rules = "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre"

[rc.max]
rules = "libs.tech/openlane/rules.openrcx.sky130A.max.calibre"
