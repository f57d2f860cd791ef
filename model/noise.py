"""Random jitter estimate"""
import math
from pathlib import Path

import numpy as np

F_LOW = 1e6
F_HIGH = 400e6
GRID_POINTS = 400
TAPS = (1, 2, 3, 4, 5)
WAVES = ("rise", "fall")
GROUPS = {"line": ("stage", "tap"), "bias": ("bias", "pump"), "comb": ("comb",)}
FIT_BAND = (1e3, 1e9)


class NoiseError(RuntimeError):
    pass


# loop transfer

def loop_transfer(f, k, fref):
    """H = K / (z - 1 + K) of the sampled first-order loop, z = exp(j 2 pi f / fref)."""
    if not (math.isfinite(k) and 0 < k <= 1):
        raise NoiseError(f"loop gain K must lie in (0, 1], not {k!r}")
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / fref)
    return k / (z - 1 + k)


def frequency_grid(low=F_LOW, high=F_HIGH, points=GRID_POINTS):
    return np.geomspace(low, high, points)


def integrate_jitter(f, psd, low=F_LOW, high=F_HIGH):
    """RMS time jitter in seconds of a one-sided time PSD (s^2/Hz) from low to high."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise NoiseError("the spectrum needs matching frequency and density arrays")
    if np.any(np.diff(f) <= 0) or np.any(~np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("the spectrum must rise in frequency and hold finite, positive densities")
    if f[0] > low * 1.0001 or f[-1] < high * 0.9999:
        raise NoiseError(f"the spectrum spans {f[0]:.3g} to {f[-1]:.3g} Hz, not "
                         f"{low:.3g} to {high:.3g} Hz")
    inside = (f >= low) & (f <= high)
    return float(math.sqrt(np.trapezoid(psd[inside], f[inside])))


def white_density(variance, fref):
    """One-sided density of a sequence with this variance a cycle, flat to fref / 2."""
    return 2 * variance / fref


def fit_spectrum(f, density, band=FIT_BAND):
    """Flicker F and white B of a current density S = F / f + B (A^2/Hz), in relative terms."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (f >= band[0]) & (f <= band[1])
    if inside.sum() < 3:
        raise NoiseError(f"fewer than three spectrum points from {band[0]:.3g} to {band[1]:.3g} Hz")
    f, density = f[inside], density[inside]
    if np.any(density <= 0):
        raise NoiseError("a noise density is zero or negative")
    rows = np.column_stack((1 / f / density, 1 / density))
    (flicker, white), *_ = np.linalg.lstsq(rows, np.ones_like(f), rcond=None)
    return max(float(flicker), 0.0), max(float(white), 0.0)


# sensitivities

def sensitivity_integrals(offsets, gammas, white, flicker):
    """Variance a cycle and flicker gain of one transition.

    offsets are kick times (s) about the node's crossing, gammas the edge
    shift per charge (s/C) at each, white and flicker the node's current
    noise S = flicker / f + white at each kick's bias point. The window is
    taken as closed by zero one spacing beyond its end kicks.
    """
    order = np.argsort(offsets)
    offsets = np.asarray(offsets, dtype=float)[order]
    gammas = np.asarray(gammas, dtype=float)[order]
    white = np.asarray(white, dtype=float)[order]
    flicker = np.asarray(flicker, dtype=float)[order]
    if offsets.size < 3:
        raise NoiseError("fewer than three kicks across a transition")
    spacing = float(np.median(np.diff(offsets)))
    if not spacing > 0:
        raise NoiseError("kicks of one transition share a time")
    times = np.concatenate(([offsets[0] - spacing], offsets, [offsets[-1] + spacing]))

    def closed(values):
        return np.concatenate(([0.0], values, [0.0]))

    variance = 0.5 * np.trapezoid(closed(gammas ** 2 * white), times)
    gain = np.trapezoid(closed(gammas * np.sqrt(flicker)), times)
    return float(variance), float(gain)


def interpolate_points(points, voltage):
    """White and flicker density at a node voltage from DC points (voltage, white, flicker)."""
    points = sorted(points)
    volts = np.array([point[0] for point in points])
    white = np.interp(voltage, volts, [point[1] for point in points])
    flicker = np.interp(voltage, volts, [point[2] for point in points])
    return float(white), float(flicker)


