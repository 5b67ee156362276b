"""Run a measurement module as signoff runs a bench's post script."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(module, folder):
    """Run python3 -m MODULE in the project's root with SIGNOFF_DIR set to FOLDER."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", module], cwd=ROOT, env=environment,
        capture_output=True, text=True,
    )
