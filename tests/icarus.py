# ------------------------------------------------------------------------------------------
# icarus.py  runs a logic bench of tests/bench over a file of thermometer codes
# ------------------------------------------------------------------------------------------
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent / "bench"


def run_codes(sources, codes, folder, name):
    """Compiles sources with Icarus, feeds the bench one thermometer code a line (+codes=FILE, unit 1
    first from the right) and returns the lines it wrote (+out=FILE), one a code."""
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("Icarus Verilog is not installed")
    image = folder / f"{name}.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(BENCHES), "-o", str(image), *map(str, sources)], check=True)
    (folder / "codes.txt").write_text("".join("".join(map(str, reversed(therm))) + "\n" for therm in codes))
    done = subprocess.run(["vvp", "-n", str(image), f"+codes={folder / 'codes.txt'}", f"+out={folder / 'out.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and "FATAL" not in done.stdout.upper(), done.stdout + done.stderr
    lines = (folder / "out.txt").read_text().splitlines()
    assert len(lines) == len(codes), "the bench stopped early"
    return lines
