from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize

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
MOD_HALF = 32           # reference cycles between mod changes
TRACK_CYCLES = 16       # reference cycles a DAC step in the tracking gear
TRACK_ERROR = 1.4e-12   # rms phase error at the BBPD from the DAC limit cycle alone
# The BBPD sees every random term of the lock budget besides the limit cycle: ring 2, R and pump 0.4, regulator
# and bias 0.7, divider 0.3 and limit cycle 1.4 ps rms, summed in power.
LOCK_ERROR = float(np.sqrt(2.0 ** 2 + 0.4 ** 2 + 0.7 ** 2 + 0.3 ** 2 + 1.4 ** 2)) * 1e-12

FREQUENCIES = np.logspace(5, np.log10(0.45 * FREF), 1601)
ALIASES = 1000          # images of the reference on each side in the sampled loop


@dataclass(frozen=True)
class Loop:
    """Proportional path with its poles and delays, and the integral path as a zero.

    kvp is the port's slope at vcm in Hz/V and current the pump's mean of up and down in A. The pump delivers
    one charge a reference cycle, so with sampling the loop gain is the sum of the continuous gain over every
    image of the reference, which is exact for phases taken at the edges. A half period of delay in its place
    left the closed loop 0.2 to 0.6 dB high from 4 to 12 MHz against the behavioural loop at the nominal figures.
    """
    kvp: float = KVP
    current: float = CODE * UNIT
    resistor: float = RESISTOR
    crip: float = CRIP
    port_tau: float = 0.0
    pfd_delay: float = 0.0
    divide: float = DIVIDE
    integral_zero_hz: float = 0.0
    integral_rate: float = 0.0
    sampling: bool = True

    def crossover_hz(self):
        """Unity-gain frequency of the bare proportional path, Kvp Icp R / (2 pi N)."""
        return self.kvp * self.current * self.resistor / (2 * np.pi * self.divide)

    def zero_hz(self):
        """Integral zero, the fixed one plus the one that integral_rate sets against the proportional path."""
        proportional = self.kvp * self.resistor * self.current * FREF
        return self.integral_zero_hz + self.integral_rate / proportional / (2 * np.pi)

    def continuous(self, frequencies):
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        gain = 2 * np.pi * self.crossover_hz() / s
        gain = gain / (1 + s * self.resistor * self.crip) / (1 + s * self.port_tau) * np.exp(-s * self.pfd_delay)
        return gain * (1 + 2 * np.pi * self.zero_hz() / s)

    def open_loop(self, frequencies):
        frequencies = np.asarray(frequencies, dtype=float)
        if not self.sampling:
            return self.continuous(frequencies)
        if np.any(np.abs(frequencies) >= FREF / 2):
            raise ValueError("a sampled loop is defined below half the reference frequency")
        # The delay's factor at f + k fref splits into one of f and one of k, so only the rational part is
        # evaluated over every image, a block of frequencies at a time to stay in cache.
        images = FREF * np.arange(-ALIASES, ALIASES + 1)
        image_delay = np.exp(-2j * np.pi * images * self.pfd_delay)
        crossover, zero = 2 * np.pi * self.crossover_hz(), 2 * np.pi * self.zero_hz()
        flat = frequencies.reshape(-1)
        summed = np.empty(flat.shape, dtype=complex)
        for start in range(0, flat.size, 32):
            s = 2j * np.pi * (flat[start:start + 32, None] + images)
            rational = crossover * (s + zero) / (s * s * (1 + s * self.resistor * self.crip) * (1 + s * self.port_tau))
            summed[start:start + 32] = (rational * image_delay).sum(axis=-1)
        return (summed * np.exp(-2j * np.pi * flat * self.pfd_delay)).reshape(frequencies.shape)

    def closed_loop(self, frequencies):
        loop = self.open_loop(frequencies)
        return loop / (1 + loop)


def integral_rate(kint, rms_error=LOCK_ERROR, cycles=TRACK_CYCLES):
    """Frequency slew of the integral path in Hz/s per second of phase error, the BBPD linearised as a sign
    detector on a Gaussian error of rms_error, whose mean slope is sqrt(2 / pi) / rms_error."""
    if rms_error <= 0 or cycles <= 0:
        raise ValueError("the rms error and the cycles a step must be positive")
    return kint * FREF / cycles * np.sqrt(2 / np.pi) / rms_error


def integral_zero_hz(kint, kvp, current, resistor, rms_error=TRACK_ERROR, cycles=TRACK_CYCLES):
    """Zero of the linearised integral path against the proportional path's Kvp R Icp fref per second of error."""
    proportional = kvp * resistor * current * FREF
    return integral_rate(kint, rms_error, cycles) / proportional / (2 * np.pi)


def bandwidth_and_peaking(loop, frequencies=FREQUENCIES):
    """Closed-loop -3 dB frequency in Hz from the gain at the lowest frequency, and peaking in dB above it."""
    gain = np.abs(loop.closed_loop(frequencies))
    reference = gain[0]
    below = np.flatnonzero(gain < reference / np.sqrt(2))
    if below.size == 0:
        raise ValueError(f"the closed loop does not fall by 3 dB below {frequencies[-1]:.3g} Hz")
    first = below[0]
    if first == 0:
        raise ValueError("the closed loop is already 3 dB down at the lowest frequency")
    level = reference / np.sqrt(2)
    bandwidth = np.interp(level, [gain[first], gain[first - 1]], [frequencies[first], frequencies[first - 1]])
    peaking = 20 * np.log10(np.max(gain) / reference)
    return float(bandwidth), float(peaking)


def current_for_bandwidth(loop, target_hz, low=1e-6, high=4e-4, frequencies=FREQUENCIES):
    """Pump current that gives the target closed-loop bandwidth, by Brent's method on log current."""
    def error(log_current):
        return np.log(bandwidth_and_peaking(replace(loop, current=np.exp(log_current)), frequencies)[0] / target_hz)
    if not error(np.log(low)) < 0 < error(np.log(high)):
        raise ValueError(f"{target_hz:.3g} Hz is outside the bandwidths of {low:.3g} to {high:.3g} A")
    return float(np.exp(optimize.brentq(error, np.log(low), np.log(high), xtol=1e-9)))


def metric_closed_form(kvp, current, resistor, divide=DIVIDE, half=MOD_HALF):
    """Metric of a type 1 loop, fref / K times tanh(T / 2 tau), in reference periods.

    K = Kvp Icp R fref is the proportional gain in Hz per second of phase error, tau = N / (Kvp Icp R) the loop's
    time constant and T the modulation's half period.
    """
    gain = kvp * current * resistor
    tau = divide / gain
    return float(FREF / gain * np.tanh(half / FREF / (2 * tau)))
