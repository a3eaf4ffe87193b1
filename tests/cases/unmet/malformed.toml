[[row]]
id = "case.bad"
from = "case
item = "a string never closed on line 3"
