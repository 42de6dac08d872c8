#!/usr/bin/env python3
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402

BOLTZMANN = 1.380649e-23
COMPARATOR_DECK = "benches/noise/comparator.sp"
KTC_DECK = "benches/noise/ktc.sp"

# NOISE CONSTRUCTION
# Unit Gaussian samples, linearly interpolated by a PWL current source that is zero outside each
# decision's window. A trrandom source would hold a fine step through the whole 10 ns cycle, several
# times the cost. Every PWL corner is a breakpoint, so the step never exceeds the sample spacing, and
# the samples start LATE_S after the grid so they never meet a clock corner. A sample that stands for
# a spacing h has a deviation of sqrt(S / (2 h)) for a one-sided density S.
# The spacing is FINE_STEP_S while any switch is closing, since the reset switch's time constant on fp
# is about 30 ps, and COARSE_STEP_S after, where the pair integrates for about 0.6 ns. Linear
# interpolation then loses about 3% of the reset's kT/C and 1% of the pair's noise, in rms.
FINE_STEP_S = 4e-12
COARSE_STEP_S = 25e-12
LATE_S = 1.3e-12
# gm and gds are the PSP operating point of each device through one noiseless decision, not a gm/ID
# table, because the pair's current rises from zero as the tail opens (gm/ID about 3.8 at 60 uA a side
# at tt). gamma is 1 rather than the long-channel 2/3, to err high at L of 0.45 and 1 um.
GAMMA = 1.0

# BENCH CLOCK
PERIOD_S = 10e-9
EDGE_S = 5e-9  # first rising edge of the 1.2 V count clock
SAMPLE_S = 9.5e-9  # comp read this long after each edge, half a ns before the next one
WINDOW_LEAD_S = 0.1e-9  # noise starts this long before the first switch opens, 3 time constants of fp's reset
SWITCH_TAIL_S = 0.02e-9  # fine spacing ends this long after the last switch is below 1% of its on value
SPLIT_V = 0.1  # the window ends WINDOW_TAIL_S after x and y part by this much
WINDOW_TAIL_S = 0.1e-9

# LATCH DEVICES
# Each group names the devices of one schematic instance by type, gate net and channel nets, because
# the extracted latch numbers its fingers X0, X1 and so on. The schematic's single instances match the
# same way. A saturated group makes 4kT gamma gm, a switch 4kT g_ch (gds at zero drain voltage).
GROUPS = {
    "xinp": ("saturated", "sg13_hv_pmos", "inp", ("fp", "tail")),
    "xinn": ("saturated", "sg13_hv_pmos", "inn", ("fn", "tail")),
    "xrfp": ("switch", "sg13_hv_nmos", "clkb", ("fp", "vss")),
    "xrfn": ("switch", "sg13_hv_nmos", "clkb", ("fn", "vss")),
    "xn2a": ("saturated", "sg13_hv_nmos", "fn", ("a", "s2")),
    "xn2b": ("saturated", "sg13_hv_nmos", "fp", ("b", "s2")),
    "xra": ("switch", "sg13_hv_pmos", "clk", ("a", "vdda")),
    "xrb": ("switch", "sg13_hv_pmos", "clk", ("b", "vdda")),
    "xrx": ("switch", "sg13_hv_pmos", "clk", ("x", "vdda")),
    "xry": ("switch", "sg13_hv_pmos", "clk", ("y", "vdda")),
}
# Both halves of a pair get the mean of their two envelopes, so the noise does not lean toward the
# side that won the noiseless decision.
MIRRORS = [("xinp", "xinn"), ("xrfp", "xrfn"), ("xn2a", "xn2b"), ("xra", "xrb"), ("xrx", "xry")]
LATCH_PATH = "xcmp.xlat"
LATCH_PORTS = {"vdda": "vdda", "vss": "0"}

# S-CURVE
# Seven levels at SPACING_SIGMA of a first guess of sigma around the trip point. The guess is the
# earlier schematic S-curve, 0.55 mV at the latch's input at 27 C, scaled with sqrt(T) and referred
# through the preamp's gain from this bench. It only places the levels.
LEVELS = 7
SPACING_SIGMA = 0.7
GUESS_LATCH_V = 0.55e-3
DECISIONS = 40
SEED = 20261
TRIP_SPAN_V = 2e-3
TRIP_RESOLUTION_V = 20e-6
TRIP_DECISIONS = 3


