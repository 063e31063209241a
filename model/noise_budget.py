#!/usr/bin/env python3
# Lawtick jitter noise budget

import bisect
import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (10e3, 125e6)

REQUIRED = {
    "corner": str, "temp_c": float, "f0_hz": float, "fref_hz": float,
    "g": float, "kp": float, "ki": float, "delay": int,
    "alpha": float, "vn_v": float, "slope_v_s": float,
    "current_a": float, "capacitance_f": float, "kdco_hz": float,
    "tau_s": float, "thresholds_s": list, "bias_relative_density": list,
    "fine_target": float, "reference_s": float, "divider_s": float, "gate_s": float,
    "seed": int, "cycles": int,
}


def read_input(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            if "=" not in line:
                raise ValueError(f"{path}:{number}: no '=' in '{line}'")
            key, text = (part.strip() for part in line.split("=", 1))
            if key not in REQUIRED:
                raise ValueError(f"{path}:{number}: unknown key '{key}'")
            kind = REQUIRED[key]
            try:
                if kind is list:
                    values[key] = [float(word) for word in text.split()]
                elif kind is int:
                    values[key] = int(text)
                elif kind is float:
                    values[key] = float(text)
                else:
                    values[key] = text
            except ValueError:
                raise ValueError(f"{path}:{number}: '{text}' is not a {kind.__name__} for {key}") from None
            if kind is float and not math.isfinite(values[key]):
                raise ValueError(f"{path}:{number}: {key} is {text}")
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for key in ("f0_hz", "fref_hz", "g", "kp", "slope_v_s", "current_a", "capacitance_f", "tau_s", "cycles"):
        if values[key] <= 0:
            raise ValueError(f"{path}: {key} must be positive")
    for key in ("ki", "vn_v", "kdco_hz", "reference_s", "divider_s", "gate_s", "delay"):
        if values[key] < 0:
            raise ValueError(f"{path}: {key} must not be negative")
    curve = values["bias_relative_density"]
    if len(curve) < 4 or len(curve) % 2:
        raise ValueError(f"{path}: bias_relative_density needs pairs of frequency and density")
    frequency = np.array(curve[0::2])
    if np.any(np.diff(frequency) <= 0) or np.any(np.array(curve[1::2]) < 0):
        raise ValueError(f"{path}: bias_relative_density frequencies must rise and densities be positive")
    if frequency[0] > BAND[0] or frequency[-1] < BAND[1]:
        raise ValueError(f"{path}: bias_relative_density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not the band")
    if len(values["thresholds_s"]) != 16 or np.any(np.diff(values["thresholds_s"]) < 0):
        raise ValueError(f"{path}: thresholds_s needs 16 rising TDC thresholds")
    return values


# Loop transfers of the sampled PI loop, z^-1 = exp(-j 2 pi f / fref)
def loop_gain(values, f):
    zinv = np.exp(-2j * np.pi * f / values["fref_hz"])
    integrator = 1.0 / (1.0 - zinv)
    return values["g"] * (values["kp"] + values["ki"] * integrator) * zinv ** (2 + values["delay"]) * integrator


def error_transfer(values, f):
    return np.abs(1.0 / (1.0 + loop_gain(values, f))) ** 2


def reference_transfer(values, f):
    gain = loop_gain(values, f)
    return np.abs(gain / (1.0 + gain)) ** 2


# Free-running DCO jitter spectra, one-sided, s^2/Hz
def white_fm(sigma_period, f0, f):
    # sigma^2 a period grows as a random walk of sigma^2 f0 t
    return sigma_period ** 2 * f0 / (2.0 * np.pi ** 2 * f ** 2)


def comparator_sigma(values):
    return values["alpha"] * math.sqrt(6.0) * values["vn_v"] / values["slope_v_s"]


def reset_sigma(values):
    # Two resets a period, each kT/C on a capacitor read at the slope S
    kt = BOLTZMANN * (values["temp_c"] + 273.15)
    return math.sqrt(2.0 * kt / values["capacitance_f"]) / values["slope_v_s"]


def bias_spectrum(values, f):
    # The density is df/f from the bias deck already, and time error x integrates -df/f
    curve = np.array(values["bias_relative_density"])
    density = np.exp(np.interp(np.log(f), np.log(curve[0::2]), np.log(np.maximum(curve[1::2], 1e-300))))
    return density ** 2 / (2.0 * np.pi * f) ** 2


def dco_spectra(values, f):
    f0 = values["f0_hz"]
    return {
        "comparator": white_fm(comparator_sigma(values), f0, f),
        "reset": white_fm(reset_sigma(values), f0, f),
        "bias": bias_spectrum(values, f),
    }


# Output spectra by source, one-sided, s^2/Hz
def output_spectra(values, f):
    fref = values["fref_hz"]
    f0 = values["f0_hz"]
    error = error_transfer(values, f)
    spectra = {name: spectrum * error for name, spectrum in dco_spectra(values, f).items()}

    # Fine code rounding: white, LSB^2/12, a frequency step held for one reference cycle
    step = values["kdco_hz"] / (f0 * fref)
    accumulate = np.abs(1.0 - np.exp(-2j * np.pi * f / fref)) ** 2
    spectra["fine"] = 2.0 * step ** 2 / 12.0 / fref / accumulate * error

    # Edges white at their own rate
    spectra["reference"] = 2.0 * values["reference_s"] ** 2 / fref * reference_transfer(values, f)
    spectra["divider"] = 2.0 * values["divider_s"] ** 2 / fref * reference_transfer(values, f)
    spectra["gate"] = 2.0 * values["gate_s"] ** 2 / f0 * np.ones_like(f)
    return spectra


def integrate(f, spectrum, band=BAND):
    keep = (f >= band[0]) & (f <= band[1])
    x, y = f[keep], spectrum[keep]
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def frequency_grid(points=2000, band=BAND):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), points)


