"""Committed schematics against their block scripts."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATORS = {
    "rect_stage.py": ["rect_stage"],
    "stage_select.py": ["stage_select"],
    "stage_drive.py": ["stage_drive"],
    "bias_ref.py": ["bias_ref"],
    "rail_sense.py": ["rail_sense"],
    "comparator.py": ["comparator"],
    "clamp.py": ["clamp"],
}


@pytest.mark.parametrize("script", sorted(GENERATORS))
def test_committed_schematics_are_current(script, tmp_path):
    print(f"typing out the schematics of {script}")
    subprocess.run([sys.executable, script, str(tmp_path)], cwd=ROOT / "xschem" / "gen", check=True)
    for block in GENERATORS[script]:
        fresh = (tmp_path / f"{block}.sch").read_text()
        committed = (ROOT / "xschem" / f"{block}.sch").read_text()
        assert fresh == committed, f"xschem/{block}.sch differs from {script}: run make schematics"