# loop and output edges

def slot_psd(f, k, fref, tap, wave, sources):
    """Time PSD terms, by source, of the output edge from one tap and wave.

    sources maps a name to a one-sided PSD array on f: stage0 .. stage5 and
    tap0 .. tap5 for each wave (suffix _rise or _fall), comb_rise,
    comb_fall, bias (delay noise of the line) and pump (charge noise as
    time). The detector compares the rising edges of t0 and t5, so the loop
    removes the rising wave's line noise, and a correction y moves tap k by
    (k + 1) / 5 y because stage 0 lies before t0.
    """
    h = loop_transfer(f, k, fref)
    share = (tap + 1) / 5
    terms = {}

    def add(name, coefficient):
        if name in sources:
            terms[name] = terms.get(name, 0) + np.abs(coefficient) ** 2 * sources[name]

    for stage in range(6):
        own = 1.0 if stage <= tap else 0.0
        add(f"stage{stage}_{wave}", own - (share * h if wave == "rise" and stage >= 1 else 0))
        if wave == "fall" and stage >= 1:
            add(f"stage{stage}_rise", -share * h)
    add(f"tap{tap}_{wave}", 1.0 - (share * h if wave == "rise" and tap == 5 else 0))
    if not (wave == "rise" and tap == 5):
        add("tap5_rise", -share * h)
    add("tap0_rise", share * h)
    add(f"comb_{wave}", 1.0)
    add("bias", share * (1 - h))
    add("pump", share * h)
    return terms


def jitter_by_group(f, k, fref, sources, taps=TAPS):
    """RMS jitter of each wave's output edges, in total and by source group."""
    result = {}
    for wave in WAVES:
        groups = {name: [] for name in GROUPS}
        totals = []
        spectra = {name: np.zeros_like(f) for name in GROUPS}
        for tap in taps:
            terms = slot_psd(f, k, fref, tap, wave, sources)
            total = np.zeros_like(f)
            for group, kinds in GROUPS.items():
                part = sum((psd for name, psd in terms.items() if name.startswith(kinds)),
                           np.zeros_like(f))
                groups[group].append(integrate_jitter(f, part) ** 2)
                spectra[group] += part / len(taps)
                total += part
            totals.append(integrate_jitter(f, total) ** 2)
        result[wave] = {"total": math.sqrt(np.mean(totals)),
                        **{group: math.sqrt(np.mean(values)) for group, values in groups.items()},
                        "spectra": spectra}
    return result


def worst_case(cases):
    """The case with the largest total jitter from a list of (label, jitter dict) pairs."""
    if not cases:
        raise NoiseError("no jitter case to judge")
    return max(cases, key=lambda case: case[1]["total"])


def fold(f, f_spectrum, density, fref, filter_time):
    """Density of a continuous noise sampled once a cycle, after averaging over filter_time."""
    log_f = np.log(f_spectrum)
    log_s = np.log(density)

    def at(x):
        x = np.asarray(x, dtype=float)
        inside = (x >= f_spectrum[0]) & (x <= f_spectrum[-1])
        value = np.exp(np.interp(np.log(np.clip(x, f_spectrum[0], f_spectrum[-1])), log_f, log_s))
        return np.where(inside, value, 0.0) * np.sinc(x * filter_time) ** 2

    total = at(f)
    image = 1
    while image * fref - fref / 2 < f_spectrum[-1]:
        total = total + at(image * fref - f) + at(image * fref + f)
        image += 1
    return total


# estimate

def transition_psd(f, fref, transition):
    """Time PSD of one node's transition, from its kicks and the device noise along the edge.

    transition holds the kick offsets (s) about the crossing, the shift per
    charge at each (gammas, s/C), the node voltage at each kick and the DC
    points (voltage, white, flicker) of the node's current noise on that edge.
    Returns the PSD and the rms per cycle and flicker jitter of the node in s.
    """
    densities = [interpolate_points(transition["points"], voltage)
                 for voltage in transition["voltages"]]
    variance, gain = sensitivity_integrals(
        transition["offsets"], transition["gammas"],
        [density[0] for density in densities], [density[1] for density in densities])
    psd = white_density(variance, fref) + gain ** 2 / f
    return psd, math.sqrt(variance), gain * math.sqrt(math.log(F_HIGH / F_LOW))


