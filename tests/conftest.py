import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


@pytest.fixture
def run_bench(tmp_path):
    """Runs a bench of tb/ with its sensor loop replaced by a case of tests/cases/, and returns its printed figures."""

    def run(bench, case, changes=()):
        text = (ROOT / "tb" / bench).read_text().replace("$ROOT/tb/sensor_loop.spice", case).replace("$ROOT", str(ROOT))
        loop = (ROOT / "tests" / "cases" / case).read_text()
        for old, new in changes:
            assert old in text + loop, f"{old!r} is in neither {bench} nor {case}"
            text, loop = text.replace(old, new), loop.replace(old, new)
        (tmp_path / case).write_text(loop)
        deck = tmp_path / bench
        deck.write_text(text)
        shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", tmp_path)
        with open(tmp_path / ".spiceinit", "a") as init:
            init.write("set num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                              env=dict(os.environ, PDK="ihp-sg13g2"))
        figures = {name: float(value) for name, value in VALUE.findall(done.stdout)}
        return done.returncode, figures, done.stdout + done.stderr

    return run
