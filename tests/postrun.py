#-------------------------------------------------------------------------------
# postrun.py  runs a bench's post script on a test folder
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(script, arguments, folder):
    """Runs benches/SCRIPT in FOLDER as signoff would, output captured."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "benches", script), *arguments],
        capture_output=True, text=True, env=environment)


def figures(text):
    """The "name = value" lines a post script prints."""
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines())}
