# ------------------------------------------------------------------------------------------
# dwa.py  reference of the data-weighted averaging logic
# ------------------------------------------------------------------------------------------
UNITS = 15


class Dwa:
    """Pointer and code register clocked by pd; the selection is combinational."""

    def __init__(self, units=UNITS):
        self.units = units
        self.reset()

    def reset(self):
        self.pointer = 0
        self.code = 0

    def clock(self, therm):
        """pd rises: the pointer moves past the units that the held code used."""
        count = sum(therm)
        self.pointer = (self.pointer + count) % self.units
        self.code = count

    def select(self, therm):
        """Units pointer .. pointer + ones - 1, wrapping; a bubble moves no unit."""
        count = sum(therm)
        return [int((unit - self.pointer) % self.units < count) for unit in range(self.units)]


def thermometer(level, units=UNITS):
    """Quantizer outputs for level 0..units: comparator k (bit k-1) is high below the level."""
    if not 0 <= level <= units:
        raise ValueError(f"level {level} is outside 0..{units}")
    return [int(k < level) for k in range(units)]
