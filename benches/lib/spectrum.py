"""Tone levels of simulated waveforms"""
import math

import numpy as np

from benches.lib import records

WINDOWS = ("rectangular", "hann")


def tone_amplitudes(time, value, start, fundamental, periods, harmonics, window="rectangular",
                    points_per_period=2048):
    """Peak amplitude of each harmonic of fundamental over a whole number of periods.

    The waveform is interpolated onto a uniform grid from start, so the
    simulator's own time points need not be even. The record must hold a
    whole number of periods of every tone asked for, which puts each
    harmonic exactly on a bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if window not in WINDOWS:
        raise ValueError(f"unknown window {window!r}, expected one of {WINDOWS}")
    if not (isinstance(periods, int) and periods >= 1):
        raise ValueError(f"the record must hold a whole number of periods, not {periods!r}")
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise ValueError(f"fundamental must be positive, not {fundamental!r}")
    stop = start + periods / fundamental
    records.check_record({"time": time, "value": value}, ["value"], start, stop, "waveform")
    count = periods * points_per_period
    bins = [int(harmonic) * periods for harmonic in harmonics]
    if any(harmonic <= 0 or harmonic != int(harmonic) for harmonic in harmonics):
        raise ValueError(f"harmonics must be positive whole numbers: {harmonics}")
    if max(bins) >= count // 2:
        raise ValueError("a harmonic lies above half the sampling rate")

    # resample and window
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, value)
    if window == "hann":
        weights = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    else:
        weights = np.ones(count)
    spectrum = np.fft.rfft(samples * weights)
    return {harmonic: float(2 * abs(spectrum[index]) / weights.sum())
            for harmonic, index in zip(harmonics, bins)}


def spur_ratio(time, value, start, fref, periods, carrier, spur, window="rectangular"):
    """Amplitude of the spur harmonic over that of the carrier harmonic of fref."""
    amplitudes = tone_amplitudes(time, value, start, fref, periods, [carrier, spur], window)
    level = amplitudes[carrier]
    rms = float(np.sqrt(np.mean(np.square(np.asarray(value, dtype=float)))))
    if not level > 1e-3 * rms:
        raise ValueError(f"no carrier at harmonic {carrier}: amplitude {level:.3g} against "
                         f"{rms:.3g} rms")
    return amplitudes[spur] / level


def decibels(ratio):
    if not (math.isfinite(ratio) and ratio > 0):
        raise ValueError(f"amplitude ratio must be positive, not {ratio!r}")
    return 20 * math.log10(ratio)


def mean_ratio_db(ratios):
    """20 log10 of the mean of amplitude ratios, the Rayleigh mean of a seed set."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0:
        raise ValueError("need at least one amplitude ratio")
    if not (np.all(np.isfinite(ratios)) and np.all(ratios > 0)):
        raise ValueError("amplitude ratios must be positive and finite")
    return decibels(float(ratios.mean()))


def worst(ratios):
    """Index and level in dB of the largest amplitude ratio."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0:
        raise ValueError("need at least one amplitude ratio")
    if not (np.all(np.isfinite(ratios)) and np.all(ratios > 0)):
        raise ValueError("amplitude ratios must be positive and finite")
    index = int(np.argmax(ratios))
    return index, decibels(float(ratios[index]))
