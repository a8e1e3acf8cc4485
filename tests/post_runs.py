"""A bench's post script run on a folder, as signoff runs it: SIGNOFF_DIR set, a bare environment."""

import subprocess
import sys


def post(script, folder, *args):
    """(exit code, {figure: value} of the 'name = number' lines, stdout and stderr)."""
    done = subprocess.run([sys.executable, str(script), *args], capture_output=True, text=True, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    values = {}
    for line in done.stdout.split("\n"):
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return done.returncode, values, done.stdout + done.stderr
