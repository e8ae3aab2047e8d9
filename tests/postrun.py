# ------------------------------------------------------------------------------
# tests/postrun.py    running the post scripts in the tests
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
FIGURE   = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
ANY_PAIR = re.compile(r"\S\s*=\s*\S")


def run_post(module, folder, **settings):
    env = {name: value for name, value in os.environ.items()
           if name not in ("SIGNOFF_DIR", "TONE_HZ", "CYCLES")}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    env.update(settings)
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def figure_lines(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    matches = [FIGURE.match(line) for line in lines]
    assert lines and all(matches), lines
    return [(match[1], float(match[2])) for match in matches]


def assert_failed(result, culprit):
    assert result.returncode != 0, result.stdout
    assert not any(ANY_PAIR.search(line) for line in result.stdout.splitlines()), result.stdout
    assert culprit in result.stderr, result.stderr
