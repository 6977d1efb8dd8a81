"""Behavioural model of the HERON channel and its production test."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal, special

ELECTRON = 1.602177e-19

# detector pulse of the bench: 1 ns linear rise, 40 ns exponential decay
DETECTOR_RISE = 1e-9
DETECTOR_DECAY = 40e-9

# charge range of the walk row and the photopeak
CHARGE_LOW = 60000 * ELECTRON
CHARGE_PHOTOPEAK = 115000 * ELECTRON
CHARGE_HIGH = 130000 * ELECTRON

# Arming is where the model leaves the transistors most. The drawn arming comparator needs 3.25 to
# 3.5 mV of peak overdrive on a 60 k-electron pulse near its threshold (extracted channel_edges
# runs, design notes on the arming comparator), which we add to the threshold as one constant.
# The S-curve also takes the noise once, at the peak, while the comparator watches the whole top
# of the pulse.
ARM_OVERDRIVE_V = 3.4e-3

# Zero-crossing offsets, sigma at tt over 30 fixed-seed mismatch samples: the residual with the
# reference loop on (zc_offset residual_mv), and for comparison the comparator's own untrimmed
# offset (zc_offset offset_mv) and the SHOUT baseline against VBL (design review R15), both of
# which the loop removes.
RESIDUAL_OFFSET_SIGMA_V = 0.38e-3
COMPARATOR_OFFSET_SIGMA_V = 0.99e-3
BASELINE_OFFSET_SIGMA_V = 1.62e-3

TIME_STEP = 0.05e-9


class ModelError(RuntimeError):
    pass


# shaper

@dataclass
class Shaper:
    """Charge to SHOUT, against SHOUT's rest level:

    H(s) = K s^2 tau_1 tau_0 (1 + s tau_z) / ((1 + s tau_a)^2 (1 + s tau_1) (1 + s tau_0/Q + s^2 tau_0^2) (1 + s tau_p))

    The preamplifier integrates the charge. Its closed-loop rise and the op-amps' own poles are
    the double pole tau_a. The pole-zero network and the low-pass stage give the CR-RC term
    s tau_1 / (1 + s tau_1), and the bandpass biquad s tau_0 / (1 + s tau_0/Q + s^2 tau_0^2).
    tau_z and tau_p are a slow pole-zero pair for the long negative tail of the simulated
    response, which the ideal chain does not have.
    """

    gain: float
    tau_a: float
    tau_1: float
    tau_0: float
    q: float
    tau_z: float
    tau_p: float

    def system(self):
        numerator = np.polymul([self.gain * self.tau_1 * self.tau_0, 0.0, 0.0], [self.tau_z, 1.0])
        denominator = np.polymul(np.polymul([self.tau_a, 1.0], [self.tau_a, 1.0]), [self.tau_1, 1.0])
        denominator = np.polymul(denominator, [self.tau_0 ** 2, self.tau_0 / self.q, 1.0])
        denominator = np.polymul(denominator, [self.tau_p, 1.0])
        return signal.lti(numerator, denominator)

    def response(self, time, charge):
        """SHOUT above its rest level for a charge waveform sampled on a uniform time grid."""
        _, out, _ = signal.lsim(self.system(), charge, time)
        return out


def ramp_step(time, start, charge, rise):
    """A charge step that rises linearly over rise, as the tester's 1 ns INJ edge gives."""
    return charge * np.clip((time - start) / rise, 0.0, 1.0)


def detector_charge(time, start, charge):
    """Integrated current of the bench's detector pulse (1 ns rise, 40 ns decay)."""
    peak = charge / (DETECTOR_RISE / 2 + DETECTOR_DECAY)
    since = time - start
    rising = peak * since ** 2 / (2 * DETECTOR_RISE)
    falling = peak * (DETECTOR_RISE / 2 + DETECTOR_DECAY * (1 - np.exp(-(since - DETECTOR_RISE) / DETECTOR_DECAY)))
    return np.where(since <= 0, 0.0, np.where(since < DETECTOR_RISE, rising, falling))


# drawn starting point: preamplifier rise, Rp1 Cp1, the biquad's f0 and Q, a slow pole-zero pair
SHAPER_GUESS = (8e-9, 40e-9, 28e-9, 0.52, 0.22e-6, 0.25e-6)
FIT_SPAN = 800e-9
FIT_STEP = 0.1e-9


