"""Parameters of the Verilog-A model from the core's small-signal and DC responses."""

import os
import re

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from invref import measure

# ports of the admittance matrix, in the order of the block bench's probes
PORTS = ["inp", "inn", "x1", "out"]
INP, INN, X1, OUT = range(4)

# parameter order of the .param line, with the unit and scale of each printed figure
PARAMETERS = [
    ("gm1", "us", 1e6), ("go1", "us", 1e6), ("c1", "ff", 1e15),
    ("gm3", "us", 1e6), ("c3", "ff", 1e15), ("nvt3", "mv", 1e3),
    ("cc", "ff", 1e15), ("rz", "ohm", 1.0), ("cgd", "ff", 1e15),
    ("gm6", "us", 1e6), ("go2", "us", 1e6), ("c2", "ff", 1e15),
    ("cin", "ff", 1e15), ("cpair", "ff", 1e15),
    ("i5", "ua", 1e6), ("i7", "ua", 1e6), ("nvt6", "mv", 1e3),
    ("vx1", "v", 1.0), ("vout", "v", 1.0),
]

# the capacitances are fitted between these frequencies, the conductances read
# at the first point, which must lie below LOW_LIMIT
BAND = (1e6, 500e6)
LOW_LIMIT = 10e3

# largest rms misfit of a fitted response, relative to its own size. The out
# response misses by about 15 %: M7's gate-drain capacitance moves vbn, which
# adds a real part at out above 100 kHz that the model does not carry.
FIT_LIMIT = 0.25

# the DC laws of M3 and M6 are fitted where their currents stay between these
# shares of their rest currents
LAW_RANGE = (0.05, 2.5)


class ExtractError(Exception):
    pass


# Files written by the block bench

