[[row]]
id = "case.missing"
from = "case"
item = "a row without its limit"
figure = "count"
test = "tests/run_unmet.py"
checks = ["alpha *"]
