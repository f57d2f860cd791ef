"""Rayleigh spur estimate of the edge combiner"""
import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Spread:
    """Delay spread and static error of a set of seeds, all in seconds.

    stage_rise and stage_fall are the sigmas of one stage's rising and
    falling delay, which add up along the line. tap_rise and tap_fall are the
    sigmas of one tap buffer's delay, which do not. fall_offset is the
    nominal falling minus rising delay of a stage, and duty the nominal
    high time of a tap over the period.
    """
    period: float
    stages: int
    duty: float
    stage_rise: float
    stage_fall: float
    tap_rise: float = 0.0
    tap_fall: float = 0.0
    spe_mean: float = 0.0
    spe_sigma: float = 0.0
    fall_offset: float = 0.0

    def check(self):
        values = [self.period, self.duty, self.stage_rise, self.stage_fall, self.tap_rise,
                  self.tap_fall, self.spe_mean, self.spe_sigma, self.fall_offset]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise ValueError("every spread figure must be a finite number")
        if not (self.period > 0 and 0 < self.duty < 1):
            raise ValueError("the period must be positive and the duty within (0, 1)")
        if not (isinstance(self.stages, int) and self.stages >= 2):
            raise ValueError(f"need at least two stages, not {self.stages!r}")
        if min(self.stage_rise, self.stage_fall, self.tap_rise, self.tap_fall,
               self.spe_sigma) < 0:
            raise ValueError("a sigma cannot be negative")


def tone(period, rises, falls, harmonic):
    """Complex Fourier coefficient of the sum of the taps' pulse trains at a harmonic.

    Tap m is high from rises[m] to falls[m] in every period. This is the
    combiner's output as a sum of its taps, before any scale.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.shape != falls.shape or rises.ndim < 1:
        raise ValueError("need one falling edge for every rising edge")
    omega = 2 * math.pi * harmonic / period
    terms = np.exp(-1j * omega * rises) - np.exp(-1j * omega * falls)
    return terms.sum(axis=-1) / (2j * math.pi * harmonic)


def edge_ratio(period, rises, falls, carrier, spur):
    """Spur over carrier amplitude from the tap edges, the exact Fourier form."""
    level = np.abs(tone(period, rises, falls, carrier))
    if np.any(level <= 0):
        raise ValueError("the edges give no carrier")
    return np.abs(tone(period, rises, falls, spur)) / level


def ideal_edges(period, stages, duty):
    """Edges of taps 1 to N for a line that spans exactly one period."""
    positions = np.arange(1, stages + 1) * period / stages
    return positions, positions + duty * period


def _sensitivities(spread, harmonic):
    """Complex coefficient change per second of each variable, and of the fixed terms.

    The variables are, in order, the N stage rise errors, the N stage fall
    errors, the N tap rise errors, the N tap fall errors and the static
    error. The loop sets the rising delays to span T plus the static error,
    so every stage takes away the mean rise error, and the falling edges get
    the same correction (the paper's tavg).
    """
    count = spread.stages
    period = spread.period
    rises, falls = ideal_edges(period, count, spread.duty)
    omega = 2 * math.pi * harmonic / period
    rise_gain = -np.exp(-1j * omega * rises) / period
    fall_gain = np.exp(-1j * omega * falls) / period

    # edges as linear maps of the variables
    index = np.arange(1, count + 1)
    cumulative = (index[:, None] >= index[None, :]).astype(float)
    correction = np.outer(index / count, np.ones(count))
    rise_map = np.zeros((count, 4 * count + 1))
    fall_map = np.zeros((count, 4 * count + 1))
    rise_map[:, :count] = cumulative - correction
    fall_map[:, :count] = -correction
    fall_map[:, count:2 * count] = cumulative
    rise_map[:, 2 * count:3 * count] = np.eye(count)
    fall_map[:, 3 * count:4 * count] = np.eye(count)
    rise_map[:, -1] = index / count
    fall_map[:, -1] = index / count
    weights = rise_gain @ rise_map + fall_gain @ fall_map

    # falling edges drift by the nominal fall offset a stage
    fixed = fall_gain @ (index * spread.fall_offset)
    return weights, fixed


def coefficient_sigma(spread, harmonic):
    """sigma_cof: the root of the mean second moment of the spur's cosine and sine parts.

    The paper takes the spur's Fourier coefficients as zero-mean Gaussians of
    equal variance. Their fixed parts (the mean static error and the fall
    offset) enter here through their second moments.
    """
    spread.check()
    weights, fixed = _sensitivities(spread, harmonic)
    count = spread.stages
    sigmas = np.concatenate([np.full(count, spread.stage_rise), np.full(count, spread.stage_fall),
                             np.full(count, spread.tap_rise), np.full(count, spread.tap_fall),
                             [spread.spe_sigma]])
    mean = fixed + weights[-1] * spread.spe_mean
    cosine = np.sum((weights.real * sigmas) ** 2) + mean.real ** 2
    sine = np.sum((weights.imag * sigmas) ** 2) + mean.imag ** 2
    return math.sqrt((cosine + sine) / 2)


def carrier_level(spread):
    """Mean carrier amplitude, |sin(pi N duty)| / pi before scale, at zero static error."""
    spread.check()
    rises, falls = ideal_edges(spread.period, spread.stages, spread.duty)
    return float(abs(tone(spread.period, rises, falls, spread.stages)))


def rayleigh_mean(spread, offset=1):
    """Mean spur over carrier at fc - offset x fref, sigma_cof sqrt(pi / 2) / E[C]."""
    harmonic = spread.stages - offset
    if harmonic < 1:
        raise ValueError(f"no spur {offset} harmonics below a carrier at {spread.stages}")
    return coefficient_sigma(spread, harmonic) * math.sqrt(math.pi / 2) / carrier_level(spread)


def monte_carlo(spread, draws, seed, offset=1):
    """Spur over carrier of random lines from the same spread, by the exact Fourier form."""
    spread.check()
    generator = np.random.default_rng(seed)
    count = spread.stages
    period = spread.period
    shape = (draws, count)
    stage_rise = generator.normal(0, spread.stage_rise, shape) if spread.stage_rise else np.zeros(shape)
    stage_fall = generator.normal(0, spread.stage_fall, shape) if spread.stage_fall else np.zeros(shape)
    tap_rise = generator.normal(0, spread.tap_rise, shape) if spread.tap_rise else np.zeros(shape)
    tap_fall = generator.normal(0, spread.tap_fall, shape) if spread.tap_fall else np.zeros(shape)
    static = spread.spe_mean + (generator.normal(0, spread.spe_sigma, (draws, 1))
                                if spread.spe_sigma else np.zeros((draws, 1)))
    index = np.arange(1, count + 1)
    average = stage_rise.mean(axis=1, keepdims=True)
    step = (period + static) / count
    rises = index * step + np.cumsum(stage_rise - average, axis=1) + tap_rise
    falls = (spread.duty * period + index * (step + spread.fall_offset)
             + np.cumsum(stage_fall - average, axis=1) + tap_fall)
    return edge_ratio(period, rises, falls, count, count - offset)
