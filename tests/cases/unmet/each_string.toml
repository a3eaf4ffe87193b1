# `each` is a list of cells or "library": a bare cell name would be expanded letter by letter.
[[row]]
id = "case.each_string"
from = "case"
item = "a row over one cell written without its list"
figure = "DRC errors"
limit = "0"
test = "tests/run_unmet.py"
each = "xor2"
checks = ["drc {cell}"]
