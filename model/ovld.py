# ------------------------------------------------------------------------------------------
# ovld.py  reference of the overload detector (rtl/ovld.sv)
# ------------------------------------------------------------------------------------------
from model.dwa import UNITS

RUN = 4     # outer decisions in a row that reset the loop; the loop at -5 dBFS gives at most two


class Detector:
    """Counts decisions on an outer comparator, clocked by pd; pulse clears Ci1, Ci2 and Cc for a cycle."""

    def __init__(self, units=UNITS, run=RUN):
        self.units, self.run = units, run
        self.reset()

    def reset(self):
        self.count = 0
        self.pulse = 0

    def outer(self, therm):
        """Comparator 15 high (Y above the top threshold) or comparator 1 low (below the bottom one)."""
        return bool(therm[self.units - 1] or not therm[0])

    def clock(self, therm):
        """pd rises with the held code; returns orst for the cycle that follows (power-up reset aside)."""
        if self.pulse:
            self.count, self.pulse = 0, 0            # the code held through the reset cycle is not counted
        elif self.outer(therm):
            self.count += 1
            if self.count == self.run:
                self.count, self.pulse = 0, 1
        else:
            self.count = 0
        return self.pulse