# Quantised loop, one reference cycle a step
#
# Returns the lead at each edge and the TDC's error against a linear TDC
# through the centre of code 8, both in seconds.
def simulate(values, increments, quantise):
    tau = values["tau_s"]
    thresholds = list(values["thresholds_s"])
    g, kp, ki = values["g"], values["kp"], values["ki"]
    centre = 0.5 * (thresholds[7] + thresholds[8])
    pending = [0.0] * (1 + values["delay"])
    integral = 0.0
    lead = centre
    leads = np.empty(len(increments))
    errors = np.empty(len(increments))
    for n, increment in enumerate(increments.tolist()):
        leads[n] = lead
        fine = pending.pop(0)
        linear = (centre - lead) / tau
        error = 8 - bisect.bisect_right(thresholds, lead) if quantise else linear
        errors[n] = tau * (error - linear)
        integral += ki * error
        pending.append(integral + kp * error)
        lead += tau * g * fine + increment
    return leads - leads.mean(), errors - errors.mean()


# Quantised loop with every source, rounded as the product rounds
#
# The DCO's own noise, the TDC's codes, the fine code rounded to whole codes
# about its fractional target, the reference and divider edges and the gate
# all act in one run. Returns the time error of CK at each reference edge in
# seconds.
def simulate_all(values, increments, edges):
    tau = values["tau_s"]
    thresholds = list(values["thresholds_s"])
    g, kp, ki = values["g"], values["kp"], values["ki"]
    target = values["fine_target"]
    centre = 0.5 * (thresholds[7] + thresholds[8])
    pending = [math.floor(target + 0.5)] * (1 + values["delay"])
    integral = target
    phase = 0.0
    phases = np.empty(len(increments))
    reading = (edges["divider"] - edges["reference"]).tolist()
    for n, increment in enumerate(increments.tolist()):
        phases[n] = phase
        fine = pending.pop(0)
        error = 8 - bisect.bisect_right(thresholds, centre + phase + reading[n])
        integral += ki * error
        pending.append(math.floor(integral + kp * error + 0.5))
        phase += tau * g * (fine - target) + increment
    output = phases + edges["gate"]
    return output - output.mean()


def edge_noise(values):
    # White edges, one sample a reference cycle. The gate acts at every CK
    # edge, so only its share below fref / 2 is drawn.
    cycles = values["cycles"]
    random = np.random.default_rng([values["seed"], 1])
    gate = values["gate_s"] * math.sqrt(values["fref_hz"] / values["f0_hz"])
    return {
        "reference": values["reference_s"] * random.standard_normal(cycles),
        "divider": values["divider_s"] * random.standard_normal(cycles),
        "gate": gate * random.standard_normal(cycles),
    }


def loop_simulation(values, increments):
    output = simulate_all(values, increments, edge_noise(values))
    return math.sqrt(integrate(*periodogram(output, values["fref_hz"])))


def larger(sum_ps, loop_ps):
    if not (math.isfinite(sum_ps) and math.isfinite(loop_ps)) or sum_ps < 0 or loop_ps < 0:
        raise ValueError(f"jitter figures {sum_ps} and {loop_ps} are not both finite and positive")
    return max(sum_ps, loop_ps)


def periodogram(series, rate):
    window = np.hanning(len(series))
    spectrum = np.abs(np.fft.rfft(series * window)) ** 2 * 2.0 / (rate * np.sum(window ** 2))
    return np.fft.rfftfreq(len(series), 1.0 / rate), spectrum


