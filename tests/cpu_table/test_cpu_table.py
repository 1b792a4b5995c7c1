#!/usr/bin/env python3
"""CPU table tests"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/cpu_table"
failures = 0


def table(case, *extra):
    done = subprocess.run([sys.executable, str(ROOT / "scripts/cpu_table.py"), str(CASES / case), *extra],
                          capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def check(what, condition, shown=""):
    global failures
    print(f"cpu_table test: {what}: {'ok' if condition else 'FAIL'}")
    if not condition:
        failures += 1
        print(shown)


# Known figures land under their own corner
code, out, err = table("good", "--total", "50")
lines = out.splitlines()
header = lines[0].split()
loop = next(line for line in lines if line.startswith("gatherclock loop")).split()
check("a whole run exits 0", code == 0, err)
check("columns are tt then ss", header[1:3] == ["tt", "ss"], out)
check("loop reads 12.5 at tt and 20.3 at ss", loop[2:5] == ["12.5", "20.3", "32.8"], out)

# Deck benches sum their logs' seconds as minutes
buffer = next(line for line in lines if line.startswith("gatherclock buffer")).split()
check("two decks of 60 s and 30 s read 1.5 minutes", buffer[2] == "1.5", out)

# Faults are listed apart, and the total takes them
fault = next((line for line in lines if "fault prop_cell_steering model" in line), "")
check("the fault's run is listed", fault.split()[-1:] == ["3.0"], out)
total = next(line for line in lines if line.startswith("benches in all")).split()
check("the benches add to 37.3", total[-1] == "37.3", out)
rest = next(line for line in lines if line.startswith("outside the benches")).split()
check("50 minutes leave 12.7 outside the benches", rest[3] == "12.7", out)

# A run without a figure fails and is named
code, out, err = table("missing")
check("a run with no cpu_minutes fails", code == 1 and "loop at tt" in err and "none" in out, out + err)

# Garbled figures are no figures
code, out, err = table("garbled")
check("garbled figures fail", code == 1 and "loop at tt" in err and "buffer at tt" in err, out + err)

# No runs at all fails
code, out, err = table("empty")
check("a folder without runs fails", code == 1, out + err)
code, out, err = table("absent")
check("a missing folder fails", code == 1, out + err)

print(f"cpu_table test: {failures} failures")
sys.exit(1 if failures else 0)
