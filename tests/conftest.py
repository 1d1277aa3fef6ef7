"""Shared test helpers"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def run_post():
    """Run a post as the sign-off tool does, with SIGNOFF_DIR set to a folder."""
    def run(post, folder):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        return subprocess.run([sys.executable, "-m", f"measure.{post}"], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)
    return run
