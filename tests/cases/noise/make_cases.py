"""Writes the noise test cases: python3 make_cases.py (in this folder)."""
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
DENSITY = {"noise_ota.txt": 1e-6, "noise_reset.txt": 2e-8, "noise_az.txt": 3e-8, "noise_az2.txt": 6e-7,
           "noise_ramp.txt": 4e-13, "noise_held.txt": 5e-8, "noise_ref.txt": 1e-6}
TOP = {"noise_ota.txt": 1e6, "noise_held.txt": 1e6, "noise_ref.txt": 1e6}
DECIDE_OUT, DECIDE_GAIN = 1e-6, 50.0
RAMP_CURRENT, GM = 230e-9, 2.3e-6
COUPLING = 0.8
FIRST_GAIN = 5.0
ALPHA = 0.03


def sweep(top):
    return np.geomspace(1, top, int(round(20 * np.log10(top))) + 1)


def write(folder, name, columns):
    np.savetxt(folder / name, np.column_stack(columns), fmt="%.8e")


def known(folder):
    folder.mkdir(exist_ok=True)
    for name, density in DENSITY.items():
        f = sweep(TOP.get(name, 1e9))
        write(folder, name, [f, np.full_like(f, density)])
    f = sweep(1e9)
    write(folder, "noise_decide.txt", [f, np.full_like(f, DECIDE_OUT), f, np.full_like(f, DECIDE_OUT / DECIDE_GAIN)])
    for name, value in (("noise_ramp_dc.txt", RAMP_CURRENT), ("noise_ramp_gm.txt", GM), ("noise_coupling.txt", COUPLING),
                        ("noise_first_gain.txt", FIRST_GAIN), ("noise_ref_alpha.txt", ALPHA)):
        write(folder, name, [[0.0], [value]])


def main():
    for case in ("known", "missing", "garbled"):
        if (HERE / case).exists():
            shutil.rmtree(HERE / case)
    known(HERE / "known")
    shutil.copytree(HERE / "known", HERE / "missing")
    (HERE / "missing" / "noise_held.txt").unlink()
    shutil.copytree(HERE / "known", HERE / "garbled")
    lines = (HERE / "garbled" / "noise_ramp.txt").read_text().split("\n")
    lines[40] = lines[40].split()[0] + " 4.0e-13x"
    (HERE / "garbled" / "noise_ramp.txt").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