def fit_shaper(time, moved, step_start, charge, guess=SHAPER_GUESS):
    """Fit the shaper's time constants to a simulated step response; K follows by least squares."""
    if len(time) < 100 or time[-1] < step_start + FIT_SPAN:
        raise ModelError("step response is too short for the fit")
    grid = np.arange(0.0, FIT_SPAN, FIT_STEP)
    measured = np.interp(step_start - 2e-9 + grid, time, moved)
    charge_in = ramp_step(grid, 2e-9 - 0.5e-9, charge, 1e-9)

    def shape(parameters):
        return Shaper(1.0, *np.exp(parameters)).response(grid, charge_in)

    def residual(parameters):
        unit = shape(parameters)
        return unit * (unit @ measured) / (unit @ unit) - measured

    # Each time constant stays within a factor of 4 of the drawn starting point. Unbounded, the
    # slow pole-zero pair could wander into a shallow valley down at the shaping time constants,
    # where the search took hundreds of evaluations at one corner and ran out.
    start = np.log(guess)
    found = optimize.least_squares(residual, start, bounds=(start - np.log(4), start + np.log(4)),
                                   max_nfev=600)
    if not found.success:
        raise ModelError(f"shaper fit failed: {found.message}")
    unit = shape(found.x)
    shaper = Shaper((unit @ measured) / (unit @ unit), *np.exp(found.x))
    rms = float(np.sqrt(np.mean(residual(found.x) ** 2)))
    return shaper, rms / float(np.max(measured))


@dataclass
class Pulse:
    crossing: float   # zero crossing after the peak, from the event start
    slope: float      # falling slope there, volts per second
    peak: float


def detector_pulse(shaper, charge):
    """The shaped detector pulse: its peak, and its crossing time and slope."""
    grid = np.arange(0.0, 600e-9, TIME_STEP)
    out = shaper.response(grid, detector_charge(grid, 0.0, charge))
    top = int(np.argmax(out))
    after = np.nonzero(out[top:] <= 0.0)[0]
    if len(after) == 0:
        raise ModelError("shaped pulse never crosses its baseline")
    k = top + int(after[0])
    fraction = out[k - 1] / (out[k - 1] - out[k])
    crossing = grid[k - 1] + fraction * TIME_STEP
    slope = (out[k - 1] - out[k]) / TIME_STEP
    return Pulse(crossing, slope, float(out[top]))


# zero-crossing comparator

@dataclass
class Comparator:
    """Delay from SHOUT's crossing to HIT, a + b/slope, and the static trip offset.

    The two terms are fitted to two slopes only, so the delay's curvature between them is lost.
    """

    delay_floor: float
    delay_slope_term: float
    offset: float

    @classmethod
    def from_two_slopes(cls, slope_low, delay_low, slope_high, delay_high, offset):
        if not slope_low > 0 or not slope_high > 0 or math.isclose(slope_low, slope_high):
            raise ModelError("comparator slopes must be positive and different")
        term = (delay_low - delay_high) / (1.0 / slope_low - 1.0 / slope_high)
        return cls(delay_low - term / slope_low, term, offset)

    def delay(self, slope):
        return self.delay_floor + self.delay_slope_term / slope


@dataclass
class Channel:
    shaper: Shaper
    comparator: Comparator
    noise_out: float          # rms at SHOUT, volts
    comparator_noise: float   # rms at the comparator input, volts

    def edge_time(self, charge):
        pulse = detector_pulse(self.shaper, charge)
        return pulse.crossing + self.comparator.delay(pulse.slope)

    def jitter(self, charge):
        pulse = detector_pulse(self.shaper, charge)
        return math.hypot(self.noise_out, self.comparator_noise) / pulse.slope

    def walk(self, charges):
        times = [self.edge_time(charge) for charge in charges]
        return max(times) - min(times)

    def added_walk(self, offset, low=CHARGE_LOW, high=CHARGE_HIGH):
        """Extra walk from a fixed error at the comparator input, over the charge range."""
        slope_low = detector_pulse(self.shaper, low).slope
        slope_high = detector_pulse(self.shaper, high).slope
        return abs(offset) * (1.0 / slope_low - 1.0 / slope_high)


# S-curve and production test

