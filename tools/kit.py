# ------------------------------------------------------------------------------------------
# kit.py  corners and ngspice runs shared by the table builders
# ------------------------------------------------------------------------------------------
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# process, supply, temperature: the sign-off corners
CORNERS = {
    "tt":      ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.7, -40),
    "ss_hot":  ("ss", 1.7, 85),
    "ff_hot":  ("ff", 1.9, 85),
}


def simulate(tool, corner, text, output=None):
    """Run one deck in a scratch folder; return ngspice's stdout and the text of the file it wrote."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "deck.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        written = Path(folder, output) if output else None
        if done.returncode or (written and not written.exists()):
            sys.exit(f"{tool}: ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        return done.stdout, written.read_text() if written else None


def read_table(tool, name):
    """Rows of tools/tables/NAME.csv, comment lines left out."""
    path = TABLES / f"{name}.csv"
    if not path.exists():
        sys.exit(f"{tool}: no table {path}; run 'python3 tools/{tool}.py build'")
    with open(path) as handle:
        return path, list(csv.DictReader(line for line in handle if not line.startswith("#")))


def command_line(doc, build, workers, lookup_options):
    """Parse 'build [--corner ...]' or 'lookup ...'; run build over the corners, or return the lookup's arguments."""
    parser = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    verbs = parser.add_subparsers(dest="verb", required=True)
    make = verbs.add_parser("build")
    make.add_argument("--corner", nargs="*", default=list(CORNERS))
    ask = verbs.add_parser("lookup")
    for flag, options in lookup_options.items():
        ask.add_argument(flag, required=True, **options)
    ask.add_argument("--corner", default="tt", choices=list(CORNERS))
    args = parser.parse_args()
    if args.verb != "build":
        return args
    TABLES.mkdir(exist_ok=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(build, args.corner))
    return None
