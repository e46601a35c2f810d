#!/usr/bin/env python3
"""Input-referred noise spectrum at AGC idle"""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

from gulrx_measure import read_wrdata
from plot_common import core_view, new_axes, save

BAND_HZ = (10e6, 700e6)
LIMIT_PA = 8.0


def band_rms(freq, density, start_hz, stop_hz):
    """Return the rms of a density over the points of an evenly spaced grid from start_hz to stop_hz."""
    inside = (freq >= start_hz * (1 - 1e-9)) & (freq <= stop_hz * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points between {start_hz:g} and {stop_hz:g} Hz")
    if not np.allclose(np.diff(freq[inside]), np.diff(freq[inside])[0], rtol=1e-6):
        raise ValueError("the band is not on an evenly spaced grid")
    return float(np.sqrt(np.mean(density[inside] ** 2)))


def main(folder, path):
    folder = pathlib.Path(folder)
    view = core_view(folder)
    data = read_wrdata(folder / "noise_spectrum", ["inoise_spectrum"])
    freq = data["frequency"]
    density = data["inoise_spectrum"] * 1e12
    if freq[0] > BAND_HZ[0] * (1 + 1e-9) or freq[-1] < BAND_HZ[1] * (1 - 1e-9):
        raise ValueError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the band")

    # Figures
    rms = band_rms(freq, density, *BAND_HZ)
    print(f"noise from {folder} ({view}), AGC idle")
    print(f"inoise rms 10 to 700 MHz: {rms:.3f} pA/rtHz (limit {LIMIT_PA:g})")
    for spot_hz in (10e6, 100e6, 700e6):
        print(f"inoise at {spot_hz / 1e6:g} MHz: {np.interp(spot_hz, freq, density):.3f} pA/rtHz")
    print(f"largest density in the band: {density[freq <= BAND_HZ[1] * (1 + 1e-9)].max():.3f} pA/rtHz")

    # Draw
    figure, axes = new_axes()
    axes.semilogx(freq, density, linewidth=1.0, color="tab:blue", label="input-referred noise")
    axes.axhline(LIMIT_PA, color="tab:red", linewidth=0.9, linestyle="--", label=f"limit {LIMIT_PA:g} pA/rtHz (rms)")
    axes.hlines(rms, *BAND_HZ, color="tab:green", linewidth=1.2, linestyle="-.",
                label=f"rms 10 to 700 MHz, {rms:.2f} pA/rtHz")
    axes.axvline(BAND_HZ[1], color="gray", linewidth=0.7, linestyle=":")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(0, max(LIMIT_PA, density.max()) * 1.15)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise current density (pA/rtHz)")
    axes.set_title(f"gulrx typical, {view}, input-referred noise, AGC idle", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
