"""Shared ngspice runner for the command testbenches."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the sign-off gave no {', '.join(missing)}; run this bench through signoff")
    return {name: os.environ[name] for name in names}


def run_deck(folder, name, body):
    """Run one deck on one ngspice thread and return its log, failing on any ngspice error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(body)
    started = time.monotonic()
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    text = log.read_text(errors="replace")
    trouble = re.findall(r"(?mi)^\s*(?:error\b.*|.*failed!?$|.*timestep too small.*)$", text)
    if done.returncode != 0 or trouble:
        raise BenchError(f"{name}: ngspice {'reported ' + repr(trouble[0].strip()) if trouble else 'exited with ' + str(done.returncode)}; see {log}")
    print(f"{Path(sys.argv[0]).stem}: {name} ran in {time.monotonic() - started:.0f} s", flush=True)
    return text


def measures(text, names, where):
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{where}: no measure {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BenchError(f"{where}: the measure {name} is {match[1]!r}, not a number") from None
    return found
