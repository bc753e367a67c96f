# Test cases

`synthetic.py` builds the ramps and conversion records with known answers
that the tests use. `ramp_sinh.txt` is generated: `make_cases.py` writes it
from `synthetic.py` (a sinh ramp of 256 counts, x_m = 2.5, as a time and
value table starting at 10 us).
