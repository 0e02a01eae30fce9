# -----------------------------------------------------------------------------
# test_benches.py    command benches run by hand
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("bench, command", [
    ("iq", "signoff sim signoff/isebuf.toml iq --corner tt"),
    ("model", "signoff sim signoff/isebuf.toml model --corner tt"),
    ("headroom", "signoff sim benches/headroom.toml headroom --schematic --corner ss_cold,ff_hot")])
def test_bench_outside_signoff(bench, command, tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / f"benches/{bench}.py")], cwd=tmp_path,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert done.stdout == ""
    assert f"{bench}.py runs under signoff sim" in done.stderr
    assert command in done.stderr
    assert "Traceback" not in done.stderr
