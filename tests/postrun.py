import os
import re
import subprocess
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent


def run_post(name, folder):
    """Runs one post as signoff does and returns its result and the figures it printed."""
    env = dict(os.environ, PYTHONPATH=str(REPO))
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "measure", name], cwd=REPO, env=env,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match or "=" not in line, f"stray line on stdout: {line!r}"
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures
