# `each` names a cell that sim/cells.json does not hold.
[[row]]
id = "case.each_unknown"
from = "case"
item = "a row over a cell that does not exist"
figure = "DRC errors"
limit = "0"
test = "tests/run_unmet.py"
each = ["cpsff", "nocell"]
checks = ["drc {cell}"]