def read_ac(path, count):
    """Read an ngspice wrdata file of `count` complex vectors: frequency and columns."""
    try:
        data = measure.read_table(path, 3 * count, 10)
    except measure.MeasureError as error:
        raise ExtractError(str(error)) from None
    frequency = data[:, 0]
    if np.any(data[:, 0::3] != frequency[:, None]):
        raise ExtractError(f"{path}: the vectors do not share one frequency axis")
    if np.any(np.diff(frequency) <= 0):
        raise ExtractError(f"{path}: frequency does not rise")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def read_sweep(path, count):
    """Read an ngspice wrdata file of a DC sweep: sweep axis and `count` real vectors."""
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ExtractError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2 * count:
        raise ExtractError(f"{path}: {data.shape[0]} rows of {data.shape[1]} fields, expected {2 * count}")
    if not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: non-finite value")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def read_figures(path, names):
    """Read "name = number" lines; every name in `names` must be there exactly once."""
    if not os.path.isfile(path):
        raise ExtractError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match:
                raise ExtractError(f"{path}:{number}: not a 'name = number' line")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ExtractError(f"{path}:{number}: {text} is not a number") from None
            if name in found:
                raise ExtractError(f"{path}:{number}: {name} given twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ExtractError(f"{path}: no value for {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in names):
        raise ExtractError(f"{path}: non-finite value")
    return {name: found[name] for name in names}


# The model's own equations

def compensation_admittance(p, s):
    return s * p["cc"] / (1 + s * p["rz"] * p["cc"])


def mirror_share(p, s):
    """Share of M1's signal current that reaches x1 through the mirror pole."""
    return p["gm3"] / (p["gm3"] + s * p["c3"])


def core_admittance(p, frequency):
    """Small-signal admittance of the model at its ports inp, inn, x1 and out.

    Element [i, j] is the current that leaves port i into the model per volt at
    port j with the other ports held, the internal nodes d3 and xz eliminated.
    """
    s = 2j * np.pi * np.asarray(frequency)
    zero = np.zeros_like(s)
    pair = p["gm1"] * (1 + mirror_share(p, s)) / 2
    coupling = compensation_admittance(p, s) + s * p["cgd"]
    return np.array([
        [s * p["cin"], -s * p["cpair"], zero, zero],
        [-s * p["cpair"], s * p["cpair"], zero, zero],
        [pair, -pair, p["go1"] + s * p["c1"] + coupling, -coupling],
        [zero, zero, p["gm6"] - coupling, p["go2"] + s * p["c2"] + coupling],
    ])


def mirror_admittance(p, frequency):
    return p["gm3"] + 2j * np.pi * np.asarray(frequency) * p["c3"]


def rest_inversion(gm, current, nvt):
    """EKV inversion level q0 at rest, from (1 - exp(-q0))/q0 = gm nvt/current, as the model solves it."""
    ratio = gm * nvt / current
    if not 0 < ratio < 1:
        raise ExtractError(f"gm*nvt/I = {ratio:g}, must lie between 0 and 1")
    q0 = 1 / ratio
    for _ in range(40):
        q0 -= (1 - np.exp(-q0) - ratio * q0) / (np.exp(-q0) - ratio)
    return q0


def ekv_current(drive, gm, current, nvt):
    """Current of a device in the model's EKV law against the rise of its VSG from rest."""
    q0 = rest_inversion(gm, current, nvt)
    z = np.log(np.expm1(q0)) + np.asarray(drive) / (2 * nvt)
    return current * (np.logaddexp(0, z) / q0) ** 2


def fit_slope(drive, current, gm, rest_current, name):
    """nVT of the EKV law that follows a measured DC law, its gm and rest current fixed."""
    drive = np.asarray(drive)
    current = np.asarray(current)
    window = (current > LAW_RANGE[0] * rest_current) & (current < LAW_RANGE[1] * rest_current)
    if window.sum() < 10:
        raise ExtractError(f"fewer than ten points of {name}'s law inside its fitting range")
    ceiling = rest_current / gm

    def error(nvt):
        return float(np.mean(np.log(ekv_current(drive[window], gm, rest_current, nvt) / current[window]) ** 2))

    best = minimize_scalar(error, bounds=(0.2 * ceiling, 0.999 * ceiling), method="bounded",
                           options={"xatol": 1e-7 * ceiling})
    if not 0.21 * ceiling < best.x < 0.99 * ceiling:
        raise ExtractError(f"the slope of {name}'s law ran to its bound ({best.x:g} V)")
    return float(best.x), float(np.sqrt(best.fun))


# Loop of the follower

def follower_loop(frequency, admittance, load, source=5e3):
    """Loop gain with VFB driven and VOUT loaded, as the loop bench breaks it.

    `admittance` is a port matrix in the order of PORTS; VIN sees `source`.
    """
    s = 2j * np.pi * np.asarray(frequency)
    loop = np.empty(len(s), dtype=complex)
    free = [INP, X1, OUT]
    for k in range(len(s)):
        matrix = admittance[:, :, k].copy()
        matrix[INP, INP] += 1 / source
        matrix[OUT, OUT] += s[k] * load
        voltages = np.linalg.solve(matrix[np.ix_(free, free)], -matrix[free, INN])
        loop[k] = -voltages[2]
    return loop


def crossing(frequency, loop):
    """Unity-gain frequency and phase margin of a loop gain that falls through 0 dB once."""
    magnitude = np.abs(loop)
    above = np.flatnonzero(magnitude >= 1)
    if len(above) == 0 or above[-1] == len(loop) - 1 or magnitude[0] < 1:
        raise ExtractError("the loop gain does not cross 0 dB within the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 10:
        raise ExtractError(f"the loop gain starts at {phase[0]:.1f} deg, not in phase")
    k = above[-1]
    share = np.log(magnitude[k]) / np.log(magnitude[k] / magnitude[k + 1])
    hertz = float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))
    return hertz, float(180 + phase[k] + share * (phase[k + 1] - phase[k]))


# Extraction

def misfit(model, measured):
    return float(np.sqrt(np.mean(np.abs(model - measured) ** 2 / np.abs(measured) ** 2)))


