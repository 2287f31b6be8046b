#!/usr/bin/env python3
"""Stage search directed bench in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "stage_search.sv", ROOT / "tests" / "rtl" / "tb_stage_search.sv"]
FIGURES = ("unknown_outputs", "failures")

# Product timers first, then short ones whose dwell is shorter than a 20 ms recharge
RUNS = {
    "product": ["-P", "tb_stage_search.PRODUCT_TIMERS=1"],
    "short": ["-P", "tb_stage_search.PRODUCT_TIMERS=0",
              "-P", "tb_stage_search.SHORT_DWELL=64", "-P", "tb_stage_search.SHORT_RETRY=2000"],
}


class BenchError(Exception):
    pass


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "rtl_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def read_log(text, name):
    """Return the two counts of one run's log, or raise if the run did not finish or a count is missing."""
    if not re.search(r"(?m)^search bench finished after \d+ cycles$", text):
        raise BenchError(f"the {name} run did not finish")
    counts = {}
    for figure in FIGURES:
        found = re.findall(rf"(?m)^{figure} = (\d+)$", text)
        if len(found) != 1:
            raise BenchError(f"the {name} run printed {figure} {len(found)} times, not once")
        counts[figure] = int(found[0])
    return counts


def run(folder, name, options, sources=SOURCES):
    image = folder / f"tb_stage_search_{name}.vvp"
    log = folder / f"tb_stage_search_{name}.log"

    # Compile
    print(f"rtl: compiling the {name} run", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", *options, "-s", "tb_stage_search",
                               "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog failed on the {name} run")

    # Simulate
    print(f"rtl: simulating the {name} run, log in {log}", flush=True)
    with open(log, "w") as out:
        simulated = subprocess.run(["vvp", "-n", str(image)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"rtl: {line}")
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode} on the {name} run")
    return read_log(text, name)


def main():
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} not found")
        folder = work_folder()
        totals = dict.fromkeys(FIGURES, 0)
        for name, options in RUNS.items():
            counts = run(folder, name, options)
            print(f"rtl: {name} run finished with {counts['failures']} failures "
                  f"and {counts['unknown_outputs']} unknown outputs", flush=True)
            for figure in FIGURES:
                totals[figure] += counts[figure]
    except BenchError as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1
    for figure in FIGURES:
        print(f"{figure} = {totals[figure]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
