#!/usr/bin/env python3
"""Stage search through the stock OpenROAD flow."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGE = Path("sky130hd") / "stage_search" / "base"
ROUTE_LOG = Path("logs") / STAGE / "5_2_route.log"
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# Each corner's Liberty and extraction rules, slow with maximum RC and fast with minimum
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}


class FlowError(Exception):
    pass


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def read_timing(text, corner):
    """Return the setup and hold slack in ns of one corner's timing log, or raise."""
    checked = re.findall(r"(?m)^check_setup (\w+)$", text)
    if checked != ["clean"]:
        raise FlowError(f"the {corner} timing found incomplete constraints or no constraint check")
    slack = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"(?m)^worst slack {side} (\S+)$", text)
        if len(found) != 1:
            raise FlowError(f"the {corner} timing printed its worst {name} slack {len(found)} times, not once")
        # A slack beyond any clock period means that no path was timed
        if not re.fullmatch(NUMBER, found[0]) or abs(float(found[0])) > 1e6:
            raise FlowError(f"the {corner} timing printed a worst {name} slack of {found[0]}")
        slack[name] = float(found[0])
    return slack


def read_size(text):
    """Return the cell count and the core area in um2 that the timing log printed, or raise."""
    cells = re.findall(r"(?m)^cells (\d+)$", text)
    area = re.findall(rf"(?m)^core area ({NUMBER}) um2$", text)
    if len(cells) != 1 or len(area) != 1:
        raise FlowError("the timing log gives no single cell count and core area")
    return int(cells[0]), float(area[0])


def read_violations(text):
    """Return the routing violations that the last pass of the detailed router left, or raise."""
    finished = [match.start() for match in re.finditer(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.$", text)]
    if not finished:
        raise FlowError("the detailed router did not finish")
    if re.search(r"(?m)^\[INFO DRT-0199\]", text[finished[-1]:]):
        raise FlowError("a pass of the detailed router did not finish")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\].*$", text[:finished[-1]])
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    last = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", counts[-1])
    if not last:
        raise FlowError(f"the detailed router's last count reads {counts[-1]!r}")
    return int(last[1])


def worst(slack):
    """Return the worst slack over every corner's setup and hold."""
    return min(value for corner in slack.values() for value in corner.values())


def check_tools():
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} not found")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name) or not Path(os.environ[name]).is_dir():
            raise FlowError(f"{name} does not name a folder")


def run_logged(argv, log, environment):
    with open(log, "w") as out:
        done = subprocess.run(argv, stdout=out, stderr=subprocess.STDOUT, cwd=log.parent, env=environment,
                              stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{argv[0]} exited with {done.returncode}, log in {log}")


def run_flow(folder):
    # Yosys's ABC hangs on a long TMPDIR
    environment = os.environ | {"TMPDIR": "/tmp"}
    for part in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / part, ignore_errors=True)
    for old in folder.glob("timing_*"):
        old.unlink()

    # Synthesise, place and route in the run folder, so that nothing lands in FLOW_HOME
    print(f"flow: synthesis to routing of stage_search in {folder}", flush=True)
    started = time.monotonic()
    run_logged(["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
                f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={folder}", "NUM_CORES=2", "finish"],
               folder / "flow.log", environment)
    print(f"flow: routed in {time.monotonic() - started:.0f} s", flush=True)

    # Time the routed block at each corner in a session of its own
    for corner, (liberty, rc) in CORNERS.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        log = folder / f"timing_{corner}.log"
        timing = environment | {
            "TIMING_ODB": str(folder / "results" / STAGE / "6_final.odb"),
            "TIMING_LIBERTY": f"{environment['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/lib/{liberty}",
            "TIMING_RCX_RULES": f"{environment['PDK_ROOT']}/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre",
            "TIMING_SPEF": str(folder / f"timing_{corner}.spef"),
            "STAGE_SEARCH_SDC": str(FLOW / "stage_search.sdc"),
        }
        run_logged(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                   log, timing)


def read_figures(folder):
    """Return every figure of a finished run folder by name, or raise if a report is missing or unread."""
    texts = {}
    for name in [Path(f"timing_{corner}.log") for corner in CORNERS] + [ROUTE_LOG]:
        if not (folder / name).is_file():
            raise FlowError(f"{folder / name} is missing")
        texts[name] = (folder / name).read_text(errors="replace")

    figures = {}
    slack = {corner: read_timing(texts[Path(f"timing_{corner}.log")], corner) for corner in CORNERS}
    for corner, values in slack.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup"]
        figures[f"hold_slack_{corner}_ns"] = values["hold"]
    figures["worst_slack_ns"] = worst(slack)
    figures["drc_violations"] = read_violations(texts[ROUTE_LOG])
    figures["cells"], figures["core_area_um2"] = read_size(texts[Path("timing_slow.log")])
    return figures


def main():
    try:
        check_tools()
        folder = work_folder()
        run_flow(folder)
        figures = read_figures(folder)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
