# ------------------------------------------------------------------------------------------
# plotting.py  what the plot scripts share: matplotlib without a display, the repository's
# root on the import path (for model/), and their command line RUN_FOLDER OUT.png
# ------------------------------------------------------------------------------------------
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402,F401

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def arguments(usage):
    """(run folder, output file) from the command line, or the script's usage."""
    if len(sys.argv) != 3:
        sys.exit(usage)
    return Path(sys.argv[1]), Path(sys.argv[2])
