"""Scripts that need the kit say so plainly when PDK_ROOT is unset or wrong."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run(script, environment, *arguments):
    return subprocess.run([sys.executable, str(ROOT / script), *arguments], env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("value, message", [(None, "PDK_ROOT is not set"), ("/nokit", "holds no ihp-sg13g2")])
def test_layout_script_names_the_kit(tmp_path, value, message):
    environment = {key: item for key, item in os.environ.items() if key != "PDK_ROOT"}
    if value is not None:
        environment["PDK_ROOT"] = value
    done = run("layout/notch_core.py", environment, str(tmp_path / "core.gds"))
    print(done.stderr)
    assert done.returncode != 0 and message in done.stderr
    assert "Traceback" not in done.stderr


def test_make_names_the_kit():
    environment = {key: item for key, item in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run(["make", "-C", str(ROOT), "check-kit"], env=environment, capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode != 0 and "PDK_ROOT is not set" in done.stdout + done.stderr
