# ------------------------------------------------------------------------------------------
# waves.py  wrdata records and the counts that a bench echoes
# ------------------------------------------------------------------------------------------
import re

import numpy as np


class WaveError(Exception):
    """The bench's record can't be read."""


def read_wrdata(path, names):
    """Time and {name: values} of an ngspice wrdata file with a header, holding exactly `names`."""
    if not path.exists():
        raise WaveError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise WaveError(f"{path} is empty")
    header = lines[0].split()
    found = [header[index] for index in range(1, len(header), 2)]
    if found != list(names):
        raise WaveError(f"{path} holds {found}, expected {list(names)}")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise WaveError(f"{path} has a line that is not numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 * len(found) or not np.all(np.isfinite(data)):
        raise WaveError(f"{path} is garbled")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or any(np.any(data[:, 2 * index] != time) for index in range(len(found))):
        raise WaveError(f"{path} has time columns that differ or run backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(found)}


def read_counts(folder, bench, count):
    """The `count` whole numbers that a deck echoed to its log as 'BENCH: cycles N ...'."""
    log = folder / "run.log"
    if not log.exists():
        raise WaveError(f"no {log}")
    found = re.search(rf"{bench}: cycles" + r" (\S+)" * count, log.read_text())
    if not found:
        raise WaveError("run.log does not give the cycle counts")
    return [int(round(float(word))) for word in found.groups()]


def rising(time, value, level):
    """Times at which value rises through level, linearly interpolated."""
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])
