"""Input-referred noise of ingcap from the noise bench's .noise spectra, in fF of C1 - C2."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

CLOCK = 1.5625e-6
FRAME = 64 * CLOCK
FEEDBACK_CAP = 12e-12
FULL_SCALE_DIFFERENCE = 1e-12          # C1 - C2 at r = 1/4
CDS_DELAY = 29 * CLOCK                 # comparator auto-zero to the crossings
FULL_SCALE = 0.25
SERVO_GAINS = (0.6, 0.9)               # update gain g, the row's limits


class NoiseError(Exception):
    pass


def read_columns(path, columns=2):
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: not numeric ({error})") from None
    if data.shape[0] < 1 or data.shape[1] != columns:
        raise NoiseError(f"{path}: expected {columns} columns, found {data.shape[1] if data.size else 0}")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return data


def check_sweep(path, frequency):
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: not a frequency sweep")


def spectrum(path):
    """Frequency and power spectral density (unit^2/Hz) from a wrdata file of a noise density."""
    data = read_columns(path)
    frequency, density = data[:, 0], data[:, 1]
    check_sweep(path, frequency)
    return frequency, density ** 2


def gain_spectrum(path):
    """Frequency, output PSD and power gain |H|^2 from a wrdata file of onoise and inoise."""
    data = read_columns(path, 4)
    frequency = data[:, 0]
    check_sweep(path, frequency)
    if np.any(data[:, 3] <= 0):
        raise NoiseError(f"{path}: input-referred density not positive")
    return frequency, data[:, 1] ** 2, (data[:, 1] / data[:, 3]) ** 2


def scalar(path):
    data = read_columns(path)
    if data.shape[0] != 1:
        raise NoiseError(f"{path}: expected one value")
    return data[0, 1]


def band(frequency, psd, low=0.0, high=np.inf, weight=None):
    """Integral of psd * weight over [low, high], on a fine log grid."""
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    if high <= low:
        raise NoiseError("empty band")
    grid = np.geomspace(low, high, 40000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    if weight is not None:
        values = values * weight(grid)
    return np.trapezoid(values, grid)


def cds(delay):
    return lambda f: 4 * np.sin(np.pi * f * delay) ** 2


def crossings(r):
    """Weight of the ramp current in the charge the two crossings see, as (start, end, weight) in
    clocks from the start of A: PW moves by (q(t_B) + q(t_C)) / (2 I_R), and A and C discharge."""
    t_b = 14 - 20 * r
    t_c = 28 + 20 * r
    return [(0, 7, -1.0), (7, t_b, 1.0), (t_b, 21, 0.5), (21, t_c, -0.5)]


def ramp_weight(r):
    """|W(f)|^2 of the crossing weight, in s^2: the charge variance is the PSD times this."""
    segments = crossings(r)

    def weight(f):
        total = 0
        for start, end, w in segments:
            a, b = start * CLOCK, end * CLOCK
            total = total + w * (np.exp(-2j * np.pi * f * b) - np.exp(-2j * np.pi * f * a)) / (-2j * np.pi * f)
        return np.abs(total) ** 2
    return weight


def servo_highpass(g):
    """Power transfer from the held gate's sample to the ramp's error: the next window measures
    the sample and the update removes g of it, (1 - z^-1) / (1 - (1 - g) z^-1) at the frame rate."""
    def weight(f):
        z = np.exp(-2j * np.pi * f * FRAME)
        return np.abs(1 - z) ** 2 / np.abs(1 - (1 - g) * z) ** 2
    return weight


def reference_gain(alpha, g, points=20000):
    """Variance gain from white samples of the diode node to the ramp's error: the flying
    capacitor's low-pass alpha / (1 - (1 - alpha) z^-1) at the frame rate, then the servo's high-pass."""
    theta = np.linspace(0, np.pi, points)
    z = np.exp(1j * theta)
    lowpass = alpha / (1 - (1 - alpha) / z)
    highpass = (1 - 1 / z) / (1 - (1 - g) / z)
    return np.trapezoid(np.abs(lowpass * highpass) ** 2, theta) / np.pi


def read_raw(path):
    """Names and real values of an ngspice ascii raw file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    names, count, points, start = [], 0, 0, None
    for i, line in enumerate(lines):
        if line.startswith("No. Variables:"):
            count = int(line.split()[-1])
        elif line.startswith("No. Points:"):
            points = int(line.split()[-1])
        elif line.startswith("Variables:"):
            names = [lines[i + 1 + k].split()[1] for k in range(count)]
        elif line.startswith("Values:"):
            start = i + 1
            break
    if start is None or not names:
        raise NoiseError(f"{path}: not an ngspice raw file")
    tokens = " ".join(lines[start:]).split()
    try:
        values = np.array([float(t.split(",")[0]) for t in tokens]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: garbled values") from None
    return names, values


def contributors(path, weight, top=3):
    """The devices that make most of a weighted noise integral, as (share, device)."""
    names, values = read_raw(path)
    frequency = values[:, 0]
    total = band(frequency, values[:, names.index("onoise_spectrum")] ** 2, weight=weight)
    shares = []
    for j, name in enumerate(names):
        match = re.match(r"onoise\.m\.(.+)\.msky130_fd_pr__[a-z0-9_]+$", name)
        if match:
            shares.append((band(frequency, np.maximum(values[:, j], 1e-150) ** 2, weight=weight) / total,
                           match.group(1)))
    return sorted(shares, reverse=True)[:top]


def terms(folder, vdd):
    """Each term in fF rms of C1 - C2, and their root sum of squares."""
    folder = Path(folder)
    charge_per_volt = FEEDBACK_CAP / vdd * 1e15
    result = {}

    frequency, psd = spectrum(folder / "noise_ota.txt")
    result["ota_ff"] = np.sqrt(band(frequency, psd, weight=cds(CDS_DELAY))) * charge_per_volt

    frequency, psd = spectrum(folder / "noise_reset.txt")
    result["reset_ff"] = np.sqrt(band(frequency, psd)) * charge_per_volt

    coupling = scalar(folder / "noise_coupling.txt")
    if not 0.1 < coupling <= 1.0:
        raise NoiseError(f"comparator coupling {coupling} is not between 0.1 and 1")
    first_gain = scalar(folder / "noise_first_gain.txt")
    if not 1 < first_gain < 1e4:
        raise NoiseError(f"comparator first-stage gain {first_gain} is not between 1 and 1e4")
    # Each stage's auto-zero sample stays for both crossings; the second's is referred by the first gain.
    frequency, psd = spectrum(folder / "noise_az.txt")
    autozero = np.sqrt(band(frequency, psd)) / coupling * charge_per_volt
    frequency, psd = spectrum(folder / "noise_az2.txt")
    autozero2 = np.sqrt(band(frequency, psd)) / first_gain / coupling * charge_per_volt
    # Decision: second-stage output noise over the chain's own response, referred by its gain at 1 Hz.
    # The two crossings take independent samples of it, so it enters PW divided by sqrt(2).
    frequency, psd, gain = gain_spectrum(folder / "noise_decide.txt")
    decide = np.sqrt(band(frequency, psd) / gain[0] / 2) * charge_per_volt
    result["comparator_autozero_ff"] = autozero
    result["comparator_autozero2_ff"] = autozero2
    result["comparator_decision_ff"] = decide
    result["comparator_bandwidth_khz"] = band(frequency, gain) / gain[0] / 1e3
    result["comparator_ff"] = np.sqrt(autozero ** 2 + autozero2 ** 2 + decide ** 2)

    current = abs(scalar(folder / "noise_ramp_dc.txt"))
    if current < 1e-9:
        raise NoiseError(f"ramp current {current} A is not flowing")
    gm = abs(scalar(folder / "noise_ramp_gm.txt"))
    if not 1 < gm / current < 50:
        raise NoiseError(f"mirror gm/I of {gm / current} per volt is not between 1 and 50")
    frequency, psd = spectrum(folder / "noise_ramp.txt")
    ramp = {r: np.sqrt(band(frequency, psd, weight=ramp_weight(r))) / vdd * 1e15
            for r in (-FULL_SCALE, 0.0, FULL_SCALE)}
    result["ramp_zero_ff"] = ramp[0.0]
    result["ramp_ff"] = max(ramp.values())
    frequency, psd = spectrum(folder / "noise_held.txt")
    gate = [band(frequency, psd, weight=servo_highpass(g)) for g in SERVO_GAINS]
    # the held reference vr: white samples of the diode node, filtered by the flying capacitor
    alpha = scalar(folder / "noise_ref_alpha.txt")
    if not 0 < alpha < 1:
        raise NoiseError(f"reference sampling fraction {alpha} is not between 0 and 1")
    frequency, psd = spectrum(folder / "noise_ref.txt")
    reference = [band(frequency, psd) * reference_gain(alpha, g) for g in SERVO_GAINS]
    held = [np.sqrt(a + b) for a, b in zip(gate, reference)]
    result["held_gate_uv"] = np.sqrt(max(gate)) * 1e6
    result["held_reference_uv"] = np.sqrt(max(reference)) * 1e6
    result["held_ff"] = max(held) * gm / current * FULL_SCALE_DIFFERENCE * 1e15
    result["ramp_current_na"] = current * 1e9
    result["mirror_gm_per_i"] = gm / current

    budget = ("ota_ff", "reset_ff", "ramp_ff", "comparator_ff", "held_ff")
    result["input_noise_ff"] = np.sqrt(sum(result[name] ** 2 for name in budget))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingcap.noise")
    parser.add_argument("folder")
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        result = terms(args.folder, args.vdd)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    folder = Path(args.folder)
    for label, raw, weight in (("ramp", "noise_ramp.raw", ramp_weight(-FULL_SCALE)),
                               ("held", "noise_held.raw", servo_highpass(SERVO_GAINS[-1])),
                               ("comparator decision", "noise_decide.raw", None)):
        if (folder / raw).is_file():
            try:
                top = contributors(folder / raw, weight)
            except NoiseError as error:
                print(f"noise: {error}", file=sys.stderr)
                return 1
            print(f"# {label} mainly from " + ", ".join(f"{name} {100 * share:.0f}%" for share, name in top))
    return 0


if __name__ == "__main__":
    sys.exit(main())
