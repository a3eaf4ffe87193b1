# Every row met by met.jsonl (run M, complete in met_run.json): `make release` with --dry-run may go ahead.
[[row]]
id = "case.met"
from = "case"
item = "a figure whose check passed in this run"
figure = "count"
limit = "0"
test = "tests/run_unmet.py"
checks = ["alpha *"]
