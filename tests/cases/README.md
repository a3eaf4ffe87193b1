# Rule cases

For every rule in `rules/sky130A.toml` (and the manufacturing grid) there is a pair of structures:

- `<rule>_pass` meets the rule exactly: the dimension being tested is the rule's own value from the table.
- `<rule>_fail` misses the rule by one 5 nm grid step. An enclosure rule with a one-direction value also
  gets `<rule>_fail1d`, which keeps the all-sides value and is one step short only on the one-direction
  value.

Cell names are the rule id with every character other than a letter or digit replaced by `_`
(`licon.5a+5c` becomes `licon_5a_5c_pass`).

Apart from the planted fault, every structure is legal. It has the taps that Magic's well-tap,
latch-up and tap-contact checks need, the implants, and the wells, all drawn with margins far above
any rule. So the only thing wrong with a fail case is the one rule it was built to break.

## Generated, not stored

The structures come from Rust code: `rule_cases` in `crates/orslice/src/cases.rs`, which you run with
`orslice build cases --out DIR`. The generator stops with an error if a table rule has no generator,
so a new rule can't go untested. It also stops with an error if our checker does not report exactly
the planted rule on a cell (this goes through `views::Checked::planted`).

`orslice build cases --out DIR` writes these files:

| file | contents |
|---|---|
| `rule_cases.gds` | every case cell on the 5 nm grid (this is the file Magic reads) |
| `rule_cases_all.gds` | top cell `rule_cases_all` with every case placed side by side 3 um apart, for one KLayout run; also `grid_fail` |
| `rule_cases_pass.gds` | the pass cells only |
| `rule_cases.tsv` | one line per case: cell, rule, pass/fail, which GDS it is in, the rule names Magic and the KLayout deck must report, its bbox in `rule_cases_all`, and a note |

`grid_fail` is kept out of `rule_cases.gds` on purpose. It has a coordinate 1 nm off the grid, and a
single off-grid coordinate makes Magic rescale and snap the whole file it reads.

## Running the test

`python3 tests/run_rule_cases.py` runs the whole test. It takes about 10 s.

It builds the cases and runs three checks:

- our checker (`orslice check`);
- Magic full-style DRC, on all cells in one session;
- the KLayout deck, once, on `rule_cases_all`, with each result attributed to a cell by its position.

Checking per cell:

- A pass cell must be clean in all three.
- A fail cell must be flagged by our checker with exactly its rule. In each external tool it must be
  flagged with the names listed for it, and nothing else.
- If a tool doesn't check a rule, that tool must find nothing on the cell.
- If neither deck checks a rule, the script prints it as `UNVERIFIED`. For those rules, our checker is
  the only check.

## Planted fault

`sky130A_li_spacing_loosened.toml` is a copy of the kit table with li.3 (li1 spacing) loosened from
170 nm to 140 nm, below the kit rule. It is our own test input and is committed.

- The test checks that the file differs from `rules/sky130A.toml` only in that one value.
- To regenerate it after the kit table changes, run
  `python3 tests/run_rule_cases.py --regen-loosened`.

With this table, the generator draws `li_3_pass` as an li1 pair 140 nm apart. The test then asserts
both halves of the fault:

- `orslice check --rules sky130A_li_spacing_loosened.toml` passes the pair (exit 0);
- Magic DRC flags it as li.3.

## OpenSTA design-rule check reports

`sta_check_types.txt` holds real `report_check_types` listings (max slew, max capacitance, max fanout; every
checked pin) that `tests/run_block.py` feeds to the parser in `flow/sta_checks.py` before it routes anything:

- `block_tt`: the routed block at tt, as the block stage runs it (slew and capacitance violations; no fanout limit);
- `limits_met` / `limits_missed`: `sta_check_types.v` (a buffer driving two CPSFF D pins) with every limit just met
  and just missed: 1.49 / 1.51 ns into the buffer's A (limit 1.5 ns), 2.9 / 3.1 fF on a Q (limit 3 fF), fanout 2
  against a limit of 2 / 1. OpenSTA's own capacitance count says 0 for the 3.1 fF case (its fuzzy zero is 1 fF);
  the parser must count 1.

The test also plants faults in `block_tt` (a row that does not parse, a missing section, a cut report, an unknown
unit, a VIOLATED row gone, a listing cut at max_count) and each must be an error. Regenerate the file, after the
Liberty or the block changes, with `python3 tests/run_block.py --capture-check-types` (it needs a routed block in
build/block/pnr/).

## The list of unmet figures (`unmet/`)

Inputs of `tests/run_unmet.py`, which tests `tests/unmet.py` itself (the real list is `tests/targets.toml`):

- `targets.toml` with `results.jsonl`: one row of each verdict against synthetic results of run `A` (met; a
  check that missed, with its measured value; a check that passed only in run `B` or in another test; a row with
  no check, "not built"; a row over two cells with one cell's result missing). The results end with a line cut
  short, as a killed writer leaves it: it must count as no result.
- `orphan.jsonl`: a target() result no row names, which must be reported.
- `malformed.toml` (a string never closed on line 3), `verdict.toml` (a row with `met = true`), `missing.toml`
  (a row without its limit), `each_string.toml` (`each = "xor2"`, not a list) and `each_unknown.toml` (a cell not in
  sim/cells.json): each must be refused in one line naming the file and line.
- `met.toml`, `met.jsonl`: a list every result (run `M`) meets. With a run record the test writes, in a scratch
  repository, `make release` must go ahead (dry run, then a real tag there), and refuse when the run began on another
  HEAD, with uncommitted changes, failed a check or did not complete (the real list must be refused).
