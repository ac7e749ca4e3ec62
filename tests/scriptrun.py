import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_script(name, *args, env=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env or {})
    return subprocess.run([sys.executable, str(ROOT / "scripts" / name), *map(str, args)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def damaged(tmp_path, case, name, edit):
    """A copy of a recorded ngspice file with one edit, so only the damage differs."""
    lines = (CASES / case).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def refused(result, message=""):
    """The script failed, said why, and printed no figure."""
    return result.returncode != 0 and message in result.stderr and result.stdout == ""