def scurve_probability(step, step_gain, threshold, noise):
    """Chance that a tester step of this height arms the channel."""
    return 0.5 * special.erfc(-(step_gain * np.asarray(step) - threshold) / (noise * math.sqrt(2)))


def draw_counts(step, step_gain, threshold, noise, injections, generator):
    return generator.binomial(injections, scurve_probability(step, step_gain, threshold, noise))


def fit_scurve(step, counts, injections):
    """50% point and width of an S-curve from counts, by weighted least squares on erfc."""
    step = np.asarray(step, dtype=float)
    fraction = np.asarray(counts, dtype=float) / injections
    if step.shape != fraction.shape or len(step) < 5:
        raise ModelError("S-curve needs at least five steps and one count per step")
    if not (fraction.min() < 0.5 < fraction.max()):
        raise ModelError("S-curve steps do not span its 50% point")
    if np.corrcoef(step, fraction)[0, 1] <= 0:
        raise ModelError("S-curve counts fall as the step grows")
    middle = step[np.argmin(np.abs(fraction - 0.5))]
    spread = max(float(np.ptp(step[(fraction > 0.16) & (fraction < 0.84)]) / 2), float(np.min(np.diff(step))))
    weight = 1.0 / np.sqrt(np.clip(fraction * (1 - fraction), 1.0 / injections, None) / injections)

    def model(x, centre, width):
        return 0.5 * special.erfc(-(x - centre) / (width * math.sqrt(2)))

    (centre, width), _ = optimize.curve_fit(model, step, fraction, p0=(middle, spread),
                                            sigma=1.0 / weight, maxfev=2000)
    if not width > 0:
        raise ModelError("S-curve width came out negative")
    return float(centre), float(width)


@dataclass
class Tester:
    """What the production test knows: drawn values, and the chip's monitor readings."""

    code: int = 31
    lsb_drawn: float = 4e-3           # 100 nA into R_TH of 40 kohm
    pedestal_units: int = 6
    cinj_drawn: float = 100e-15
    monitor_r_drawn: float = 40e3
    monitor_c_drawn: float = 1.6e-12
    coarse_step: float = 2e-3
    coarse_injections: int = 50
    fine_span: float = 10e-3
    fine_step: float = 0.2e-3
    fine_injections: int = 400
    seed: int = 7

    def threshold_drawn(self):
        return (self.pedestal_units + self.code) * self.lsb_drawn


@dataclass
class ScurveResult:
    steps: np.ndarray
    counts: np.ndarray
    centre: float
    width: float
    gain: float        # volts per coulomb
    enc: float         # electrons
    gain_drawn: float  # from the drawn values alone, without the monitors


def production_test(tester, step_gain, threshold, noise, monitor_r, monitor_c):
    """Step the injected charge at a fixed code, fit the S-curve, recover gain and ENC."""
    generator = np.random.default_rng(tester.seed)
    coarse = np.arange(0.0, 0.3 + tester.coarse_step / 2, tester.coarse_step)
    coarse_counts = draw_counts(coarse, step_gain, threshold, noise, tester.coarse_injections, generator)
    half = np.nonzero(coarse_counts >= tester.coarse_injections / 2)[0]
    if len(half) == 0:
        raise ModelError("no coarse step reached half counts")
    centre_guess = coarse[half[0]]
    steps = np.arange(centre_guess - tester.fine_span, centre_guess + tester.fine_span + tester.fine_step / 2,
                      tester.fine_step)
    counts = draw_counts(steps, step_gain, threshold, noise, tester.fine_injections, generator)
    centre, width = fit_scurve(steps, counts, tester.fine_injections)

    cinj = tester.cinj_drawn * monitor_c / tester.monitor_c_drawn
    threshold_estimate = tester.threshold_drawn() * monitor_r / tester.monitor_r_drawn
    gain = threshold_estimate / (centre * cinj)
    gain_drawn = tester.threshold_drawn() / (centre * tester.cinj_drawn)
    enc = width * cinj / ELECTRON
    return ScurveResult(steps, counts, centre, width, gain, enc, gain_drawn)


def error_pct(found, reference):
    return 100.0 * abs(found / reference - 1.0)


def worst(values):
    """Largest magnitude of named values, with its name."""
    if not values:
        raise ModelError("nothing to pick a worst from")
    name = max(values, key=lambda key: abs(values[key]))
    return name, abs(values[name])
