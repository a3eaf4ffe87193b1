# orslice

```
make         # build every cell and view from source into build/ (installs libz3-dev via apt if missing; crates via cargo)
make test    # run every test: cargo unit tests, rule cases vs Magic/KLayout, PCell sweep DRC + LVS
```
`make bench` prints how long the PCell sweep takes to generate and rule-check, and how long Magic,
KLayout and extraction + netgen take on it. `.ci/run` calls `make test`.

orslice is a Rust generator of SKY130 (sky130A) standard cells and pitch-matched register slices for low
clock load: implicit-pulse flip-flops (CPSFF, CDMFF, CDFF, MT-CPSFF) and XOR-based change detectors,
drawn from device primitives up and signed off with the kit's own tools.

## Layout of the repository (follows the data flow)
| path | what |
|---|---|
| `rules/sky130A.toml` | rule table: drawn GDS values in nm, periodic-table id and `sky130A.tech:<line>` source per rule (schema in `rules/README.md`) |
| `crates/geom` | integer-nanometre rectangles, kit layers, flat layouts, placement with orientation |
| `crates/rules` | table loader (errors name file, line and key) and the rule checker on merged polygons |
| `crates/pcell` | fingered MOSFETs (nfet_01v8, _lvt, pfet_01v8, _hvt, _lvt), taps, guard rings, li1→met2 via stacks; the PCell sweep |
| `crates/views` | GDS writer (gds21) that accepts only checker-passed layouts; GDS reader |
| `crates/orslice` | the CLI: `orslice build TARGET...`, `orslice check FILE.gds`, `orslice --help`; rule test cases |
| `flow/` | Magic DRC/extraction Tcl, KLayout and netgen drivers (`signoff.py`), dependency set-up |
| `tests/` | flow tests (Python, stdlib only) and `tests/cases/` (our own test inputs) |
| `schematics/`, `sim/`, `lib/` | hand-written CDL, ngspice benches, committed LEF/Liberty (with the cells) |

## Trust in the checker
Every shape passes `rules::check` before any file is written (`views::Checked`). The checker and the
table are tested against Magic: for each rule a structure that meets it exactly and one that breaks it by
one 5 nm step (`orslice build cases`, `tests/run_rule_cases.py`); the implant, npc and vt rules that Magic
does not check are compared with the KLayout deck (`sky130A_mr.drc`, feol/beol/offgrid). A planted fault
(li1 spacing loosened to 0.14 um in a copy of the table) passes our checker and fails Magic, both halves asserted.

## Dependencies
gds21 `=3.0.0-pre.2` (GDS), toml + serde (rule table). lef21 and the z3 crate (system libz3 from
`libz3-dev`) come in with the cells' views and the placement model. Tools from the image: Magic 8.3,
netgen 1.5, KLayout 0.30, ngspice 45, OpenROAD; the kit under `$PDK_ROOT/sky130A`.