def random_jitter(transitions, bias_spectrum, pump_spectrum, loop, fref=800e6):
    """Random jitter of the output edges from 1 to 400 MHz, worst of both gains and waves.

    transitions lists the kicked nodes of the line, taps, combiner and buffer
    with their class (stage, tap or comb) and wave (see transition_psd).
    bias_spectrum is the bias noise referred to vctrl and pump_spectrum the
    pump's current noise with both switches on, each as (f, density). loop
    holds the loop gains ("k", one a side), their pump currents ("current",
    A), the line's delay gain ("kv", s/V) and the PFD overlap ("overlap", s).
    """
    period = 1 / fref
    f = frequency_grid()
    psd = {kind: {wave: 0.0 for wave in WAVES} for kind in ("stage", "tap", "comb")}
    table = []
    for transition in transitions:
        node_psd, sigma, flicker = transition_psd(f, fref, transition)
        wave = transition["wave"]
        psd[transition["class"]][wave] = psd[transition["class"]][wave] + node_psd
        table.append({"node": transition["node"], "wave": wave, "edge": transition["edge"],
                      "sigma_ps": sigma * 1e12, "flicker_ps": flicker * 1e12})

    # bias as delay noise, pump charge during the overlap as time
    bias_psd = loop["kv"] ** 2 * fold(f, *bias_spectrum, fref, period)
    pump_flicker, pump_white = fit_spectrum(*pump_spectrum)
    overlap = loop["overlap"]
    charge_psd = white_density(pump_white / 2 * overlap, fref) + overlap ** 2 * pump_flicker / f

    # worst of both loop gains and both waves
    cases = []
    for k, current in zip(loop["k"], loop["current"]):
        sources = {"bias": bias_psd, "pump": charge_psd / current ** 2}
        for wave in WAVES:
            for index in range(6):
                sources[f"stage{index}_{wave}"] = psd["stage"][wave]
                sources[f"tap{index}_{wave}"] = psd["tap"][wave]
            sources[f"comb_{wave}"] = psd["comb"][wave]
        result = jitter_by_group(f, k, fref, sources)
        for wave in WAVES:
            cases.append(((k, wave), result[wave]))
    (k, wave), worst = worst_case(cases)

    # pump alone, at the worst case
    current = loop["current"][loop["k"].index(k)]
    pump_only = jitter_by_group(f, k, fref, {"pump": charge_psd / current ** 2})[wave]["bias"]

    figures = {"rj_ps": worst["total"] * 1e12, "rj_line_ps": worst["line"] * 1e12,
               "rj_bias_ps": worst["bias"] * 1e12, "rj_comb_ps": worst["comb"] * 1e12,
               "rj_pump_ps": pump_only * 1e12, "rj_k": k, "rj_wave_fall": float(wave == "fall")}
    record = {"k": k, "wave": wave, "nodes": table, "frequency": f.tolist(),
              "spectra": {group: worst["spectra"][group].tolist() for group in GROUPS}}
    return figures, record


def phase_noise_dbc(f, time_psd, fout):
    """Single-sideband phase noise in dBc/Hz of a clock at fout from a one-sided time PSD."""
    return 10 * np.log10((2 * np.pi * fout) ** 2 * np.asarray(time_psd) / 2)


def plot(record, path, fref=800e6):
    """Phase noise of the output by source group, as estimated, into a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.array(record["frequency"])
    labels = {"line": "line (stages and taps)", "bias": "bias and pump",
              "comb": "combiner and buffer"}
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    total = np.zeros_like(f)
    for group, label in labels.items():
        psd = np.array(record["spectra"][group])
        total += psd
        axes.semilogx(f, phase_noise_dbc(f, psd, 5 * fref), label=label)
    axes.semilogx(f, phase_noise_dbc(f, total, 5 * fref), "k", label="total")
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Estimated phase noise at {record['corner']} "
                   f"(rj {record['figures']['rj_ps']:.2f} ps, 1 to 400 MHz)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.99, 0.01, "generated by make noise-plot", ha="right", va="bottom", fontsize=6)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
