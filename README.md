# orslice

```
make         # build every cell and view from source (fetches crates via cargo; checks the image's EDA tools and OR-Tools)
make test    # run every test (the stages of tests/run_all.sh), then the unmet figures; a run past 60 minutes fails (see "The 60-minute budget")
make release # tag v<version>: refused while the list holds a row
```
`make` is `make cells` (every layout into build/: PCell sweep, rule cases, the 16 library cells with their tap and
abutment views, tap/fill cells, slice8 and slice8_det; about 4 min) and then `make views` (flow/regen_views.py: the
extraction, Liberty tt/ss, Verilog, library LEF and datasheets of every library cell rewritten in lib/ and
reports/datasheet/ from those layouts; the characterization alone 1440 s wall, 9664 s of ngspice CPU with 7 jobs on 8
cores, `sim/characterize.py --check`, 2026-12-18; 38 min wall with JOBS=8 for all of `make views`, 2026-12-17). `make corners` adds the ff, sf, fs,
-40 C and 125 C corners (build/corners/, below).
`make bench` prints how long the PCell sweep takes to generate and rule-check, and how long Magic,
KLayout and extraction + netgen take on it, and how long characterizing one flip-flop (orslice_cpsff,
full tables, tt: 19 ngspice jobs) takes: 98 s wall, 340 s ngspice CPU with JOBS=3 on cores 2-7 at load ~12
(2026-12-16). `.ci/run` calls `make test`.

orslice is a Rust generator of SKY130 (sky130A) standard cells and pitch-matched register slices for low
clock load: implicit-pulse flip-flops (CPSFF, CDMFF, CDFF, MT-CPSFF) and XOR-based change detectors,
drawn from device primitives up and signed off with the kit's own tools.

## Figures in this README (issue 41)
A figure with a date or a commit in its sentence is a measurement of then (an earlier state, kept for the history).
These figures are compared with the run by the stage that measures them, each time (`tests/checks.py readme_figure`:
the README's figures against the run's, and a copy of the README with one of them changed, which must differ): the
routed block's slacks, worst-path endpoints, pins past a limit, the rows nearest their limits, DRVs, Magic, KLayout,
LVS, the slice's output loads, the spec's design limits and the hold slack with the clock propagated (block stage,
against `reports/block.md` and its own STA); the flip-flops' before -> after table (cells stage, `reports/<cell>.md`);
every transistor count given for a schematic (house stage, the CDLs); the datasheets' kit comparisons quoted here
(views stage, the regenerated datasheets); the hang-guard table (guards stage, `flow/guards.py`); the parity ripple's
valid time (slice stage, `reports/slice8.md`); c-overlap's needs (cells stage: 259.8 / 261.7 ps, the case's cell
329.1 / 536.5 ps); libtruth's compared entries and its ss copy's 8 entries (libtruth stage). Until issue 41 only the
block's slacks were compared, and the figures beside them drifted (the rows nearest the limits, the slice's loads, a
transistor count, a kit comparison of an earlier layout). Other undated figures are not compared by a stage; where
one was found wrong it is corrected or dated.

