# ------------------------------------------------------------------------------------------
# noise.py  sampled thermal noise of the input stage
# ------------------------------------------------------------------------------------------
import math

BOLTZMANN = 1.380649e-23     # J/K


def ktc_inband_vrms(cs, temp_c, osr):
    """In-band input-referred kT/C of a differential input of cs per side, sampled in both phases.

    Each phase leaves 2 kT/cs of differential noise power (two sides, kT/cs each, referred as a difference
    over the same cs), and the two phases add, so 4 kT/cs spreads evenly to fs/2 and 1/osr of it is in band.
    """
    if cs <= 0 or osr <= 0:
        raise ValueError("cs and osr must be positive")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / (cs * osr))