def fit(residual, start, names):
    """Least squares in units of the starting guess."""
    start = np.asarray(start, dtype=float)
    result = least_squares(residual, np.ones_like(start), args=(start,), bounds=(0, np.inf),
                           x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ExtractError(f"fit of {', '.join(names)} failed: {result.message}")
    return dict(zip(names, result.x * start))


def extract(frequency, admittance, mirror, rest, laws):
    """Model parameters from the block bench.

    frequency, admittance: the port matrix of the core (PORTS order) over frequency;
    mirror: the admittance at d3; rest: vx1, vout, i5, i7 at the rest point;
    laws: for "m3" and "m6", the rise of VSG from rest and the current at each step.
    Returns the parameters and the misfit of each fitted response.
    """
    frequency = np.asarray(frequency)
    admittance = np.asarray(admittance)
    if admittance.shape != (4, 4, len(frequency)) or len(mirror) != len(frequency):
        raise ExtractError("the responses do not match the frequency axis")
    if frequency[0] > LOW_LIMIT:
        raise ExtractError(f"the sweep starts at {frequency[0]:g} Hz, above {LOW_LIMIT:g} Hz")
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if band.sum() < 10:
        raise ExtractError("fewer than ten points in the fitting band")
    s = 2j * np.pi * frequency
    omega = s.imag
    y = admittance

    # conductances at the lowest frequency
    p = {name: rest[name] for name in ("vx1", "vout", "i5", "i7")}
    p["gm1"] = float((y[X1, INP, 0].real - y[X1, INN, 0].real) / 2)
    p["go1"] = float(y[X1, X1, 0].real)
    p["gm6"] = float(y[OUT, X1, 0].real)
    p["go2"] = float(y[OUT, OUT, 0].real)
    p["gm3"] = float(np.asarray(mirror)[0].real)
    for name in ("gm1", "go1", "gm6", "go2", "gm3", "i5", "i7"):
        if not p[name] > 0:
            raise ExtractError(f"{name} = {p[name]:g} at rest, a stage has the wrong sign")
    if not 0.5 < y[X1, INP, 0].real / -y[X1, INN, 0].real < 2:
        raise ExtractError("the inputs do not drive x1 in opposite senses")

    def stacked(model, keys):
        parts = [(model[key] - y[key])[band] / np.abs(y[key][band]) for key in keys]
        return np.concatenate([np.concatenate([part.real, part.imag]) for part in parts])

    # mirror pole and input capacitance: the transconductance into x1 from
    # either input, and the input currents
    input_keys = [(INP, INP), (INP, INN), (X1, INP), (X1, INN)]

    def input_model(x):
        q = dict(p, c3=x[0], cin=x[1], cpair=x[2])
        full = core_admittance(dict(q, c1=0, cc=0, rz=1, cgd=0, c2=0), frequency)
        return {key: full[key] for key in input_keys}

    def input_residual(x, scale):
        return stacked(input_model(x * scale), input_keys)

    guess_c3 = float(np.median(np.asarray(mirror)[band].imag / omega[band]))
    guess_cin = float(np.median(y[INP, INP][band].imag / omega[band]))
    p.update(fit(input_residual, [guess_c3, guess_cin, guess_cin / 2], ["c3", "cin", "cpair"]))
    if p["cpair"] > p["cin"]:
        raise ExtractError("the coupling to inn exceeds the input capacitance")

    # Cc, Rz and M6's gate-drain coupling, as x1 sees out (the Miller path)
    def miller_model(x):
        q = dict(cc=x[0], rz=x[1], cgd=x[2])
        return {(X1, OUT): -(compensation_admittance(q, s) + s * q["cgd"])}

    def miller_residual(x, scale):
        return stacked(miller_model(x * scale), [(X1, OUT)])

    total = float(np.median(-y[X1, OUT][band].imag / omega[band]))
    p.update(fit(miller_residual, [0.7 * total, 3 / p["gm6"], 0.3 * total], ["cc", "rz", "cgd"]))

    # node capacitances at x1 and out, what the coupling leaves of each
    coupling = compensation_admittance(p, s) + s * p["cgd"]
    for name, key in (("c1", (X1, X1)), ("c2", (OUT, OUT))):
        rest_part = (y[key] - coupling)[band].imag
        weight = 1 / np.abs(y[key][band]) ** 2
        p[name] = float(np.sum(weight * omega[band] * rest_part) / np.sum(weight * omega[band] ** 2))

    # weak-inversion slopes of M3 and M6 from their DC laws
    p["nvt3"], law_m3 = fit_slope(*laws["m3"], p["gm3"], p["i5"] / 2, "M3")
    p["nvt6"], law_m6 = fit_slope(*laws["m6"], p["gm6"], p["i7"], "M6")

    # how well each response is met
    model = core_admittance(p, frequency)
    errors = {}
    for key in input_keys + [(X1, X1), (X1, OUT), (OUT, OUT)]:
        errors[f"{PORTS[key[0]]}_{PORTS[key[1]]}"] = misfit(model[key][band], y[key][band])
    errors["m3_law"] = law_m3
    errors["m6_law"] = law_m6
    for name, _, _ in PARAMETERS:
        if name not in p or not np.isfinite(p[name]):
            raise ExtractError(f"{name} was not extracted")
    for name, value in p.items():
        if name not in ("vx1", "vout") and not value > 0:
            raise ExtractError(f"{name} = {value:g}, must be positive")
    worst = max(errors, key=errors.get)
    if errors[worst] > FIT_LIMIT:
        raise ExtractError(f"the model misses the {worst} response by {errors[worst]:.1%}")
    return p, errors


def param_line(p):
    return ".param " + " ".join(f"{name}={p[name]:.6g}" for name, _, _ in PARAMETERS)