## The list of unmet figures (issue 15)
`tests/targets.toml` has one row per item of the brief (input, PCell kind, placement-model property, cell, view,
invariant, proof, planted fault, CI check, next-release item) and one per target an open issue sets; each row
names its figure, limit, the test that measures it and that test's checks. Every check of a `make test` run is
appended to `build/test_logs/results.jsonl` under the run's id (`tests/checks.py`); `tests/unmet.py`, the last
stage, counts a row met only when every one of its checks ran in that run and passed (the file holds no verdict:
a key such as `met = true` is refused), writes `reports/unmet.md` and prints the unmet rows just before the
closing `N passed, N failed`. A row with no check yet is "not built". A figure not met yet is checked with
`checks.target()` (printed `UNMET`, not counted as failed) and must be named by a row, or the `unmet` stage
fails; outside that mechanism no skip or expect-fail marker may appear in tests/ or the crates (`#[ignore]`,
`NOT_YET`, `xfail`, ...: the `unmet` stage scans for them), and an ignored Rust test is a failure
(`tests/run_cargo.py` reports every Rust test as `<source>::<test>`). `make release` refuses, printing the unmet
rows, unless the last complete `make test` began on this commit with no uncommitted change (the stages rewrite
reports/ themselves, so the state at the start is what was tested), failed no check and met every row; the
`unmet-list` stage runs it and expects the refusal today, and checks the mechanism on `tests/cases/unmet/` (the
go-ahead, a real tag and each refusal in a scratch repository). The 60-minute row counts from the start of
`make test`, the build included, and is met only on a machine of 2 cores or fewer (the budget's machine). It is also
a gate (issue 31): a run past 3600 s fails `make test` on any machine (the `unmet` stage, after the gate's own cases:
3601 s on 2 cores fails, 3599 s passes and meets the row, 3599 s on 3 cores passes without meeting it).

## Layout of the repository (follows the data flow)
| path | what |
|---|---|
| `rules/sky130A.toml` | rule table: drawn GDS values in nm, periodic-table id and `sky130A.tech:<line>` source per rule (schema in `rules/README.md`) |
| `crates/geom` | integer-nanometre rectangles, kit layers, flat layouts, placement with orientation |
| `crates/rules` | table loader (errors name file, line and key) and the rule checker on merged polygons |
| `crates/pcell` | fingered MOSFETs (nfet_01v8, _lvt, pfet_01v8, _hvt, _lvt), taps, guard rings, li1→met2 via stacks; the PCell sweep |
| `crates/netlist` | hand-written CDL reader (kit X-form devices, integer nm; errors name file and line) |
| `crates/place` | the placement model: device order, orientation, gates, met1 tracks and met2 spines as one CP-SAT model; placement records |
| `crates/cells` | the bit-pitch template and the library cells drawn from a placement; connectivity read back from the shapes; tap/fill cells |
| `crates/slice` | slice8 and slice8_det assembled from cells of the same model (bits, generator, parity column, spines) |
| `crates/views` | GDS writer (gds21) that accepts only checker-passed layouts; GDS reader; LEF (lef21) |
| `crates/orslice` | the CLI: `orslice build TARGET...`, `orslice check FILE.gds`, `orslice --help`; rule test cases |
| `flow/` | Magic DRC/extraction Tcl, KLayout and netgen drivers (`signoff.py`), OpenROAD block script, view regeneration, dependency set-up |
| `tests/` | flow tests (Python, stdlib only; the stages of `tests/run_all.sh`) and `tests/cases/` (our own test inputs) |
| `schematics/`, `models/` | hand-written CDL of every cell and slice; Verilog behavioural models the simulations are compared with |
| `sim/` | ngspice benches, characterization (Liberty), kit comparison, datasheets; `sim/cells.json` describes every library cell |
| `lib/`, `reports/` | committed LEF/Liberty/Verilog views; short reports and one datasheet per cell |

## Trust in the checker
Every shape passes `rules::check` before any file is written (`views::Checked`). The checker and the
table are tested against Magic: for each rule a structure that meets it exactly and one that breaks it by
one 5 nm step (`orslice build cases`, `tests/run_rule_cases.py`); the implant, npc and vt rules that Magic
does not check are compared with the KLayout deck (`sky130A_mr.drc`, feol/beol/offgrid). A planted fault
(li1 spacing loosened to 0.14 um in a copy of the table) passes our checker and fails Magic, both halves asserted.
Spacing to another layer where touching is allowed (poly.4 field poly to diff, poly.5, tap to diff) exempts the
diffusion the poly touches where it leaves a gate (Magic's `corner_ok allfets`); the merged diffusion is cut into
pieces at every height a shape starts, so a column shared with a neighbour 60 nm narrower cut the wider device's
own diffusion 60 nm past its gate and the checker refused it as poly.4 (Magic: clean). A second piece is now
exempt only when one rectangle of diffusion leads to it from the touching edge (`check.rs` `beyond_touch`);
diffusion beside the field poly or beyond a gap is still flagged (unit tests in `check.rs`,
`crates/cells/tests/shared_column.rs`). To inspect a cell the rule check refuses, `ORSLICE_REFUSED_DIR=DIR orslice
build ...` writes it to `DIR/<cell>.REFUSED_NOT_VALID.gds` (not a valid output: it holds exactly the reported violations).

## Cells: template, placement model, independent re-check
Cells are drawn in one bit-pitch template (`crates/cells/src/template.rs`): 5.44 um tall, width in
0.46 um `unithddbl` sites, met1 rails on both edges, tap/li1/implant bands along the edges (one substrate
and one well tap per cell; cells abut themselves and their mirrors), nMOS below and pMOS above the
mid-line, a gate-contact row on each side of it, li1 data pins on the left/right edges, clock nets on
met2 spines across the cell. Every met2 shape keeps 70 nm (half of m2.2) from the top and bottom edges
(`template::met2_outside_keep_in`, checked before a cell is written), so cells stacked in a block never
join spines of different nets; a supply-tied gate or a `VGND@P` spine reaches its rail through a via 200 nm
inside the edge with a met1 tab over the rail, and the placement model keeps track-0 trunks clear of the
tab. The slice joins its bits' spines itself. The devices come from the hand-written CDL (`schematics/`); device order,
orientation (diffusion sharing), gate connection, met1 track use and met2 columns are one constraint
model (`crates/place`), minimising clock-net wire capacitance (met1/met2 area x tech area cap) and
clocked gate poly first, then cell width, as the model prices them. On the drawn shapes that claim does not hold
(issue 34, `crates/cells/tests/objective.rs`): with the devices of the proven-optimal records of orslice_pulsegen
and orslice_cdff_sh kept in place and one clocked pMOS made to share its nMOS's poly (the decision the model's poly
term prices), the drawn clock nets carry less wire (pulsegen 179.1-179.5 vs 184.1 aF, cdff_sh 64.3 vs 70.4 aF, met1
and met2 area x the tech's area cap; measured 2026-12-17, 257c532; `make test` prints today's in the row
brief.place.objective) and less clocked poly (-8100 nm2) at the same width. The model charges a shared
gate 81,000 nm2 of extra poly where the drawing has 8,100 nm2 less (the pMOS gate pad becomes 150 nm wide poly), and
misses the met1 landing and the longer met2 stack of a gate that does not share. Mending the objective changes every
model hash, so every record is searched again and every cell and view changes; that was not done here. The list of
unmet figures holds the row (brief.place.objective) with the measured figures; the measurement itself must pass
(alternatives drawn and rule-checked, one strictly worse, a worse placement passed as solved reported worse).

**Solver: OR-Tools CP-SAT** through its `sat_runner` binary (`/opt/or-tools/bin/sat_runner` on the image;
the model is written as a CpModelProto text file by `crates/place/src/cp.rs`). The z3 crate was tried
first: with the system libz3 it needed ~2 min for the 21-device CPSFF without proving optimality, and
found no feasible answer at all for a 40-device cell within 10 minutes. CP-SAT proves the optimum of its model for 12
of the 16 library records (`optimal true`); for orslice_cpsff, cdff, chgdet and eq4 the record is the best answer
found within the deterministic effort (`optimal false`), not a proven optimum (`grep -H '^optimal'
crates/cells/placements/*.place`; the house stage checks these counts against the records).
CP-SAT runs with one worker and a *deterministic* time limit, so the same source gives the same cell
(and byte-identical GDS/LEF) on any machine. An infeasible model (e.g. a width cap too small) reports
the constraint groups in conflict, from CP-SAT's assumptions.

**Placement records** (`crates/cells/placements/<cell>.place`): the search costs 30 s (eq4, cdff) or 120 s (cdmff,
the MT-CPSFFs, cpsff_svl2: each record's `effort`) of CP-SAT deterministic time per large cell; at 30 s a cell that
was 200-480 s of CPU here (eq4, cdmff, cdff, the MT-CPSFFs: about 1900 s for the library, a third of the 60-minute
CI budget on 2 cores; an earlier state, 2026-12-16, before the 120 s records). A search's answer is kept as a
committed source file, like a floorplan: the model's hash, the effort, whether it was proven optimal and
the non-zero variable values. A build whose model hashes the same hands the record to the solver with
every variable fixed (`fix_variables_to_their_hinted_value`), so CP-SAT itself checks it against every
constraint (about 1 s); when the schematic, the spec or the model code changes, the hash differs and the
build searches and rewrites the record, once the cell drawn from the answer has passed its connectivity and rule
checks (a refused answer never replaces a record: `place::PendingRecord`, `crates/cells/tests/record_write.rs`). `make place` searches every library cell again
(`ORSLICE_RESOLVE=1`). CI (`crates/cells/tests/records.rs`, ORSLICE_RECORD=strict) fails on a missing or
stale record, checks that a search from scratch gives the recorded answer (xor2, xnor2), and that a
zeroed or malformed record is refused naming its file and line. Only a spec equal to the library's uses
the record: a test's variant or a damage run's schematic never overwrites it.

Every solution is re-checked independently of the model: `crates/cells/src/connect.rs` reads the
connectivity back from the drawn shapes (conductors, cuts, gates) and compares it with the CDL by net
name, and the rule checker runs on every shape.

## Dependencies
gds21 and lef21 `=3.0.0-pre.2` (GDS, LEF; lef21's writer emits `MACRO x ;` / `CLASS CORE;`, repaired in
`crates/views/src/lef.rs` so lef21 and OpenROAD read the file back), toml + serde (rule table). Tools from
the image: Magic 8.3, netgen 1.5, KLayout 0.30, ngspice 45, Icarus, OpenROAD/OpenSTA, OR-Tools CP-SAT;
the kit under `$PDK_ROOT/sky130A`.

`make deps` (`flow/deps.sh`) installs the Debian packages the scripts run (`flow/deps.sh --list`: git, make, mawk,
coreutils, ...) with `apt-get install --no-install-recommends`, only those `dpkg-query` reports missing (apt-get
update only then), and checks the image's own tools (EDA tools under /usr/local and /opt, rustup's cargo). The kit is
named by PDK (default and only supported value sky130A: `flow/deps.sh` for make and shell, `flow/kit.py` `kit_dir()`
for sim/, flow/ and tests/, `rules::KIT` for the rule table's sources) under PDK_ROOT; another name, or a PDK_ROOT
without it, stops make, `flow/signoff.py`, the benches and every test stage with one line naming the variable and
its value. `.ci/run` works with HOME an empty folder: the Makefile points rustup's proxies at the image's
toolchains (RUSTUP_HOME=/root/.rustup when HOME has none); CARGO_HOME stays under HOME, so crates come from crates.io.
`tests/run_house.py` (the `house` stage) checks these house rules: `.gitignore` hides *.spef, *.def and *.log (a
fixture with such a name is added with `git add -f`), nothing under tests/cases or tests/fixtures is untracked,
every Debian command the sources run is on the deps list, and deps.sh and `make build` pass with HOME empty.

## Views (issue 4)
Committed: `lib/liberty/orslice__{tt_025C_1v80,ss_100C_1v60}.lib` (every library cell), `lib/verilog/<cell>.v`,
`lib/lef/orslice.lef`, `reports/datasheet/<cell>.md` + `.png`. The cells are `sim/cells.json` "library"
(orslice_cpsff, orslice_xor2, orslice_xnor2, orslice_xor3, orslice_cdmff, orslice_cdff, orslice_mt_cpsff,
orslice_mt_cpsff_hdr, orslice_eq4, orslice_pulsegen, orslice_cpsff_sh, orslice_cdmff_sh, orslice_cdff_sh,
orslice_chgdet, orslice_cpsff_svl2, orslice_buf_2); adding a cell to the views is an entry there (kind `flop`, `comb`, `gen` or `cg`, pins, index
points, the arc CI re-simulates) plus its name in "library" (and a "compare" pair for the kit comparison).
`python3 flow/regen_views.py` regenerates all of them in order; `--cells a,b` only those cells' views (their Liberty
groups go into the committed files beside the other cells', which stay byte for byte: `sim/characterize.py --merge`).
The reduced form of `make`: `make views LIBRARY="cpsff xor2" LAYOUTS= VIEWS=ci` builds only those library cells
(LAYOUTS= leaves out the sweep, rule cases, tap/fill cells and slices) and, writing nothing committed, regenerates
their views into build/views/ci/ and compares them with the committed ones (`regen_views.py --ci`: the ci Liberty
subset at tt, Verilog from the committed tt Liberty, their LEF MACROs, their datasheets); a difference fails.
`tests/run_fresh_make.py` (stage `fresh-make`) runs exactly that in a fresh copy of the working tree with its own
target/ (build/fresh_make/tree/), so a `make` broken on a fresh clone fails CI: 113-182 s wall, 173-195 s CPU (2026-12-16/17) with
JOBS=2 on cores 0-1 at load 5-9 (cargo build 51-96 s, Liberty subset 19 s, datasheets 46-49 s, the planted make 12 s).

| piece | what it does |
|---|---|
| `sim/characterize.py` | NLDM tables from our ngspice runs on the Magic-extracted netlist (C parasitics), jobs in parallel; flip-flops: delay/transition/power over slew x load, setup/hold, min pulse width, pin caps, CLK/D/Q leakage states; combinational cells: one timing group per (input, sense) as the kit writes them, internal power per related input, input caps, leakage per input state; internal power everywhere: supply energy less 1/2 C V^2 per output toggle (the header states every convention) |
| `tests/libtruth.py` | the committed Liberty against our own independent decks and reader, every entry type at tt and ss (issue 29, below) |
| `sim/liberty.py`, `sim/verilog_view.py` | the Liberty writer/reader and the Verilog model with a `specify` block naming the same arcs |
| `sim/compare.py` | the same bench on our cell and the kit's (extracted by Magic from the kit GDS into build/views/kit/) |
| `sim/datasheet.py` | one page per cell from the Liberty files, the build and re-run benches; KLayout draws the PNG |
| `flow/lef_lib.py` | lib/lef/orslice.lef: the site plus the macros of the per-cell LEFs `orslice build` writes |
| `flow/sta_checks.py` | OpenSTA's max slew / max capacitance / max fanout checks read by section, values in ns, fF and counts (the block stage) |
| `flow/block_signoff.py` | a block's timing sign-off at one corner: every limit, setup and hold slack in one verdict (the block stage's gate) |
| `tests/run_views.py` | the `views` stage of `make test` (see its docstring) |
| `tests/run_libequal.py` | the `libequal` stage: every value of both committed Liberty files against the characterizer's decks (issue 39, below) |

Magic writes an extracted netlist's devices and capacitors in a run-dependent order; `canonical_netlist`
sorts them, so the netlist hash in the Liberty header and the simulated numbers repeat exactly. The views
are a function of the layout: a change to the placement model, the drawing or a schematic changes the
extracted netlist, and the `views` and `libequal` stages then fail until the views are regenerated:
`python3 sim/characterize.py` (tt+ss, all cells; `--results F.json` keeps the raw numbers,
`--from-results` rewrites the files from them), `python3 flow/lef_lib.py`, `python3 sim/datasheet.py --cell X`.

Earlier states of the views stage (each sentence names the library it measured; none is this commit's figure, which
is the `views` line of `make test`'s stage times): `tests/run_views.py` (35 checks) took 645 s wall / 845 s CPU with
JOBS=3 on a machine at load ~25 (8 cores): the ci
Liberty subset 143 s, the datasheet re-runs (kit comparison at tt+ss, CPSFF overlap margin) ~460 s. A full tt+ss
characterization of the four cells: CPSFF 1375 s ngspice CPU, the three XOR cells 668 s; the XOR results of two
full runs are identical (CPSFF likewise: two full tt+ss runs gave identical results). With CDMFF and CDFF added
(full tt+ss: 2049 s and 2400 s ngspice CPU), the stage took 2340 s wall / 2219 s CPU at load ~38: the ci subset
739 s, the datasheets (two margin runs and four kit comparisons more) 1317 s. Each cell's table range is where it
captures at both corners (sim/cells.json notes, the datasheet's Limits): CPSFF and CDMFF 61.8 fF / 0.65 ns since
their output stage (3 fF and 5.5 fF before, below), CDFF 23.6 fF / 1.5 ns (the kit's slew index). `characterize.py --results F` keeps the finished jobs in
F.partial when a job fails, and `--reuse F` takes them instead of running them again.
With the two MT-CPSFFs (8 cells) the stage took 591 s wall / 1283 s CPU at load ~10 (75 checks; ci subset 91 s).
With eq4 (9 cells): 547 s wall / 1415 s CPU at load ~10 (81 checks; ci subset 209 s, 671 s ngspice CPU).
MTCMOS cells (a `sleep_n` pin S in sim/cells.json) are characterized awake (S tied to VPWR); their Liberty adds
pin S (capacitance from a sleep and a wake edge) and leakage when !S per CLK/D state (20 ms hold: the virtual
rail settles slowly). Both MT cells have CPSFF's 0.84 um M5 (they had the minimum 0.42 um until 2026-12-16: at ss a
captured 0 then left Q near mid-rail for up to 1.5 ns (footer) / 2.5 ns (header) after the edge, and the header failed
the kit bench at ss with Q at 0.51 V 2.45 ns after the edge). With 0.84 um, over the 6x6 output tables on the extracted
cells no arc crosses 50 % more than once at tt or ss. An earlier state (2026-12-16, the 16.10 / 17.02 um layouts of
the spines-inside-the-edge template, before issue 28's output stage): ss Q fall 473-759 ps footer, 256-540 ps header,
and the header passed the kit bench at ss (CLK->Q rise/fall 462/280 ps against dfxtp_1's 484/511 ps). Today's cells,
with the output stage, are slower than dfxtp_1 at ss: the header's CLK->Q rise / fall at 2 fF is 860 / 983 ps against
dfxtp_1's 484 / 511 ps (`reports/datasheet/orslice_mt_cpsff_hdr.md`, beside the kit). Their MQN (Q->QB pull-down) is 0.84 um, not CPSFF's 0.42: with 0.42 the header woke
from a long sleep at Q 0.93 V / QB 0.69 V, the latch's balance point, and its first edge captured 0 instead of D = 1
(tt); with 0.84 Q/QB reach a rail before the first edge, CLK->Q within 1 %. eq4 (`partners`, `split_inputs`
in sim/cells.json): one deck per (slew, input), the tables over a subset of the other inputs' states (the
partner bit 0 and 1, all others 0; stated in the Liberty header and the datasheet), leakage over all 256 states in
16 decks of 16 (one operating point of 256 instances took more than 900 s); full tt+ss: the 80 table decks
2900 s wall with 2 jobs at load ~35, the leakage 557 s wall / 764 s CPU (2026-12-16); its ci subset is one table deck and one leakage deck. No kit comparison for eq4.

CPSFF sizing: M5 (the CLK-gated device of the clocked pair) is 0.84 um. With 0.42 um the extracted
15.18 um layout did not capture a 0 into 3 fF at a 0.65 ns CLK slew at tt and left Q near mid-rail for up to
2.6 ns at ss; with 0.84 um it captures over the whole table at both corners (the datasheet's Limits section
has the measured numbers), for about 0.5 fF more CLK load.

### Output stage of the flip-flops (issue 28)
Until 2026-12-17 the Q and QB pins of CPSFF, CDMFF, their chain-less (_sh), MT and SVL variants were the latch nodes
themselves. Q falls through the self-limiting reset (M8 / N6 turn themselves off as Q falls), so its 20-80 % fall
took 1.0-1.1 ns at tt and 1.7-1.8 ns at ss already at 0.5-3 fF, the tables stopped at 3 fF (CDMFF 5.5 fF), less than
one logic input (xor2 A 8.75 fF, a flip-flop D 9.5 fF), and in the routed block eight of them drove 24-32 fF and lost
a captured 0. The pins are now driven by a static output stage on the latch node QL (`schematics/cpsff.cdl` says why
and how it was sized): MOY (a skewed inverter, n 0.42 / p 1.6 um: its high trip point answers QL's slow fall early),
MOQ (the Q driver, n 0.65 / p 1.0, the kit dfxtp_1's output inverter) and MOB (QB = not Q, n 0.42 / p 0.84), on the
cell's own (virtual) rails; 6 transistors, none clocked, so the clocked counts stay 4 / 7 / 13. The stage is the last
floorplan block, next to the Q/QB pins (`CellSpec::library`, `out_stage`). Benches that start a flop in a stored state
set QL/QBL with their `.ic` (`sim/bench.py latch_ic`). The output tables now reach the kit's 61.8 fF (cdff_sh, whose
Q is static already: 9.0 fF, from 3; with cdff's 23.6 fF `make corners` found no capture at ff, fs and tt_125C with the
0.28 ns PULSE slew); characterization fails loudly if any table point does not capture or settle. Two circuits changed with it
on their new layouts: CDMFF's X keeper is always on (above) and its N7 is 0.84 um (`schematics/cdmff.cdl`: with 0.42 um
the extracted cell did not capture a 0 with a 0.65 ns CLK slew at tt).

Measured (extracted with C, 2 fF on Q, 40 random cycles against the Verilog model, `tests/run_cells.py`; before ->
after, CLK->Q rise / fall in ps, C(CLK) in fF, energy per cycle in fJ, all at tt; width in um):
| cell | width | CLK->Q rise / fall | C(CLK) | E / cycle |
|---|---|---|---|---|
| orslice_cpsff | 14.26 -> 16.56 | 254 / 184 -> 427 / 442 | 5.10 -> 5.19 | 154.8 -> 177.3 |
| orslice_cdmff | 17.94 -> 19.32 | 339 / 188 -> 479 / 390 | 6.10 -> 7.82 | 149.4 -> 156.6 |
| orslice_mt_cpsff | 16.10 -> 19.32 | 254 / 219 -> 455 / 476 | 5.43 -> 5.07 | 162.4 -> 164.7 |
| orslice_mt_cpsff_hdr | 17.02 -> 20.24 | 313 / 148 -> 571 / 610 | 4.80 -> 5.28 | 154.8 -> 167.6 |
| orslice_cpsff_svl2 | 17.94 -> 20.24 | 259 / 193 -> 496 / 517 | 5.30 -> 5.42 | 142.2 -> 164.1 |
| orslice_cpsff_sh (8 on pulsegen, per slice) | 9.66 -> 13.34 | 329 / 289 -> 509 / 580 | 21.41 -> 27.48 | 877.4 -> 961.2 |
| orslice_cdmff_sh (8 on pulsegen, per slice) | 11.96 -> 15.18 | 293 / 187 -> 495 / 418 | 44.47 -> 43.81 | 855.6 -> 932.1 |
The outputs are 140-460 ps later at 2 fF and the cells wider; CDMFF's CLK pin carries 1.7 fF more (0.45 fF of it N7,
the rest the longer CLK wire of the 19.32 um layout, which CP-SAT proved optimal for its model: `optimal true` in its
record). In exchange Q drives the loads a block gives it: the latch node carries a fixed 2.5 fF of MOY gate whatever the
pin drives. What the tables do not hold: QB is driven from Q (MOB), so a load on Q delays QB by Q's own delay
increase; the tables of one output carry the other at the first load index (0.5 fF), as the Liberty header says, so
STA times QB early when Q is loaded.

### The Liberty against an independent simulation (issue 29)
`tests/libtruth.py` checks a Liberty file against ngspice on the cells' Magic-extracted netlists (the files and hashes
its header names) with its own decks and its own Liberty reader (`tests/libread.py`); nothing comes from
`sim/characterize.py` or `sim/liberty.py`. What an entry means is read from the Liberty (thresholds, slew derate, arcs,
timing_sense, timing_type, `when`, function, ff / latch groups, index points) and from the header's statement of the
method. Every entry type is compared at the middle and the far corner point of every table at tt (1-D: the middle
and the last) and at the middle at ss (where the limits check compares the far corner of every output transition);
setup / hold and min pulse width, whose bisections cost most, at one point a corner (the far corner at tt, the middle
at ss): delay, transition, internal power (output arcs; a flip-flop's Q + QB entries of one capture, each at its own
load, against that event's energy; CLK and D pin power), pin capacitance, setup / hold (guided bisection: passes at the
Liberty's value + 7.5 ps and fails at - 7.5 ps, else a full search), min pulse width, leakage per `when` state (DC
operating point, the stored state forced then released) and the limits (every arc still makes a full swing (within 10 %
of VDD of its rail) at max_transition into max_capacitance). Tolerances, written once in `libtruth.py`: delay 5 % / 2 ps, transition
7 % / 3 ps, power 10 % / 1 fJ, capacitance 5 % / 0.1 fF, setup / hold 8 ps, min pulse width 5 % / 8 ps, leakage
10 % / 0.02 nW. `tests/run_libtruth.py` (stage `libtruth` of `make test`) runs it on both committed files, on
planted copies of the tt file and on the case's Liberty (below).

What it found in the Liberty committed before, and the causes mended in `sim/characterize.py`:
- Transitions 8-16 % high, pulsegen PULSE fall 1.6x: the combinational and constraint decks ran with a 50 ps maximum
  step (the output tables with 10 ps). Every deck now has one `TMAX`, 10 ps (within 1 % of 2 ps).
- Internal power of three conventions: combinational cells, pulsegen and chgdet took C V^2 off an output rise and
  nothing off a fall; flip-flops 1/2 C V^2 per edge. Now every cell: supply energy of the event minus 1/2 C V^2 per
  toggle of every output net (the kit's convention; a fall_power can be negative), stated in the header.
- Q and QB power: each output's entry was half of its own instance's energy, so Q[i][j] + QB[i][0] was not the energy
  of any event (cpsff at 61.8 fF: 5x / 0.76x). Now the loaded output's entry is E(it at load j) - E(both at the first
  load)/2 and the first-load entries are E(both at the first load)/2: any pair sums to the event.
- The arc decks started from the DC operating point, unlike the constraint and leakage decks: cdmff_sh's D = 1
  no-change instance still captured on edge 1 (157 fJ), so its CLK rise_power read 41 fJ for about 0 (the issue's
  cdmff rows, CLK rise_power 0.53x and Q / QB power 1.3-1.9x, are the same mechanism on the older cdmff). Every
  flip-flop deck now starts from the state its first edge captures (`captured_ic`).
- The D pin's rise power and capacitance were taken on its first rise after the start: cpsff 6.1 fJ from the captured
  state, 4.1 fJ from the DC point, 3.6 fJ on every later rise. D now rises once more after edge 2 and is measured there.
- The sleep / standby enable's capacitance came from the leakage deck, whose maximum step is the hold / 200 (100 us):
  cpsff_svl2 ACT fall 6 % high. It has a deck of its own now.
- The clock gate's enable inputs were characterized at one level of the other input only (D at QB = 1, QB at D = 0),
  but an edge of D enables at one level of QB and disables at the other: QB setup rise was -10 ps, and with D = 1 it
  is +240 ps. Setup / hold are now the larger over every level that lets the input move the enable (`enable_ties`).
- The relaxed reference of setup / hold is stated (data 3 ns from the edge; a hold's captured value set 3.5 ns + its
  ramp before): CLK->Q still moves with how long D has been set (cpsff tt 457 / 468 / 470 ps at 1.2 / 3.9 / 10 ns).

- The arc decks' CLK phase and the constraint decks' timeline are stated in the header now (CLK->Q and the D
  pin's energy move with how long ago D last changed: a slow node), and the checker follows the statement.
- A min pulse width could be written as the bracket's low end (the pulse of the ramps alone) when the cell captured
  there with CLK->Q far past the 10 % criterion (cdff_sh at ss: 0.47 ns written, 0.68 ns measured); the low end now
  passes only by the same criterion as every bisection point.
- Pin capacitance is the net charge of the phase that follows the edge (stated); a pin that pulses inside its phase
  (the reference-pulse wrapper of cdff_sh) is the cycle's swing, as before.

Stage `libtruth` (`tests/run_libtruth.py`, JOBS ngspice processes): 1092 of 1092 entries within tolerance at tt (delay 212, transition 288, internal power 216, pin capacitance 84, setup / hold 44, min pulse width 18, leakage 110, limits 120) and 772 of 772 at ss (delay 106, transition 182, power 108, capacitance 84, setup / hold 44, min pulse width 18, leakage 110, limits 120); the stage took 319 s wall, 929 s CPU with JOBS=4 on 4 cores, 2026-12-17 (in CI on 2 cores, with setup / hold and min pulse width at one point a corner: 465 s wall, 866 s CPU). Every check
by kind and corner is a row of the list (issue16.delay ... issue16.limits). Planted copies of the tt file, each of
which must fail on the planted entry (row issue16.planted, 12 of 12 caught): one entry x2 for each kind (xor2
cell_rise, buf_2 fall_transition, xor2 rise_power, cpsff hold rise, cpsff CLK min pulse width, xor2 A
rise_capacitance, xor2's largest leakage state), buf_2 cell_rise and cell_fall swapped, buf_2's positive_unate
written negative_unate, cpsff's setup_rising and hold_rising swapped, xor2's largest and smallest leakage `when`s
swapped, and the table whose states differ most (xor3 B->X negative_unate cell_fall, 40 %) holding its best state
where the worst belongs. The case c-libtruth (row issue29.case): `tests/fixtures/c-libtruth/` holds the groups of
orslice_pulsegen, orslice_xor2 and orslice_buf_2 from lib/liberty/ at commit 36ff117 (their netlists are unchanged
since), and each of the case's six rows of those cells fails with the case's independent value (pulsegen PULSE fall
0.0631 vs 0.0393 ns tt and 0.0658 vs 0.0545 ns ss, CLKDB rise 0.0918 vs 0.0822, xor2 B fall 0.0942 vs 0.0830, buf_2
rise 0.0867 vs 0.0755 tt, fall 0.0864 vs 0.0785 ss).

What does not hold, plainly:
- The case's rows of orslice_cdmff (CLK rise_power 0.53x, Q / QB power) and of orslice_cpsff (ss setup fall 14 ps)
  are of netlists that have changed since (issue 28's output stage); the check refuses a Liberty whose header names
  a netlist whose sha256 is not the file's, so those rows are not re-run. Their causes (the DC start of the arc
  decks; the 50 ps step and the unstated constraint timeline) are mended above and hold for the current cells.
- orslice_eq4's tables are the worst over a subset of the other inputs' states (the header says so); the check takes
  the worst over the same subset, not over all 128 states.
- The check compares two points of each table (the middle and the far corner), not every point.
- `reports/corners.md` (`make corners`) predates these changes: it was made with the 50 ps step and the old power
  convention, and was not re-run (about 4x the CPU of before).

### Every value of the committed Liberty against a regeneration (issue 39)
Stage `libequal` (`tests/run_libequal.py`, beside the foreground stages after the cells stage) holds every value of
every table of every cell of both committed Liberty files to the characterizer's own decks
(`sim/characterize.py --check --verify`, `verify_library`): every output-table, internal-power, pin-capacitance,
leakage and sleep deck runs again and its values must equal the committed text byte for byte (the header with its
netlist hashes, and the file's structure, too); every setup, hold and min pulse width is verified at its committed
value instead of bisected again: each probe of the entry must pass 2.5 ps above it, and one must fail the
bisection's final width (0.73 ps; a min pulse width's at most 0.37 ps) + 2.5 ps below it (`VERIFY_UP`). Why 2.5 ps:
the verifying transients hold the other probes of a deck at other points than the bisection did, and a probe's
pass / fail point moves with them (the time steps are shared); over all 900 committed constraint entries it lay
within 1.0 ps above and 1.5 ps + the final width below the bisected value (measured 2026-12-18 at seven offsets from
0.1 to 4 ps; at 0.1 ps, 45 of the 900 entries failed). A committed constraint is so held to about 5 ps: a
constraint moved by 5 ps or more fails; one moved by less may pass. That costs 4 transients a constraint job, not
the bisection's 15. The stage (`JOBS=8 python3 tests/run_libequal.py`, 2026-12-18, 8 cores): 8780 table values a
corner (450 of them constraints), 0 differences at tt and at ss; 750 s wall, 88 min CPU (the regeneration 681 s wall,
5103 s ngspice CPU in 552 jobs, against 1440 s / 9664 s for a full bisecting regeneration).
Until issue 39 the views stage regenerated a tt sample (five cells, one slew row) and libtruth compares two points a
table: an ss cell_rise row of orslice_cdmff x1.3 and a tt setup row 150 ps optimistic passed every stage. Now each
change of the case c-libequal alone (`tests/fixtures/c-libequal/libequal.patch`, applied one file at a time to a copy)
fails on exactly its entries: the ss row's 6 values (committed 0.9203 ns where the decks give 0.7079 ...) and the
tt setup row's 3 (committed -0.1068 ns, the probe fails at -0.1043 ns). Planted, per corner: one value of every kind of every cell (cell_rise,
cell_fall, the transitions, rise / fall power, setup, hold and min pulse width rise / fall, a leakage state, the cell
leakage, the pin capacitances, max_capacitance and max_transition: 266 values a corner) moved by one unit of its last
written digit (a constraint by the 5 ps above) must each be reported and nothing else: 266 of 266 at tt and at ss, nothing else (19 constraint jobs simulated
again a corner).
What does not hold: the 2.5 ps window was set after a 0.1 ps window failed 45 of the 900 committed entries, so it is
a tolerance fitted to the method, not a limit of the cell: its cause, the probes of one deck sharing a transient's
time steps, would go with one probe per deck (bisection and verification both), which re-bisects every constraint
and changes the committed files; not done. The constraints are held to about 5 ps, not to the 0.1 ps they are
written with (the full
bisection, `sim/characterize.py --check` without --verify, does that: 1440 s wall, 9664 s ngspice CPU with 7 jobs on
8 cores, 0 differences on 2026-12-18); the stage adds its CPU to a `make test` that already does not fit 60 minutes on
2 cores of this machine (below).

### Every committed view against something (issue 30)
The committed Liberty is held to a regeneration by the libequal stage (above) at tt and ss; the ss file is also
read against a simulation by the libtruth stage (every cell, above), and a copy of it with orslice_xor2's delay
rows from 0.28 ns halved must fail there (8 delay entries outside). Every `lib/verilog/<cell>.v` (16 of 16) must
equal the model `sim/verilog_view.py` writes from the committed tt Liberty (delays, paths, functions), and the
Icarus shift register of every flip-flop model checks each bit's QB against !Q as well as Q and each edge's CLK->Q
within 2 ps of its own specify value (Icarus runs at 1 ps; the gate's cases are 1.9 and 2.1 ps off); a copy of
orslice_cdmff.v with its CLK->Q rise doubled and one of orslice_cdff.v with `buf (QB, IQ)` for `not (QB, IQ)`
must each fail (`tests/run_views.py planted_verilog`). The case c-views names a CLK->Q of 0.3412 ns for
orslice_cdmff: that is the model from before issue 28's output stage; the planted copy doubles today's 0.4808 ns.
The Verilog views are tt only (their header says so): no ss model is committed, so none is compared.

### Clock-pulse margins on the extracted cell (issue 33)
Each flip-flop's datasheet states the narrowest CLK/CLKDB overlap (or, for the explicit-pulse CDFF, the narrowest
pulse) that still captures at tt and ss, against what the cell's own chain (generator) makes. Both are measured on
the same Magic-extracted netlist (with C): the need by `sim/margin.py --cut` (`sim/pulse_margin.py --cut`), an ideal
CLKDB (PULSE/PULSEB) source on the extracted cell with that net cut from the chain's last stage
(`sim/bench.py cut_nets` takes out the transistors whose source or drain is on the net; the net keeps its wire,
coupling and gate capacitance), the supply on the same netlist left whole. Setup, stated in each datasheet: kit
models at the corner, 2 fF on Q and on QB, CLK / D / the ideal source ramping 0.0886 ns 0-100 % (the cell's 0.0531 ns
pin-capacitance slew), captured = Q above 0.9 VDD 4.8 ns after the edge that captures D = 1 (from Q = 0) and below
0.1 VDD 4.8 ns after the next, which captures D = 0 (D falls after Q is read), bisection to 1 ps. Until issue 33 the
need came from the schematic (`schematics/cpsff_xclk.cdl`, no parasitics), with 50 ps ramps and a 0.8 / 0.2 VDD
criterion at 3.9 ns, and the supply from the extracted cell: orslice_cpsff's ss margin read 182.6 ps needed against
659.8 ps made (ratio 3.61); on the extracted cell it is 261.7 ps against 669.7 ps (ratio 2.56). The MT-CPSFFs (S
tied awake) and the SVL flop (ACT tied active), which had no margin (their cores are not `cpsff_xclk.cdl`), now have
one: ss needs 302.7 / 364.3 / 294.9 ps against 631.7 / 791.7 / 582.7 ps made. The cells stage checks it on orslice_cpsff at ss:
- the second way of the same measurement, the chain left on CLKDB and the ideal source overriding it
  (`sim/margin.py --override`), within 4 ps of the cut (259.8 vs 261.7 ps);
- the case c-overlap on the cell it was measured on: orslice_cpsff as `make` built it at commit 36ff117 (before
  issue 28's output stage; the case's figures, 334-338 ps needed and 579 ps made at ss, are of that cell), rebuilt
  in CI from the clone's history with that commit's generator and extracted as today: 329.1 ps needed, 536.5 ps
  made (ratio 1.63); it must land within 5 % of 334-338 ps. A clone without that commit fails the check.
What does not hold: the margins are measured at one load (2 fF) and one ramp; a slower CLK edge or a heavier Q
narrows them (not swept).

### Views of the slice cells, the change detector and the SVL flop (issues 5, 6, 10)
Six more kinds of cell go through the same path (sim/cells.json "library"; `flow/regen_views.py` regenerates every
view of every library cell in order: build + extraction, Liberty + Verilog, LEF, datasheets):
- **Chain-less flip-flops** (orslice_cpsff_sh, _cdmff_sh, _cdff_sh) have no clock chain; their CLKDB (or PULSE and
  PULSEB) come from the slice's shared orslice_pulsegen. `sim/shwrap.py` writes a bench wrapper, one netlist file
  holding the extracted netlists (so the Liberty header's sha256 covers them), that the benches treat as an ordinary
  flip-flop. cpsff_sh and cdmff_sh ('gen'): the extracted pulsegen drives the bit, the other 7 bits of the slice are
  current mirrors of the bit's own current on the generator outputs; the generator's supply and CLK are ideal copies,
  so the tables and the CLK pin are the bit's own. cdff_sh has no CLK pin, so its Liberty clock pin is PULSE ('ref'): a
  reference pulse source makes one pulse per rising edge of the pin's ramp, of the 50 % width the extracted pulsegen
  makes at that corner with 8 extracted bits on it (`shwrap.py --measure-pulse`, cached under the netlists' hash;
  a lossless LTRA delay line: ngspice's T line crashed in the bisection decks). The pins the wrapper drives inside
  (CLKDB, PULSEB) get their capacitance from ammeters in the wrapper. Their kit comparison runs on 'gen' wrappers
  with share 1/8: the bit plus 1/8 of the generator's supply and CLK charge.
- **orslice_pulsegen** (kind `gen`): CLK->CLKDB (negative_unate) and PULSE/PULSEB as `combinational_rise`,
  `non_unate` arcs (leading edge, trailing edge). Its loads stop at 33 fF (8 bits); at 77 fF the pulses no longer
  reach 80 %. No kit cell to compare it with; the datasheet states the per-bit comparison chosen instead.
- **orslice_chgdet** (kind `cg`): a latch group (enable `!(D^QB)` while CLK is low), GCLK = `CLK&IQ`, the
  CLK->GCLK tables measured enabled, setup/hold of D and of QB against the rising CLK by the same bisection as the
  flops but judged on the pulse (a wanted pulse full and on time, an unwanted one below 0.1 VDD), leakage per
  CLK/D/QB state. Its datasheet states the protocol; its kit comparison is xor2_1 into dlclkp_1 (composed in
  `sim/compare.py` from the kit GDS extractions).
- **orslice_cpsff_svl2**: pin ACT has the role `standby_n`: standby leakage per CLK/D/Q state (the state is kept and
  checked after standby and after wake), pin ACT in the Liberty, retention in the Verilog model.
- Measured (earlier states, 2026-12-16, when the views stage still regenerated a Liberty subset): `tests/run_views.py`
  with the 14 cells, 125 passed, 0 failed: 555 s wall, 968 s CPU (JOBS=2 on cores 2-7 at
  load ~12; ci Liberty subset 285 s, 529 s ngspice CPU). A full regeneration (`flow/regen_views.py`, JOBS=5):
  characterization 3027 s wall / 7376 s CPU, datasheets 332 s wall / 470 s CPU. With 15 cells (2026-12-16, JOBS=3,
  load ~7): 135 passed, 0 failed, 256 s wall. orslice_cdmff_sh joined the library
  on 2026-12-16 with the X keeper of `schematics/cdmff.cdl` (below): before it, at ss every output-table deck failed
  (after capturing a 0, Q stayed at 33-40 mV while CLK was high: X, not kept, shared its charge with the set stack's
  nodes when the window opened and P2 conducted weakly; its sim/cells.json notes).
- **CDMFF's X keeper** (2026-12-16; cdmff and cdmff_sh): the published CDMFF leaves X floating while CLK is high. A weak
  conditional keeper (PKL W 0.42 / L 1.0, gate VGND, in series with PKQ W 0.42 / L 0.15, gate Q: on only while Q = 0,
  when X must stay high) holds it; gated by Q, not a clock net, so the clocked counts stay 7 / 5. Measured (extracted):
  ff leakage with CLK = 1, Q = 0 48 -> 53 uW unsettled before (a crowbar: X drifted down, P2 fought MKN), 0.18 nW now;
  cdmff_sh's ss tables settle. Cost on cdmff (a new 17.94 um layout, placement effort 120 s): tt CLK->Q rise 253 -> 341
  ps at 0.5 fF (about 40 ps the keeper's k1 charge, the rest the layout), for C(CLK) 9.41 -> 5.87 fF and leakage
  1.67 -> 0.89 nW. The constraint and leakage decks of cdmff start from the captured state (`starts_captured`, every flip-flop; why: its
  sim/cells.json notes). The CDL header says why and how it departs from the paper; the schematic sweep of keeper forms
  is in its comments. Since 2026-12-17 (issue 28) the keeper is PKL alone, always on (as CPSFF's M1): on the layout
  with the output stage below (X 3.6 fF against the set stack's a1 + a2 2.9 fF) the Q-gated pair let X fall to 0.9 V by
  charge sharing when the window opened with Q = 1 and D = 0; P2 then fought the reset, the latch node stopped at 0.8 V
  as the window closed and a 0 was not captured at ss and fs (extracted, 40 random cycles). With PKL always on the same
  netlist passed at tt, ss, ff, sf and fs. It draws no static current: X is pulled down only through the set stack,
  open outside the window (N4, gate CLKDB) and while CLK is low (N3).

## Buffer: `orslice_buf_2`
X = A in two static CMOS inverters (`schematics/buf_2.cdl`, 6 T), sized as sky130_fd_sc_hd__buf_2 (stage 1 0.42 /
0.64 um: A's pin capacitance; stage 2 two fingers of 0.65 / 1.0 um sharing the X drain: tens of fF), pfet_01v8 where
the kit has hvt. It is the library's only cell that adds delay without logic: the implicit-pulse flops' hold time
exceeds their CLK->Q, so a path with nothing between its launch and a flop's D violates hold (the block below).
A on li1 at the left edge, X at the right; the placement weighs A and Ab like clock nets (stage 1 next to A):
4.14 um wide (kit 2.76). Measured extracted (datasheet, kit bench at 2 fF): C(A) 2.69 / 2.66 fF tt / ss (kit 1.92 /
1.88; 3.34 fF with stage 1 mid-cell, before A and Ab were weighed), A->X rise / fall 94 / 117 ps tt (kit 84 / 121),
141 / 165 ps ss (kit 131 / 178), 23.5 fJ per A edge tt (kit 17.4). Liberty loads to 107.8 fF (5 of the kit's
points): A->X at 53 ps slew, 107.8 fF: 396 / 315 ps tt, 530 / 458 ps ss (the committed Liberty: 396.3 / 314.7 and
530.0 / 457.7 ps). `tests/run_cells.py buf_2` (reports/buf_2.md):
Magic/KLayout 0 on the cell, tapped and 3x3, LVS unique, both edges vs models/buf_2.v at tt and ss. Damage (FAMILIES
swap A/X, a one-input cell): every damage caught, the swap by LVS; with `DAMAGE_SIM=all` the swapped copy cannot be
simulated (the bench loads X with a capacitor only, so stage 1's gates float: ngspice 'check node out_x'), which that
mode reports as a FAIL of the check.

## Block (issue 8): a placed, routed and signed-off block
`tests/run_block.py` (stage `block` of `make test`) places and routes `tests/cases/block.v` - a registered
4-bit datapath (input register, key scramble in xor2/xnor2, output register, parity register via xor3 +
xnor2, change-parity register, eq4 + CDFF, CDMFF, both MT-CPSFFs and the SVL CPSFF, a change detector gating
a register's clock, a shared pulse generator clocking the chain-less CPSFF/CDMFF/CDFF) and the 8-bit slice as
a macro (`orslice_slice8`, LEF CLASS BLOCK) - every library cell at least once - with plain OpenROAD commands
in `flow/openroad/block.tcl`: the kit's tech LEF (site `unithddbl`), our cell LEFs, the slice fixed in the
core's upper-right corner on an even row (`place_inst`; `tapcell` cuts the rows around it with no halo, so
the rails of the row segments beside it meet its own rails at its left edge), our tap and fill cells
(`orslice build phys`: `orslice_tap` CORE WELLTAP, `orslice_fill_{1,2,4,8}` CORE SPACER, same edge bands as
every cell), tap columns in every row with one 0.48 um met4 strap over each (VGND and VPWR alternating; the
strap via stacks land on tap cells; a row segment beside the macro that holds no column of one supply gets
one a site from the macro's edge, since pdngen would otherwise add a strap of its own whose via stacks land
on cells: that shorted VPWR to a signal, which LVS caught and DRC did not), timing-driven global placement, detailed placement,
fill, global and detailed routing on met1-met3. The clock is routed as a signal (no clock tree is built; the
library's one buffer, orslice_buf_2, is used for hold, below). OpenSTA then reads our Liberty (tt, ss), each with
the SPEF of the RC corner the timing spec pairs it with (cells without Liberty, such as the slice macro, are
black boxes and listed in the report); Magic merges our cell GDS under the routed DEF
(`flow/magic_def.tcl`; FIXED_BBOX from the LEF size, else `def read` places cells by their bounding box,
which our rails and wells overhang); Magic DRC (full) and the KLayout deck run on the merged GDS, and netgen
compares the extracted block with `block.v` expanded with `schematics/*.cdl` (includes inlined, every
subckt named as the layout names it). Results are in `reports/block.md`. A cell joins the block by an entry
in `CELLS` of `tests/run_block.py` and its instances in `block.v`.

The block's timing spec (issue 32) is one file, `tests/cases/block_timing.toml`: the clock (port, period), the
input and output delays, input transition and output load, the design's limits (max_transition 1.5 ns,
max_capacitance 0.2 pF, max_fanout 10, beside each pin's Liberty limits), and each Liberty corner with its RC
corner and derates: tt with the kit's nominal interconnect (`rules.openrcx.sky130A.nom.calibre`), ss with its
worst (`...max.calibre`), cell and net delays derated 5 % late / 5 % early at both. `flow/timing_spec.py` reads
it (a bad file or value is one line naming the file and line) and writes the one SDC every tool reads: OpenROAD
places and routes under it (`read_sdc` in `flow/openroad/block.tcl`) and extracts each RC corner with OpenRCX on
the detailed routes (`TOP.nom.spef`, `TOP.max.spef`; until issue 32 one SPEF estimated from the global routes with
the sky130hd platform's layer RC served both corners, and the clock period, delays and loads were literals of
`flow/block_signoff.py`); OpenSTA times each corner with its Liberty, its derates and its RC corner's SPEF. The
stage then reads back what the tools applied, from the tools themselves: OpenSTA's and OpenROAD's own
`write_sdc` (clock, every port's delay, transition and load, derates, design limits, and no other command),
the library OpenSTA linked, and the wire capacitance it annotated on the clock net, which must be the one in the
SPEF of the spec's RC corner and not another's (nom 37.9 fF, max 40.8 fF on clk). The planted copies of
c-timingspec must each fail that comparison on what they planted alone: OpenSTA run with the period 4.9 ns, one
input's delay 0.4 ns, the ss cell-late derate missing, ss with the nom SPEF, tt with the max SPEF, and no
max_capacitance limit. What the spec does not hold: the clock is timed ideal (no tree is built). With
`set_propagated_clock` (the clock timed through its own routed net) the worst hold slack is -0.059 ns at h3r/D at ss
and +0.101 ns at h3r/D at tt: the block does not meet hold at ss with its own clock net's delay (`tests/run_block.py`
measures it each run under the spec's derates and RC corners; -0.027 ns was an earlier figure of 2026-12-17 without
the derates). Placement's timing-driven wire estimates still use the platform's layer RC.

Hold (2026-12-16): before buffers the block met setup (ss +0.104 ns) but violated hold at ss by -0.669 ns (tt +0.092):
every violator was an input port straight into a flop's D (input delay 0.5 ns against a hold time of 0.68-0.70 ns
for CPSFF at ss and 1.18 ns for the chain-less CPSFF h0r, whose clock comes through the shared pulse generator):
h0r -0.670, ra0-ra3 -0.18 to -0.20, rg -0.142; h3r / h2r held by +0.004 / +0.028. `block.v` now carries 18
orslice_buf_2, hand-inserted as a designer would (so LVS against block.v + the CDLs still applies) on the branch into
each of those D pins only (the port's other loads stay unbuffered): 2 for ra0-ra3 and rg, 6 for h0r, 1 for h2r and
h3r. A buffered D is a sharper edge, and the flops' hold time grows as the D transition falls (ra0's required hold at
ss 0.704 -> 0.762 ns), so the chains are longer than violation / buffer delay. The figures of that state (tt setup /
hold +1.759 / +0.271 ns, ss +0.444 / +0.107) were measured on a block that was NOT within its limits: 27 flop outputs
over max_capacitance (Q 24-32 fF against 3 fF) and 19-22 pins over max_transition, which the stage printed as unmet
figures while it passed; at those loads eight of the registers did not capture a 0 (issue 28).

Limits (issue 28, 2026-12-17). The limits are gates now, and the block is within them:
- the CPSFF and CDMFF families drive their pins through an output stage (above: Q max_capacitance 61.8 fF; output
  transitions at ss under 0.82 ns for cpsff, cdmff, cpsff_sh and cdmff_sh, 0.823 / 0.821 ns for mt_cpsff /
  cpsff_svl2 and 1.12 ns for mt_cpsff_hdr's QB, in the committed ss Liberty), so none of their outputs needs a buffer;
- five `slew buffers` (orslice_buf_2, end of `block.v`) sit on the branches of xor3/xnor2 outputs into flop D pins: a
  flip-flop's D takes the slews its setup and hold are characterized at (0.65 ns at most; cdff_sh's 0.28 ns; a D pin's
  max_transition in the Liberty is the larger of those and its output tables' slews, cdff's 1.5 ns), and rx, rv, rp, rs, rc and
  rm's D pins saw 0.70-1.24 ns at ss without them (2026-12-17); one output buffer takes h3r's Q (orslice_cdff_sh,
  9.0 fF at most) to its port, whose route took 17 fF (2026-12-17).
Routed (98 um die), under the timing spec (5 % derates, OpenRCX nom at tt / max at ss): tt setup / hold +1.631 /
+0.277 ns, ss +1.422 / +0.189 ns (worst setup at h3, worst hold at h3r/D; `tests/run_block.py`, 2026-12-17; before
issue 32, no derates and one global-route estimate: +1.605 / +0.292 and +1.394 / +0.209), 0 pins past a
max_transition or max_capacitance limit at tt and at ss (the rows nearest their limits in `reports/block.md` at ss:
h3r/Q 2.9 of 9.0 fF, h3r/D 0.0870 of 0.2823 ns), 0 DRVs, Magic 0, KLayout 0, LVS unique (`tests/run_block.py`
compares these counts and rows, the slacks and their endpoints, and the slice's loads below with its own run; the
derates and RC corners with the spec file; issue 41).
`flow/sta_checks.py` reads OpenSTA's design-rule checks section by section (every checked pin, `-max_count`, not
`-violators`: OpenSTA 3.1 leaves out of that list and of its own count a capacitance overload under 1 fF, its
fuzzy zero of 1e-15 F). `flow/block_signoff.py` signs a block off at one corner (tt or ss: the committed Liberty, or
another file with `--liberty`; the routed block's SPEF, or pin loads alone; the constraints of the timing spec,
`--spec`, default `tests/cases/block_timing.toml`, with `--set KEY=VALUE` variants): its
verdict lists every pin past a max_slew, max_capacitance or max_fanout limit, the Liberty's or the constraints', a
negative worst setup or hold slack, and a report that does not read (CLI: one line each, exit 1; bad input exit 2 with
`ERROR: file:line: ...`). The block stage makes each corner's verdict a gate, and each kind's count (`tt: 0 max_slew
violations` ...) too. Before routing it runs the sign-off on:
- `tests/fixtures/c-flopload` (one orslice_cpsff Q on three xor2 A pins, 26 fF) with the Liberty the issue timed it
  with (`tests/fixtures/c-flopload/orslice__*.lib`: Q max_capacitance 3 fF): it must fail at tt and at ss, each run on
  its own, naming u0/Q. With the committed Liberty u0/Q is within its limit (26.3 of 61.8 fF) and the verdict passes;
  the same flop on as many xor2 A pins as pass the limit (8, 70 fF) must fail it at each corner;
- `tests/cases/sta_check_types.v` one printed digit inside and past each limit (max_slew, max_capacitance, max_fanout)
  read from each corner's Liberty, a limit of the constraints one digit under the planted value, and the sign-off over
  both corners with one corner past and the other met (it fails naming that corner only).
After routing, the setup and hold gates on the routed block itself, one corner at a time (issue 31, case c-gates): a
clock period that leaves the worst ss setup slack at -0.001 ns while tt stays positive must fail the sign-off over tt
and ss naming ss setup only, and the period that leaves it at +0.001 ns must pass; an input delay that leaves the worst
tt hold slack at -0.001 ns, ss timed at the spec's, must fail naming tt hold only (and the mirror: ss at -0.001 ns, tt
at the spec's), +0.001 ns must pass. The period is found by secant steps on the ss slack (at most 8 STA runs: a path
launched on the other edge moves at half the rate), the input delay from the hold slack with an input path the worst
(input delay -50 ns); each case must land within 0.1 ps of its planted slack (slacks are read to 1 fs).
What the gates cannot see: a cell without Liberty has no limits on its pins. orslice_slice8 has none (`every cell of
the block has Liberty (all arcs timed)` is a figure of the list; the sign-off leaves it unlinked by name, any other cell
without Liberty stops it). Its outputs are its bits' latch nodes, with no output stage, and its own simulation
(`sim/run_slice.py`) loads each with 2 fF; in the block they drive 2.8-13.5 fF of route and port load (the figure
`outputs of cells without Liberty load no more than the 2 fF their simulation covers`, unmet): whether the slice's bits
capture at those loads is not checked. The Liberty sets no max_fanout, so OpenSTA checks none unless the constraints set
one.

LEF pins (all cells): a signal pin's port holds every li1/met1/met2 shape of its net, not only the
labelled edge strip (the met1 wire joining an edge pin to its gates lay over the pin as an obstruction,
leaving the router no access point), and mcon/via1 are obstructions (a router via landing on a pin's
metal must not half-overlap the cell's own cut).

## Checks that bite (issue 9)
- `tests/run_damage.py` (stage `damage`): on COPIES of the freshly built cells in `build/damage/<cell>/`,
  for every cell family (one line in `FAMILIES`; a cell of the default set without a line is a failure):
  a li1 box li.3 - 50 nm from a li1 shape (Magic DRC and the KLayout deck must both report li.3 at the
  gap); the only licon of a gate removed (LVS); two input nets swapped (all their labels exchanged) and an
  internal net's wire cut in two (both rule-clean per our checker: LVS and/or the extracted simulation vs
  the Verilog model); a LEF pin moved off its shape (the LEF-versus-GDS pin check, which must first pass on
  the undamaged LEF); a Liberty delay halved for cells with a `check_arc` in `sim/cells.json` (the one-arc
  re-simulation of `tests/run_views.py`, which must first pass on the committed Liberty). That check's 10 % is of
  the simulated value (the reference), and every cell's arc is also tried just past it and just inside it on each
  side (c-gates): Liberty copies at 1.11x and 0.89x the simulation must fail, 1.09x and 0.91x must pass (until
  issue 31 the 10 % was of the Liberty value, and a copy 1.11x the simulation passed). Simulation runs
  where LVS did not already catch the damage (`DAMAGE_SIM=all`: always). Catch table: `reports/damage.md`.
  The cut damage found a hole: Magic's ext2spice joined same-named labels on unconnected metal, so a cut
  labelled wire extracted as connected and passed LVS; `flow/magic_extract.tcl` now runs `extract unique`.
- Gates tried at the limits this README states (issue 40): a gate's just-past and just-inside cases are built from the
  limit stated here, read from this text (`tests/checks.py readme_states`), not from the constant the code applies,
  so that moving the constant fails them: libtruth's tolerances (the sentence "Tolerances, written once in
  `libtruth.py`" above: an entry 1.01x the stated limit off must fail and 0.99x pass, for every kind, where the
  relative and where the absolute part is the limit; until issue 40 the cases were computed from `libtruth.TOL`
  itself, and a delay tolerance of 12 % passed them; the stage now runs the case c-tolerance, `libtruth.TOL` delay
  set to 12 % in the process, and its delay cases must fail, and no other kind's), the hang guards' margin and the ngspice count limits (below),
  the Icarus CLK->Q gate's 2 ps, c-overlap's 4 ps and 5 %, libtruth's full swing (10 % of VDD) and libequal's 5 ps. netgen LVS compares W and L within
  1 % (the kit's `sky130A_setup.tcl`: `tolerance {w 0.01} {l 0.01}`): the damage stage runs copies of
  `schematics/cpsff.cdl` with MOQN's W (0.65 um) and XM1's L (0.5 um) at 1 + 1.1 %, 1 - 1.1 % (each must fail with
  property errors) and 1 + 0.9 %, 1 - 0.9 % (each must match) against the cell's extraction, and the case's own
  W 0.658 um (fails) and 0.654 um (matches) (c-tolerance; until
  issue 40 no damage case touched a W or an L, so a setup without the property comparison passed them all). Not so
  built yet (their cases follow the code's value, or there are none): the timing spec's read-back tolerances
  (`flow/timing_spec.py` SDC_EPS, CAP_EPS), the c-gates cases' 0.1 ps match, the characterizer's 10 % CLK->Q criterion, `sim/margin.py`'s capture criterion, the benches' logic thresholds and
  the datasheet picture's 100 kB.
- `flow/pins.py`: connectivity of a cell GDS (KLayout LayoutToNetlist: diffusion, poly, li1, met1-3 through
  licon/mcon/via/via2, nets named by their labels) and the LEF-versus-GDS pin check: every LEF pin rectangle
  lies wholly on same-layer metal whose net carries the pin's label and no other pin's.
- `tests/run_kit_xor.py` (stage `kit-xor`): XOR of diff, poly, li1 and met1 of every orslice cell against all
  437 sky130_fd_sc_hd cells at the origin, and in each of our two rows (R0 and mirrored) against kit cells of
  the same width (kit LEF SIZE); none may be equal. Planted: a cell against its copy, and a double-height cell
  holding kit xor2_1 mirrored in its upper row, must be reported equal. About 5 s CPU.
- Simulation models: the kit's `.lib combined/sky130.lib.spice <corner>` section also loads bipolar, diode,
  resistor, capacitor and legacy RF/SONOS models, about 8.5 s of CPU per ngspice start against well under
  1 s for a typical deck here. `sim/bench.py` now includes only the FET part of the same section (its
  `.param` lines and the `continuous/` parameter and FET model files, written to `build/models/`);
  `tests/run_models.py` (stage `models`) checks byte-identical waveforms with both at tt/ss/ff, and that the
  wrong corner differs. `ORSLICE_FULL_MODELS=1` loads the whole section.
- `tests/run_all.sh` prints wall and CPU seconds per stage (on a shared machine wall time alone misleads).
- The 60-minute budget on 2 cores is NOT met on this machine (an 8-vCPU Xeon VM at 2.0 GHz): a fresh clone's
  `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` of cba94a4 (this commit's stages, 2026-12-17) took 4304 s to the
  end of its views stage (cargo to xor-circuit 9.4 min, cells 12.9, damage 4.3, kit-xor 0.7, block 9.0, slice 10.5,
  slice-det 12.8, views 12.2, with fresh-make and libtruth beside them), about 73 min in all: the 60-minute gate
  (issue 31) fails such a run, and the row brief.ci.time stays unmet. On all 8 cores the same run ends well inside
  the budget (the closing figures of `make test`); the earlier measurements below were made on faster machines
  (2957 s for c1fce8a, 2026-12-17). The budget's cost is in the simulations every claim rests on (the cells' tt and
  ss runs, the slices', the datasheets' benches, the independent Liberty check); beyond the one sample named below,
  cutting them to fit was not done. What was done for it, none of it a check dropped: two stages run beside the others (`run_stage_bg`:
  fresh-make from the start, on its own copy of the tree; libtruth after the cells stage, on the cells' extracted
  netlists), so one stage's serial phases (a build, an extraction, a report) leave no core idle; the KLayout deck
  runs once over a set of views instead of once per view (`flow/drc_set.py`: 48 cell views in 28 s, not 48 runs of
  8-25 s); OpenROAD routes the block with two threads (the same DEF); one cargo build from scratch, not two (the
  fresh-make stage's make runs with HOME empty). From cba94a4 to issue 39 the views stage regenerated a ci sample of
  the Liberty (five cells, one row a table), which let changed values elsewhere pass (issue 39); the libequal stage
  (above) now reads every value at both corners, beside the foreground stages, and the views stage no longer
  regenerates any Liberty (its checks of the views read the committed files). That adds its CPU to the run: the
  2-core budget is further from met on this machine, not nearer.
  Per-stage CPU of a stage run beside another is its own; a foreground stage's CPU can include a beside stage that
  ended during it.
- Budget (60 min on 2 cores), an earlier state: `HOME=<empty folder> CI=true taskset -c 0,1 bash .ci/run` on a fresh clone of cf5103a
  (2026-12-17, with the stages of issue 15: house, guards, fresh-make, flops-circuit, slice-det, unmet-list, unmet):
  1633 passed, 0 failed and 73 of 163 rows of the list unmet, in 26.7 min wall (43 min CPU), the cargo build
  included, with four other cores busy. Stages (wall / CPU s): cells 337 / 660, views 251 / 442, slice-det 239 / 450,
  block 186 / 193, slice 147 / 259, fresh-make 105 / 178, pcell-sweep 56 / 106, guards 53 / 44, damage 51 / 98, house
  40 / 67, the rest under 30 s each. (48131bf, before issue 15: 1429 passed in 20.3 min.)
- A fresh clone's `make` (`HOME=<empty folder> JOBS=8 taskset -c 4-7 make`, 3954155, the same code): 20.9 min wall, 78 min
  CPU (characterization 1063 s wall / 4191 s CPU, datasheets 92 / 360 s); afterwards `git status` is clean: every
  committed view rewritten byte for byte.
- One thread per ngspice: the image's ngspice is built with OpenMP and starts 2 device-load threads whatever
  OMP_NUM_THREADS says (only `set num_threads` in an init file sets it). With JOBS ngspice processes side by side
  on 2 cores, each spun in the other's barriers: a 100 ns chgdet+cpsff deck, two copies on cores 5,6, took 200 s
  CPU against 8 s with one thread each. `bench.run_ngspice` writes `.spiceinit` (`set num_threads=1`) into every
  work dir. The waveforms differ from the 2-thread ones in the 4th-5th digit (load summation order); verdicts
  and reported figures of the chgdet sweep chunk compared were the same, and the Liberty ci subset (tt) of the
  seven library cells cpsff, xor2, xnor2, xor3, cdmff, cdff, eq4 regenerated byte-identical to the 2-thread one.
  Measured per stage (JOBS=2, cores 2-7 of a shared machine at load ~10-15, same tree, old vs new bench.py):
  cells 2990 -> 683 s CPU (1759 -> 473 s wall, 149 passed), views 2418 -> 619 s CPU (2060 -> 428 s wall; the new
  one also with the kit-result cache below),
  cpsff-circuit 379 -> 25 s CPU, xor-circuit 50 -> 33 s CPU, slice 1504 -> 996 s CPU (1408 -> 756 s wall; most of
  the rest is the slicebit placement search).
- `sim/compare.py` simulates a kit cell once per build tree (`build/sim/kit_results/`, keyed by deck, netlist and
  the analysing code): the datasheets compare eight flip-flops with the same dfxtp_1.

## Limits are counts, not seconds (issue 15)
No verdict depends on wall-clock seconds. What a run may do is bounded by counts; a wall-clock guard only kills a
hung process, and that run then fails.
- ngspice: `bench.run_ngspice` writes the count limits into every deck it runs (`sim/bench.py` NGSPICE_OPTIONS and
  TRAN_POINTS; the `.sp` files on disk carry them): `.options itl1=100 itl2=50 itl4=100 gminsteps=1 srcsteps=1`
  after the title and `stop after 5000000` first in the `.control` section. Measured on ngspice 45: a Newton
  limit is exact (an operating point that needs 172 iterations is solved with itl1=172 and not with 171, which
  hands it to the gmin/source/transient-op fallbacks, each a bounded number of steps), but NIiter raises any limit
  below 100 to 100 (a 76-iteration solve passes with itl1=50; itl4=10, 100 and 1000 give byte-identical waveforms
  of a 17k-point deck), so both are written as the 100 iterations per solve ngspice enforces and leave every result as it was
  (`sim/characterize.py --subset ci --check`: 0 differences); a step below delmin = 1e-11 x tmax ends a run with "timestep too small" (every deck gives tmax);
  `itl5`, SPICE2's total-iteration limit, is accepted and ignored (itl5=20 let 20,260 iterations through). The
  time-point bound is a `stop after N` breakpoint, counted per transient in accepted time points (also in a
  `.control` loop): past it ngspice says "tran simulation interrupted" and `run_ngspice` raises CountLimitError,
  which `characterize.run_deck` never reads as a result. Longest need: 581,142 points (cdff_sh's leakage deck at ff,
  200 us hold, `make corners`); in `make test` 52,995 (eq4's comb deck); the limit is 8.6x the longest.
- Hang guards: `flow/guards.py` holds the one table, kind -> (guard s, measured need s): ngspice 7200 / 299,
  magic 600 / 8.9, klayout 600 / 10.4, netgen 300 / 0.2, openroad 2400 / 217, icarus 300 / 0.1, orslice 3600 / 30.7,
  cargo 3600 / 93, script 14400 / 90, command 600 / 2.1, make 7200 / 182, library 86400 / 4191 (make test, JOBS=2 at
  load ~8-10, 2026-12-16; the library's need from `flow/regen_views.py`, 2026-12-17; every guard at least 5x its need). Every child process of sim/, flow/ and tests/ starts through `guards.run` or
  `guards.start` (its own session, the whole group killed); a guard that fires raises HangGuardError, one line
  naming the tool and the guard (`bench.HangError`, `signoff.SignoffHang`; a stage it reaches prints `FAIL hang
  guard: ...` and exits 1). `ORSLICE_GUARD_LOG=FILE` appends kind, seconds and tool of every finished run to FILE.
- `tests/run_guards.py` (stage `guards`, about 1 min): the options ngspice lists are the ones written; a transient
  of the limit stated above (5000000) - 100 points passes and one of it + 100 fails with ngspice's own message at
  exactly that many points (also through `characterize.run_deck` with RES lines printed); a fake ngspice, Magic and
  script that hang under a 1 s guard fail with the guard's line (their child killed too) and the same guard passes
  a process that ends; each guard against its need; a source scan finds no `timeout=`, wait/communicate timeout
  or subprocess call in sim/, flow/, tests/ outside `flow/guards.py`, and reports a planted line of each form.

## Register slice (issue 7): `orslice build slice8`
`crates/slice` assembles the 8-bit slice from cells of the same placement model and drawing code
(`cells::build`), then draws only the short wires between their edge pins: 9 rows of 5.44 um (bits 0-7,
odd rows mirrored so neighbours share rails, and a top row for the shared CLKDB generator). Per bit one
cell, `orslice_slicebit` (schematics/slicebit.cdl: the change detector gating a chain-less CPSFF core, placed
as one model with the flop core and the detector's floorplan blocks), with D and Q on li1 at the left edge
and QB at the right; its CLK and CLKDB spines line up in every row, so they are the slice's met2 clk and
clkb spines (no via on a rail; `spine_clear_of_rails`).
Sleep: every bit has its own MTCMOS footer (3 x 1.9 um nfet_01v8, L 0.15, gate S) under its flop core and its
change detector (schematics/slicebit.cdl says why both, and why not mt_cpsff's L 0.25 x 2); the bits' S spines
are one met2 line, the slice's S pin on met2 at the top edge (S = 1 active; the state is lost asleep,
models/slice8.v). `tests/run_slice.py` checks S with `flow/rail_clear.py` (and a planted via onto the VGND
rail) and runs `sim/run_slice.py sleep` on the extracted slice (leakage asleep/awake, the first edges after wake). The parity column is seven copies of the library
`orslice_xor2` as a depth-3 tree (schematics/slice8.cdl; the extracted ripple of seven valid 1633 ps after the edge at tt, 2468 ps at ss:
`reports/slice8.md`), with met2 columns in a spacer and a channel; one met2 strap per supply joins every row's rail.
`orslice build slice8` writes `build/slice8/orslice_slice8.gds` (with the slice abutted to itself and to its
mirror in x and in y) and its LEF. `tests/run_slice.py` signs it off and writes `reports/slice8.md`.
The slice spec (5.44 um bit pitch, 0.48 um met1 rails shared by mirrored neighbours, data pins on li1 at the
slice edges, clk/clkb/sleep on met2 spines crossing every bit, nwell and implant edges on each bit's mid-line,
one substrate and one well tap per bit) is measured on the GDS read back by `flow/slice_spec.py GDS CELL`
(KLayout; one PASS/FAIL line per item with the figures; `--plant FAULT` first edits a copy with one of its
planted faults); both slice stages gate every item and every planted fault. As drawn, the data pins fail
"at the edge": their li1 strips stand 155 nm (left) and 145 nm (PAR, right) inside the slice's sides.
The slice is stage `slice` of `make test` (tt and ss pass; PAR settles 32 ps before its sample at ss, see
`reports/slice8.md`). Its cells replay placement records (`crates/slice/placements`, checked strictly by
`crates/slice/tests/records.rs`); a changed slicebit schematic is searched again (about 10 min of solver CPU).

## Double-edge slice (issue 10): `orslice build slice8_det`
The same slice with every bit capturing at both CLK edges (`schematics/slice8_det.cdl`, `models/slice8_det.v`).
The bits, the parity tree and the sleep footers are slice8's cells unchanged; only the clock differs: the shared
generator `schematics/slicegen_det.cdl` (28 T, 6 gates on the CLK pin) makes one pulse P after every CLK edge,
PB = AOI22(CLK.c3, c1.c4) on a 4-stage chain (each product term's inputs are 3 stages apart, so neither can
glitch), and both clock pins of every bit are on P: the change detector samples D != Q when P rises and holds it
while P is high, for rising and falling edges alike, and the flop's window (GCLK and P) closes for all bits when
the shared P falls. The layout is the slice8 assembly with `slice::Edges::Double` (`specs_det`,
`assemble_edges`): both met2 spines carry P from the generator's left pin, CLK comes down its own met2 column into
the generator's right pin. `tests/run_slice_det.py` (not in `make test`, see below) signs it off as slice8 and
writes `reports/slice8_det.md`: schematic func at tt/ss with two planted faults (no falling-edge product term:
caught by the pulse check; an ungated detector: caught by the per-bit, per-edge gating check while Q still
matches), Magic/KLayout on the slice and its abutments, LVS + a planted open, the extracted func at tt/ss on
slice8's bench (CLK toggling at every data edge, 4 ns apart), rail_clear on S, energy beside slice8 built from the
same tree at the same data rate (slice8_det clocked at 8 ns, slice8 at 4 ns).
Generator sizing: the schematic carries no junction or wire C, and the first generator's minimum-size chain was
2.5-3x slower extracted, so the pulse that gave the schematic a window fell 1.35 ns after the edge extracted at ss,
after slice8's bench moves D (1.2 ns): the flops recaptured. The generator is now sized stage by stage against its
extracted loads (wider stage 1 pull-up, c3/c4 pull-downs that end the pulses, AOI pull-up 2 x 1.2 um per input,
driver 3 + 4 fingers; each device's comment says why) and its placement weighs the chain nets c1..c4 like clock
nets (18.86 um wide, slice 34.04 x 48.96 um). Extracted, P falls <= 0.67 ns after the edge at tt and <= 0.97 ns at
ss (windows >= 252 / 383 ps), and Q is right at every edge at tt and ss; schematic windows >= 153 / 221 ps.
Known limit (why it is not in `make test`): extracted at ss PAR is still wrong at 16 of 40 edges (Q at none). The
bench samples PAR 2.5 ns after the edge, and slice8 itself has PAR valid 2468 ps after it at ss (reports/slice8.md);
here every bit is clocked by P, which rises 0.28-0.32 ns after the CLK edge at ss, and Q, QB and the parity ripple
all come that much later: PAR valid 2935 ps after the edge. This is not the pulse's width: with the generator's
driver replaced by an ideal source in the extracted netlist (`sim/ideal_p.py`: P high 600 ps, 50 ps ramps) the ss
bench passed with P rising at the edge itself (PAR valid 2475 ps) and failed on PAR with P rising 50 ps after it
(2535 ps, 1 edge) or 100 ps (2 edges); no generator makes P that soon after CLK. Nor is the parity tree alone the
cure: the extracted netlist with every device of the seven xor2 twice as wide (a what-if, wires unchanged) gave PAR
valid 2675 ps, still wrong at 8 edges, and Q later (its QB carries the wider xor inputs). Passing slice8's bench at
ss needs bits whose Q and QB resolve sooner after GCLK (slicebit, unchanged here): a change beyond the generator.
The extracted slice passes at ss with a data edge every 5 ns and D held 1.6 ns. Energy at the same data rate (tt,
per 8 ns, VPWR + CLK source): all held 971 fJ vs slice8's 688 fJ, all changing 6017 vs 5727 fJ: the bits' clock
gates all sit on P, which the generator charges twice per CLK cycle, so halving the CLK rate saves nothing here (the
larger generator costs 106 fJ more held than the first one).
Stage time (an earlier state, 2026-12-16) 248 s wall, 467 s CPU (JOBS=2, pinned to 2 cores with taskset; 301 / 552 s in a
run under more load); `reports/slice8_det.md` gives each run's.

## SVL footer (issue 10): `orslice_cpsff_svl2`
The CPSFF core on a virtual ground VGNDV (as MT-CPSFF) with a Type-2 lower SVL (seed 001, CIRCUITS.md s5): an n-SW
(two nfet fingers, gate ACT, 1 = active; the same footer as mt_cpsff's) in parallel with m = 4 series pfet p-SW
devices with their gates on VGND (`schematics/cpsff_svl2.cdl`, hand-written, 33 T, 4 clocked; M5 0.84 um as in
cpsff since 2026-12-16: with 0.42 um it did not capture a 0 at ff with a 0.65 ns CLK slew). In standby the
chain holds VGNDV near 0.5 V, so the latch keeps logic-valid levels and the state survives (`models/cpsff_svl2.v`:
retained; a CLK edge in standby gives X). `flow/svl_cdl.py M OUT` writes the variant with M p-SW devices
(`--check`: M = 4 reproduces the hand-written chain); only m = 4 is drawn. Drawing: a diffusion on the other row's
supply (the chain's VGND end is a pMOS) is placed as its own net `VGND@P` with a met2 spine, which the drawing joins
to the VGND rail with a via. `sim/standby.py` (run by `tests/run_cells.py` on the extracted netlists, tt and ss):
standby against active leakage and against the extracted mt_cpsff asleep, Q = 0 and Q = 1 held through 2 ms of
standby and right after wake without a capture; planted faults (p-SW chain's top device removed, ACT tied active)
must fail it. Results: `reports/cpsff_svl2.md`. Schematic-level m sweep (tt, standby max / active min, VGNDV):
m = 2 0.205 / 0.453 nA, 0.45 V; m = 3 0.199 / 0.456, 0.465 V; m = 4 0.196 / 0.459, 0.48 V; m = 6 0.193 / 0.465,
0.50 V: m moves VGNDV by tens of mV and the standby current by a few percent.

## Corners (issue 10): `make corners`
`tests/run_corners.py` takes every cell of sim/cells.json "library" (the list the views use, so a cell that gains
views is in it) to the corners ff, sf, fs and the tt models at -40 C and 125 C (`sim/bench.py` CORNERS; CORNER_LIST
narrows them): the extracted-simulation functional check `tests/run_cells.py` runs at tt/ss (run_func / run_comb /
run_chgdet random, the chain-less flip-flops in the 8-bit extracted slice) at each corner, then one Liberty file per
corner from `sim/characterize.py` + `sim/liberty.py` (the same decks and writer as tt/ss, with the corner's models,
VPWR and .temp), one corner after the other, JOBS ngspice processes at a time; `reports/corners.md` is rewritten
after each corner. Names follow the kit (`bench.corner_name`): `ff` is its ff_n40C_1v95; the kit's hd Liberty has no
sf/fs and nothing above 100 C, so those are written in its pattern: orslice__sf_025C_1v80, orslice__fs_025C_1v80
(nominal V and T, only the n/p skew differs from tt), orslice__tt_n40C_1v80, orslice__tt_125C_1v80. At these corners
a leakage deck holds 200 us (CPSFF at sf still drifted 10 % inside the 20 us default; at 2 ms cdff_sh's deck
at ff had not finished after 3600 s).
The corner Liberty files are build-only (`build/corners/liberty/`, not committed): one corner of the 16-cell library
is about an hour of two ngspice jobs, so keeping five committed files equal to the layout would cost hours of
simulation on every template change, and even a ci-subset check per corner would add ~5x the tt subset to `make
test`. `make corners` is not part of `make test`. Measured on 2026-12-17, with the flip-flops' output stage (issue 28;
reports/corners.md, `JOBS=6 taskset -c 2-7 make corners`, 7297 s wall): 168 passed, 3 failed: orslice_cdff_sh's Q into
23.6 fF with the 0.28 ns PULSE slew did not capture a 0 at ff, fs and tt_125C (every other cell and load passed at
every corner). Its tables now stop at 9.0 fF, and `CORNER_CELLS=orslice_cdff_sh REPORT=0 JOBS=7 make corners` passed
(11 passed, 0 failed, 1190 s wall: functional and Liberty at all five corners); reports/corners.md is the full run's,
with the 23.6 fF tables. Before it, on 2026-12-16: all 16 cells at all five
corners, 80 functional checks, five Liberty files of 16 cells each and their OpenSTA checks, 171 passed, 0 failed; from scratch about
15,500 s of CPU: about 2 h 10 min with two jobs on two free cores, about 50 min with JOBS=5 on six. `CORNERS_LIBERTY=0`
runs the functional checks only (about 5 min), `CORNERS_REUSE=results.json` takes the finished jobs of an earlier run.
The first complete runs (2026-12-16) found six failures, each fixed in the circuit or the bench's set-up, none by a
threshold (listed here; reports/corners.md is the later run's): CDMFF's floating X (a 48 uW crowbar with CLK held high at ff: X keeper), SVL2's M5
(no capture at ff with a 0.65 ns CLK slew: 0.84 um), CPSFF and CPSFF_SH decks starting at the latch's DC balance
point (the first edge did not capture a 1 at fs / sf / tt_n40C: every flip-flop deck now starts from the captured state, `sim/characterize.py starts_captured`), CDFF_SH at a PULSE slew its generator
cannot make (0.65 ns at fs: its PULSE slews stop at 0.282 ns) and SVL2's standby current still settling after 2 ms at
sf (held 20 ms). With CORNER_CELLS lacking orslice_cpsff the corner's STA check times shift4 of the first plain
flip-flop written (none, e.g. CORNER_CELLS=orslice_buf_2: no OpenSTA check, said in the log); a run with every
combinational cell also times the views stage's register path through all of them (tests/cases/views_paths.v).
orslice_buf_2 (2026-12-16, `CORNER_CELLS=orslice_buf_2 REPORT=0`, 16 passed, 0 failed, 10 s CPU): functional PASS at all
five corners; A->X at a 53 ps input slew into 4.3 fF, rise / fall: ff 85 / 96 ps, sf 103 / 138, fs 115 / 126, tt_n40C
106 / 134, tt_125C 109 / 125 (tt 108 / 131, ss 157 / 182; an earlier state: the decks' 50 ps step of then; the
committed Liberty of today at that point: tt 107.4 / 130.1, ss 158.9 / 181.7 ps); C(A) 2.65-2.73 fF at every corner.
