# A list of unmet figures for tests/run_unmet.py: one row of each verdict. Checks come from the synthetic
# results in results.jsonl (run A counts; run B is another run and must be ignored).
[[row]]
id = "case.met"
from = "case"
item = "a figure whose check passed in this run"
figure = "count"
limit = "0"
test = "tests/run_unmet.py"
checks = ["alpha *"]

[[row]]
id = "case.failed"
from = "case"
item = "a figure whose check ran and missed"
figure = "delay (ps)"
limit = "<= 100 ps"
test = "tests/run_unmet.py"
checks = ["beta"]

[[row]]
id = "case.not_run"
from = "case"
item = "a figure whose check passed only in another run"
figure = "count"
limit = "0"
test = "tests/run_unmet.py"
checks = ["gamma"]

[[row]]
id = "case.not_built"
from = "case"
item = "a figure with no check yet"
figure = "area (um2)"
limit = "<= 26.0 um2"
test = ""
checks = []

[[row]]
id = "case.each"
from = "case"
item = "a figure per cell: one cell's check is missing"
figure = "DRC errors"
limit = "0"
test = "tests/run_unmet.py"
each = ["cpsff", "xor2"]
checks = ["drc {cell}"]
