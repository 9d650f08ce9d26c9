import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_case(case):
    """ngspice on a deck of tests/cases, from the project's root; gives the exit code and the printed lines"""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    result = subprocess.run(
        [ngspice, "-b", str(CASES / case)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=120,
    )
    return result.returncode, [line.strip() for line in result.stdout.splitlines()]
