"""Input-referred noise of ingcap from the noise bench's .noise spectra, in fF of C1 - C2."""

import argparse
import sys
from pathlib import Path

import numpy as np

CLOCK = 1.5625e-6
FEEDBACK_CAP = 12e-12
FULL_SCALE_DIFFERENCE = 1e-12          # C1 - C2 at r = 1/4
CDS_DELAY = 30 * CLOCK                 # comparator auto-zero to the crossings
RAMP_WINDOW = 17.5 * CLOCK             # weight 1 before the B crossing, 1/2 between the crossings, at r = 0
HOLD_CORNER = 1 / (2 * np.pi * 64 * CLOCK)
DECISION_BANDWIDTH = 1e6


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


def spectrum(path):
    """Frequency and power spectral density (unit^2/Hz) from a wrdata file of a noise density."""
    data = read_columns(path)
    frequency, density = data[:, 0], data[:, 1]
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: not a frequency sweep")
    return frequency, density ** 2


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
    grid = np.geomspace(low, high, 20000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    if weight is not None:
        values = values * weight(grid)
    return np.trapezoid(values, grid)


def cds(delay):
    return lambda f: 4 * np.sin(np.pi * f * delay) ** 2


def window(duration):
    return lambda f: (np.sin(np.pi * f * duration) / (np.pi * f)) ** 2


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
    frequency, psd = spectrum(folder / "noise_az.txt")
    autozero = np.sqrt(band(frequency, psd)) / coupling * charge_per_volt
    frequency, psd = spectrum(folder / "noise_decide.txt")
    decide = np.sqrt(band(frequency, psd, high=DECISION_BANDWIDTH)) * charge_per_volt
    result["comparator_autozero_ff"] = autozero
    result["comparator_decision_ff"] = decide
    result["comparator_ff"] = np.hypot(autozero, decide)

    current = abs(scalar(folder / "noise_ramp_dc.txt"))
    if current < 1e-9:
        raise NoiseError(f"ramp current {current} A is not flowing")
    frequency, psd = spectrum(folder / "noise_ramp.txt")
    result["ramp_ff"] = np.sqrt(band(frequency, psd, low=HOLD_CORNER, weight=window(RAMP_WINDOW))) / vdd * 1e15
    result["held_ff"] = np.sqrt(band(frequency, psd, high=HOLD_CORNER)) / current * FULL_SCALE_DIFFERENCE * 1e15
    result["ramp_current_na"] = current * 1e9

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
    return 0


if __name__ == "__main__":
    sys.exit(main())
