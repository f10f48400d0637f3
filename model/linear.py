import numpy as np
import control

# NOMINAL LOOP
FREF = 250e6            # Hz
DIVIDE = 18             # N = 16 + S - mod at S = 2
F0 = FREF * DIVIDE      # Hz
KVP = 3e9               # Hz/V, proportional port
UNIT = 5e-6             # A per pump code step
CODE = 18               # default pump code
RESISTOR = 2.7e3        # ohm
CRIP = 1.5e-12          # F
KINT = 0.1e6            # Hz per DAC step
DAC_MID = 1024


def crossover_hz(code=CODE, kvp=KVP, resistor=RESISTOR, divide=DIVIDE):
    """Open-loop unity-gain frequency of the proportional path, K / (2 pi N) with K = Kvp Icp R."""
    return kvp * code * UNIT * resistor / (2 * np.pi * divide)


def open_loop(code=CODE, kvp=KVP, resistor=RESISTOR, crip=CRIP, divide=DIVIDE):
    """Phase transfer around the loop: pump, R with Crip to ground, oscillator as an integrator, divider."""
    s = control.tf("s")
    gain = 2 * np.pi * crossover_hz(code, kvp, resistor, divide)
    return gain / s / (1 + s * resistor * crip)


def bandwidth_hz(loop):
    """Closed-loop -3 dB frequency of loop / (1 + loop), from its gain at DC."""
    closed = control.feedback(loop, 1)
    frequencies = np.logspace(4, 10, 6001)
    gain = np.abs(closed(2j * np.pi * frequencies))
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if below.size == 0:
        raise ValueError("the closed loop does not fall by 3 dB below 10 GHz")
    first = below[0]
    level = gain[0] / np.sqrt(2)
    return float(np.interp(level, [gain[first], gain[first - 1]], [frequencies[first], frequencies[first - 1]]))