# DEVICES IN THE NETLIST

def latch_devices(text):
    """Instance names of each group inside the latch's subcircuit, found by type and nets."""
    body = re.search(r"^\.subckt\s+latch\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ValueError("no latch subcircuit in the netlist")
    found = {name: [] for name in GROUPS}
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        name, drain, gate, source, _, model = [word.lower() for word in words[:6]]
        for group, (_, kind, gate_net, channel) in GROUPS.items():
            if model == kind and gate == gate_net and {drain, source} == set(channel):
                found[group].append(name)
    missing = [group for group, names in found.items() if not names]
    if missing:
        raise ValueError(f"no devices for {', '.join(missing)} in the latch")
    return found


def node(net):
    return LATCH_PORTS.get(net, f"{LATCH_PATH}.{net}")


def device_vector(name, model, quantity):
    return f"@n.{LATCH_PATH}.{name}.n{model}[{quantity}]"


# NOISE SOURCES

def conductance(kind, gm, gds):
    """Noise conductance, S/(4kT), of one group."""
    if kind == "saturated":
        return GAMMA * np.asarray(gm)
    if kind == "switch":
        return np.asarray(gds)
    raise ValueError(f"unknown device kind {kind!r}")


def window_grid(start, switched, stop):
    """Sample times of one window, fine up to switched and coarse after, and the spacing each stands for."""
    if not start < switched <= stop:
        raise ValueError(f"the window from {start:g} through {switched:g} to {stop:g} s is out of order")
    fine = start + FINE_STEP_S * np.arange(int(math.ceil((switched - start) / FINE_STEP_S)) + 1)
    coarse = fine[-1] + COARSE_STEP_S * np.arange(1, int(math.ceil((stop - fine[-1]) / COARSE_STEP_S)) + 1)
    times = np.concatenate([fine, coarse]) + LATE_S
    spacing = np.gradient(times) if times.size > 1 else np.array([FINE_STEP_S])
    return times, spacing


def current_samples(rng, envelope, spacing, kelvin):
    """One window of noise current: unit Gaussians scaled to 4kT times the envelope's conductance."""
    envelope = np.asarray(envelope, dtype=float)
    spacing = np.asarray(spacing, dtype=float)
    if envelope.ndim != 1 or envelope.shape != spacing.shape:
        raise ValueError("envelope and spacing must be series of one length")
    if not np.all(np.isfinite(envelope)) or np.any(envelope < 0):
        raise ValueError("the conductance envelope must be finite and not negative")
    if not np.all(np.isfinite(spacing)) or np.any(spacing <= 0):
        raise ValueError("the sample spacing must be positive")
    density = 4 * BOLTZMANN * kelvin * envelope
    values = rng.standard_normal(envelope.size) * np.sqrt(density / (2 * spacing))
    values[0] = values[-1] = 0.0
    return values


def pwl_source(name, plus, minus, times, values, per_line=8):
    pairs = [f"{time:.7e} {value:.5e}" for time, value in zip(times, values)]
    lines = [f"{name} {plus} {minus} pwl(0 0"]
    lines += ["+ " + " ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return lines + ["+ )"]


def noise_sources(shape, edges, kelvin, rng, nets):
    """PWL current sources, one for each group, with a fresh window at every edge."""
    lines = []
    for group, envelope in shape["envelopes"].items():
        times = np.concatenate([edge + shape["offsets"] for edge in edges])
        values = np.concatenate([current_samples(rng, envelope, shape["spacing"], kelvin) for _ in edges])
        plus, minus = nets[group]
        lines += pwl_source(f"inoise_{group}", plus, minus, times, values)
    return lines


def sampled_variance(samples):
    """Variance of samples taken across identical copies, each cycle about its own mean."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or samples.shape[1] < 2:
        raise ValueError("at least two copies and two cycles are needed")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the samples hold NaN or infinite values")
    deviation = samples - samples.mean(axis=0)
    copies = samples.shape[0]
    return float(np.mean(deviation ** 2) * copies / (copies - 1))


# PROBIT FIT

def normal_cdf(x):
    return 0.5 * (1.0 + np.vectorize(math.erf)(np.asarray(x, dtype=float) / math.sqrt(2.0)))


def probit(levels, ones, totals):
    """Maximum-likelihood Gaussian threshold from decision counts.

    The probability of a one is Phi((v - mu) / sigma). Returns mu and sigma with their standard
    errors from the inverse of the Fisher information. Decisions that fall as the input rises, too
    few levels, or counts that do not fit their totals are errors.
    """
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones, dtype=float)
    totals = np.asarray(totals, dtype=float)
    if not (levels.ndim == ones.ndim == totals.ndim == 1) or not (levels.size == ones.size == totals.size):
        raise ValueError("levels, ones and totals must be series of one length")
    if levels.size < 4:
        raise ValueError(f"{levels.size} levels, at least 4 wanted")
    for name, array in (("levels", levels), ("ones", ones), ("totals", totals)):
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} holds NaN or infinite values")
    if np.any(totals < 1) or np.any(ones < 0) or np.any(ones > totals) \
            or np.any(ones != np.round(ones)) or np.any(totals != np.round(totals)):
        raise ValueError("counts must be whole numbers with 0 <= ones <= totals and totals >= 1")
    if np.unique(levels).size != levels.size:
        raise ValueError("a level repeats")
    fraction = ones / totals
    if not (np.any(fraction < 1) and np.any(fraction > 0)):
        raise ValueError("every decision went one way, so the levels miss the trip point")

    centre, scale = levels.mean(), levels.std()
    x = (levels - centre) / scale
    # Start from a least-squares line through the empirical probits, then Newton on the likelihood.
    clipped = np.clip(fraction, 0.5 / totals, 1 - 0.5 / totals)
    target = np.array([_inverse_cdf(p) for p in clipped])
    slope, intercept = np.polyfit(x, target, 1)
    if slope <= 0:
        raise ValueError("the decisions fall as the input rises")
    theta = np.array([intercept, slope])
    design = np.column_stack([np.ones_like(x), x])
    for _ in range(100):
        eta = design @ theta
        p = np.clip(normal_cdf(eta), 1e-12, 1 - 1e-12)
        density = np.exp(-eta ** 2 / 2) / math.sqrt(2 * math.pi)
        weight = totals * density ** 2 / (p * (1 - p))
        gradient = design.T @ (density * (ones - totals * p) / (p * (1 - p)))
        information = design.T @ (weight[:, None] * design)
        change = np.linalg.solve(information, gradient)
        theta = theta + change
        if abs(theta[1]) > 1e3:
            raise ValueError("the fit does not converge: the levels separate ones from zeros")
        if np.max(np.abs(change)) < 1e-10:
            break
    else:
        raise ValueError("the fit does not converge")
    intercept, slope = theta
    if slope <= 0:
        raise ValueError("the decisions fall as the input rises")
    covariance = np.linalg.inv(information)
    sigma = scale / slope
    mu = centre - intercept * scale / slope
    # Delta method for mu = c - a s / b and sigma = s / b
    jacobian_mu = np.array([-scale / slope, intercept * scale / slope ** 2])
    jacobian_sigma = np.array([0.0, -scale / slope ** 2])
    return {"mu": float(mu), "sigma": float(sigma),
            "mu_err": float(math.sqrt(jacobian_mu @ covariance @ jacobian_mu)),
            "sigma_err": float(math.sqrt(jacobian_sigma @ covariance @ jacobian_sigma))}


def _inverse_cdf(p):
    low, high = -10.0, 10.0
    for _ in range(80):
        middle = (low + high) / 2
        if 0.5 * (1 + math.erf(middle / math.sqrt(2))) < p:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# DECKS

def edges(count):
    return EDGE_S + PERIOD_S * np.arange(count)


def comparator_deck(header, netlist, level, difference, control, extra=()):
    params = [f".param vcm={level:.9g} vdiff={difference:.9g}", *extra, ".control", *control, ".endc"]
    return model_fit.compose(COMPARATOR_DECK, header, netlist, params)


def decisions(path, cycles, vddd):
    """comp at each sample instant, 1 or 0; a level between the logic thresholds is an error."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise RuntimeError(f"no waveform in {path}")
    instants = edges(cycles) + SAMPLE_S
    if data[-1, 0] < instants[-1]:
        raise RuntimeError(f"the run in {path.parent} stopped at {data[-1, 0]:g} s")
    level = np.interp(instants, data[:, 0], data[:, 1])
    undecided = (level > 0.2 * vddd) & (level < 0.8 * vddd)
    if np.any(undecided):
        raise RuntimeError(f"comp undecided at cycles {np.flatnonzero(undecided).tolist()} in {path.parent}")
    return (level > 0.5 * vddd).astype(int)


def decision_run(folder, label, header, netlist, level, difference, cycles, vddd, noise_lines=()):
    run = folder / label
    run.mkdir(parents=True, exist_ok=True)
    extra = []
    if noise_lines:
        (run / "noise.spice").write_text("\n".join(noise_lines) + "\n")
        extra = [".include noise.spice"]
    stop = EDGE_S + PERIOD_S * cycles
    control = ["save comp", f"tran 0.1n {stop:.6g} 0 0.2n", "wrdata comp.txt v(comp)"]
    model_fit.run_spice(run, comparator_deck(header, netlist, level, difference, control, extra), label)
    return decisions(run / "comp.txt", cycles, vddd)


# PREAMP AND ENVELOPE RUNS

def preamp_response(folder, header, netlist, level):
    """DC gain and -3 dB frequency of the preamp, latch in reset, from an AC run of the bench."""
    run = folder / "preamp"
    control = ["ac dec 40 1k 10g",
               "let preamp_gain = abs(v(xcmp.outp) - v(xcmp.outn))/abs(v(inp) - v(inn))",
               "wrdata gain.txt preamp_gain"]
    model_fit.run_spice(run, comparator_deck(header, netlist, level, 0.0, control), "preamp AC")
    data = np.loadtxt(run / "gain.txt")
    return gain_and_pole(data[:, 0], data[:, 1])


def gain_and_pole(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 1:
        raise RuntimeError("the preamp shows no gain")
    corner = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < corner)
    if below.size == 0 or below[0] == 0:
        raise RuntimeError("the preamp's gain does not fall by 3 dB in the swept band")
    index = below[0]
    pole = math.exp(np.interp(math.log(corner), np.log(magnitude[[index, index - 1]]),
                              np.log(frequency[[index, index - 1]])))
    return float(magnitude[0]), float(pole)


def envelope_run(folder, header, netlist, level, difference, devices, cycle=2):
    """Each group's noise conductance over one noiseless decision, and the window where it counts.

    The window opens WINDOW_LEAD_S before the first switch's conductance halves and closes
    WINDOW_TAIL_S after x and y part by SPLIT_V.
    """
    run = folder / "envelope"
    flat = [device_vector(name, GROUPS[group][1], quantity)
            for group, names in devices.items() for name in names for quantity in ("gm", "gds")]
    stop = EDGE_S + PERIOD_S * (cycle + 1)
    control = ["save " + " ".join([f"{LATCH_PATH}.x", f"{LATCH_PATH}.y"] + flat),
               f"tran 0.1n {stop:.6g} 0 0.02n",
               "wrdata envelope.txt " + " ".join([f"v({LATCH_PATH}.x)", f"v({LATCH_PATH}.y)"] + flat)]
    model_fit.run_spice(run, comparator_deck(header, netlist, level, difference, control), "envelope")

    data = np.loadtxt(run / "envelope.txt")
    time, columns = data[:, 0], data[:, 1::2]
    conductances, position = {}, 2
    for group, names in devices.items():
        gm = columns[:, position:position + 2 * len(names):2].sum(axis=1)
        gds = columns[:, position + 1:position + 2 * len(names):2].sum(axis=1)
        conductances[group] = conductance(GROUPS[group][0], gm, gds)
        position += 2 * len(names)
    edge = EDGE_S + cycle * PERIOD_S
    return window(time, columns[:, 0], columns[:, 1], conductances, edge)


def window(time, x, y, conductances, edge):
    inside = (time >= edge) & (time <= edge + PERIOD_S / 2)
    before = time <= edge
    opened, closed = [], []
    for group, (kind, *_) in GROUPS.items():
        if kind != "switch":
            continue
        values = conductances[group]
        on = values[before].max() if np.any(before) else 0.0
        half = np.flatnonzero(inside & (values < on / 2))
        off = np.flatnonzero(inside & (values < on / 100))
        if on <= 0 or half.size == 0 or off.size == 0:
            raise RuntimeError(f"{group} does not open after the clock edge")
        opened.append(time[half[0]])
        closed.append(time[off[0]])
    split = np.flatnonzero(inside & (np.abs(x - y) > SPLIT_V))
    start = min(opened) - edge - WINDOW_LEAD_S
    switched = max(closed) - edge + SWITCH_TAIL_S
    stop = max((time[split[0]] - edge if split.size else PERIOD_S / 2) + WINDOW_TAIL_S, switched)
    offsets, spacing = window_grid(start, switched, stop)
    envelopes = {group: np.interp(edge + offsets, time, values) for group, values in conductances.items()}
    for first, second in MIRRORS:
        mean = (envelopes[first] + envelopes[second]) / 2
        envelopes[first], envelopes[second] = mean, mean.copy()
    return {"offsets": offsets, "spacing": spacing, "envelopes": envelopes,
            "window_ns": (start * 1e9, switched * 1e9, stop * 1e9)}


def supply(header, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise RuntimeError(f"no {name} in {header}")
    return float(match.group(1))


# TRIP POINT

def trip_point(folder, header, netlist, level, vddd, skip):
    """Noiseless bisection on the comparator's input difference, by the last decisions of short runs."""
    cycles = skip + TRIP_DECISIONS
    runs = [0]

    def high(difference):
        runs[0] += 1
        made = decision_run(folder / "trip", f"run{runs[0]}", header, netlist, level, difference, cycles, vddd)
        return made[skip:].mean() > 0.5

    low, top = -TRIP_SPAN_V, TRIP_SPAN_V
    if high(low) or not high(top):
        raise RuntimeError(f"the comparator does not switch between {low * 1e3:g} and {top * 1e3:g} mV")
    while top - low > TRIP_RESOLUTION_V:
        middle = (low + top) / 2
        if high(middle):
            top = middle
        else:
            low = middle
    return (low + top) / 2, runs[0]


# LATCH TERM

def latch_term(folder, header, netlist, kelvin, level, workers=2, pending=None, decisions=DECISIONS):
    """Latch noise at the comparator's input from an S-curve of the whole comparator at one level.

    pending, a future of the caller's own simulation, is waited for before the S-curve's workers
    start, so no more than the workers run at once.
    """
    folder = Path(folder) / "latch_noise"
    vddd = supply(header, "vddd")
    devices = latch_devices(Path(netlist).read_text())

    # The first decisions wait five time constants of the preamp's pole after the operating point.
    gain, pole = preamp_response(folder, header, netlist, level)
    skip = 1 + int(math.ceil(5 / (2 * math.pi * pole) / PERIOD_S))
    trip, trip_runs = trip_point(folder, header, netlist, level, vddd, skip)
    spacing = SPACING_SIGMA * GUESS_LATCH_V * math.sqrt(kelvin / 300.15) / gain
    shape = envelope_run(folder, header, netlist, level, trip + spacing, devices)

    nets = {group: (node(GROUPS[group][3][0]), node(GROUPS[group][3][1])) for group in GROUPS}
    differences = trip + spacing * (np.arange(LEVELS) - (LEVELS - 1) / 2)
    counted = edges(skip + decisions)[skip:]

    def point(index):
        rng = np.random.default_rng([SEED, index])
        lines = noise_sources(shape, counted, kelvin, rng, nets)
        made = decision_run(folder, f"level{index}", header, netlist, level, differences[index],
                            skip + decisions, vddd, lines)
        return int(made[skip:].sum())

    if pending is not None:
        pending.result()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        ones = list(pool.map(point, range(LEVELS)))
    fit = probit(differences, ones, [decisions] * LEVELS)
    return {"level_v": level, "trip_v": trip, "trip_runs": trip_runs, "gain": gain,
            "pole_hz": pole, "window_ns": shape["window_ns"], "skip": skip,
            "differences": differences, "ones": ones, "fit": fit,
            "latch_uv": fit["sigma"] * 1e6, "latch_uv_err": fit["sigma_err"] * 1e6,
            "latch_input_uv": fit["sigma"] * gain * 1e6,
            "latch_input_uv_err": fit["sigma_err"] * gain * 1e6}


# CONSTRUCTION CHECK

KTC_COPIES = 50
KTC_CYCLES = 40
KTC_SEED = 7


def ktc_check(folder, header, netlist, kelvin):
    """kT/C of copies of the latch's reset switch and a capacitor, by the same noise construction."""
    folder = Path(folder) / "ktc"
    probe = folder / "probe"
    control = ["ac lin 1 1meg 1meg", "let probe_f = 1/(2*pi*1e6*abs(v(off)))", "echo probe_f = $&probe_f",
               "save @n.xprobe.xs.nsg13_hv_nmos[gds]",
               "tran 0.1n 25n 0 0.02n", "wrdata envelope.txt @n.xprobe.xs.nsg13_hv_nmos[gds]"]
    text = model_fit.compose(KTC_DECK, header, netlist, [".control", *control, ".endc"])
    log = model_fit.run_spice(probe, text, "kT/C probe")
    match = re.search(r"^probe_f = (\S+)", log, re.MULTILINE)
    if not match:
        raise RuntimeError(f"the kT/C probe printed no capacitance, see {probe / 'run.log'}")
    capacitance = float(match.group(1))
    data = np.loadtxt(probe / "envelope.txt")
    time, gds = data[:, 0], data[:, 1]
    edge = EDGE_S + PERIOD_S  # the switch opens at the rising edge of the count clock
    on = gds[(time > edge - 2e-9) & (time < edge - 1e-9)].mean()
    opened = np.flatnonzero((time > edge - 2e-9) & (gds < on / 2))
    if on <= 0 or opened.size == 0:
        raise RuntimeError("the check's switch does not open")
    closed = np.flatnonzero((time > edge - 2e-9) & (gds < on / 100))
    start = time[opened[0]] - edge - WINDOW_LEAD_S
    switched = time[closed[0]] - edge + SWITCH_TAIL_S
    offsets, spacing = window_grid(start, switched, switched)
    envelope = np.interp(edge + offsets, time, gds)

    rng = np.random.default_rng(KTC_SEED)
    cycle_edges = edges(KTC_CYCLES + 1)[1:]
    copies = [f"xcell{index} hold{index} gate cell" for index in range(KTC_COPIES)]
    sources = []
    for index in range(KTC_COPIES):
        times = np.concatenate([edge_time + offsets for edge_time in cycle_edges])
        values = np.concatenate([current_samples(rng, envelope, spacing, kelvin) for _ in cycle_edges])
        sources += pwl_source(f"inoise{index}", f"hold{index}", "0", times, values)
    instants = cycle_edges + 3e-9
    stop = cycle_edges[-1] + 4e-9
    control = ["save " + " ".join(f"hold{index}" for index in range(KTC_COPIES)),
               f"tran 0.1n {stop:.6g} 0 0.2n",
               "wrdata holds.txt " + " ".join(f"v(hold{index})" for index in range(KTC_COPIES))]
    run = folder / "copies"
    run.mkdir(parents=True, exist_ok=True)
    (run / "copies.spice").write_text("\n".join(copies + sources) + "\n")
    text = model_fit.compose(KTC_DECK, header, netlist, [".include copies.spice", ".control", *control, ".endc"])
    model_fit.run_spice(run, text, "kT/C copies")
    data = np.loadtxt(run / "holds.txt")
    samples = np.array([np.interp(instants, data[:, 0], data[:, 2 * index + 1]) for index in range(KTC_COPIES)])
    measured = sampled_variance(samples)
    expected = BOLTZMANN * kelvin / capacitance
    return {"capacitance_f": capacitance, "expected_uv": math.sqrt(expected) * 1e6,
            "measured_uv": math.sqrt(measured) * 1e6, "error_pct": 100 * (measured / expected - 1),
            "samples": samples.size}
