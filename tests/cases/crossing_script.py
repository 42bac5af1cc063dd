"""Planted command bench for the crossing runs"""

import os
import sys
from pathlib import Path

# fail on request, as a bench whose simulation failed
if len(sys.argv) > 1 and sys.argv[1] == "fail":
    print("crossing_script: simulation failed", file=sys.stderr)
    sys.exit(1)
if len(sys.argv) > 1 and sys.argv[1] == "silent":
    sys.exit(0)

# report what the crossing handed over
header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
temperature = float(os.environ["SIGNOFF_TEMP"])
print(f"temperature_c = {temperature:g}")
print(f"high_resistance = {int('parameters_res_high' in header)}")
print(f"cell_count = {cells.count('.subckt')}")
print(f"temperature_line = {int(('.temp %g' % temperature) in header)}")