def dco_increments(values):
    # DCO time steps a reference cycle, shaped from the free-running spectra
    fref = values["fref_hz"]
    cycles = values["cycles"]
    f = np.fft.rfftfreq(cycles, 1.0 / fref)
    f[0] = f[1]
    free = sum(dco_spectra(values, np.maximum(f, BAND[0] / 10)).values())
    steps = free * np.abs(1.0 - np.exp(-2j * np.pi * f / fref)) ** 2
    white = np.random.default_rng(values["seed"]).standard_normal(cycles)
    shaped = np.fft.rfft(white) * np.sqrt(steps * fref / 2.0)
    shaped[0] = 0.0
    return np.fft.irfft(shaped, cycles)


# TDC error of the quantised loop, taken through the loop like the reference
def tdc_term(values):
    increments = dco_increments(values)
    fref = values["fref_hz"]
    leads, errors = simulate(values, increments, True)
    f, spectrum = periodogram(errors, fref)
    f[0] = f[1]
    spectrum = spectrum * reference_transfer(values, f)
    quantised = integrate(*periodogram(leads, fref))
    linear = integrate(*periodogram(simulate(values, increments, False)[0], fref))
    return (f, spectrum), math.sqrt(quantised), math.sqrt(linear), loop_simulation(values, increments)


def smooth(f, spectrum, grid, ratio=1.1):
    # Mean of the periodogram within a tenth of each grid frequency
    result = np.interp(grid, f, spectrum)
    for k, centre in enumerate(grid):
        inside = (f >= centre / ratio) & (f <= centre * ratio)
        if np.count_nonzero(inside) > 1:
            result[k] = spectrum[inside].mean()
    return result


def budget(values):
    f = frequency_grid()
    spectra = output_spectra(values, f)
    (tdc_f, tdc_spectrum), quantised, linear, whole = tdc_term(values)
    variance = {name: integrate(f, spectrum) for name, spectrum in spectra.items()}
    variance["tdc"] = integrate(tdc_f, tdc_spectrum)
    spectra["tdc"] = smooth(tdc_f, tdc_spectrum, f)
    figures = {f"rj_{name}_ps": math.sqrt(v) * 1e12 for name, v in variance.items()}
    figures["rj_dco_ps"] = math.sqrt(sum(variance[name] for name in ("comparator", "reset", "bias"))) * 1e12
    figures["rj_dco_sim_ps"] = linear * 1e12
    figures["rj_loop_dco_sim_ps"] = quantised * 1e12
    figures["rj_loop_sim_ps"] = whole * 1e12
    figures["rj_sum_ps"] = math.sqrt(sum(variance.values())) * 1e12
    figures["rj_ps"] = larger(figures["rj_sum_ps"], figures["rj_loop_sim_ps"])
    figures["rj_seed"] = values["seed"]
    figures["sigma_comparator_ps"] = comparator_sigma(values) * 1e12
    figures["sigma_reset_ps"] = reset_sigma(values) * 1e12
    return figures, f, spectra


def phase_noise_dbc(spectrum, f0):
    # L(f) = (2 pi f0)^2 S_x / 2
    return 10.0 * np.log10(np.maximum((2.0 * np.pi * f0) ** 2 * spectrum / 2.0, 1e-300))


def write_curves(path, values, f, spectra):
    names = list(spectra)
    total = sum(spectra.values())
    with open(path, "w") as handle:
        handle.write("# Phase noise at CK by source after the loop in dBc/Hz, written by model/noise_budget.py\n")
        handle.write(f"# corner = {values['corner']}\n")
        handle.write("# frequency_hz " + " ".join(names) + " total\n")
        for k in range(0, len(f), 10):
            row = [phase_noise_dbc(spectra[name][k], values["f0_hz"]) for name in names]
            row.append(phase_noise_dbc(total[k], values["f0_hz"]))
            handle.write(f"{f[k]:.6e} " + " ".join(f"{value:.3f}" for value in row) + "\n")


def read_total(path):
    with open(path) as handle:
        for line in handle:
            if line.startswith("rj_ps = "):
                return float(line.split("=", 1)[1])
    raise ValueError(f"{path}: no rj_ps line")


def worst(paths):
    if not paths:
        raise ValueError("no budget to compare")
    totals = [(read_total(path), path) for path in paths]
    return max(totals, key=lambda pair: pair[0])[1]


def main(argv):
    if len(argv) >= 2 and argv[0] == "--worst":
        print(worst(argv[1:]))
        return 0
    if len(argv) != 2:
        print("usage: noise_budget.py INPUT CURVES | --worst BUDGET...", file=sys.stderr)
        return 2
    values = read_input(argv[0])
    figures, f, spectra = budget(values)
    write_curves(argv[1], values, f, spectra)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError) as failure:
        print(f"noise_budget: {failure}", file=sys.stderr)
        sys.exit(1)
