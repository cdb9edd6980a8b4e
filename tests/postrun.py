"""Runs a bench post the way the sign-off command does: from the project root, on a run folder."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(module, directory):
    return subprocess.run(
        [sys.executable, "-m", module],
        cwd=ROOT,
        env={"SIGNOFF_DIR": str(directory), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )
