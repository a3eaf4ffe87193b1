# A row that tries to mark itself met: the list holds no verdict, so this key is an error (line 2's row).
[[row]]
id = "case.verdict"
from = "case"
item = "a figure"
figure = "count"
limit = "0"
test = "tests/run_unmet.py"
checks = ["alpha *"]
met = true
