#!/usr/bin/env python3
"""rufvga receive path plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import eye  # noqa: E402
from measure.wrdata import read  # noqa: E402

CODES = 4
POINTS = 60


def plot_gain(folder, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)

    # Draw the gain of every boost code
    for code in range(CODES):
        wave = read(folder / f"rx_ac_c{code}.dat", "frequency")
        gain = wave.vector("vout", "complex")
        axis.semilogx(wave.scale, 20 * np.log10(np.abs(gain)), label=f"boost code {code}")

    axis.set_xlim(1e6, 10e9)
    axis.set_ylim(-20, 30)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("rufvga receive path at tt, amplifier at gain code 7")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def fold(path, settings):
    """Segments of one unit interval centred on the best sampling delay, and the opening."""
    opening, delay = eye.eye(path, settings)
    wave = read(path, "time")
    output = wave.vector(settings.output)
    offsets = np.linspace(-0.5, 0.5, POINTS)
    segments = []
    for index in range(settings.skip, settings.bits):
        centre = settings.start + index * settings.ui + delay
        segments.append(np.interp(centre + offsets * settings.ui, wave.scale, output))
    return offsets, np.array(segments), opening


def plot_eye(folder, out):
    settings = eye.parser().parse_args([])

    # Find the code with the widest eye
    openings = [eye.eye(folder / f"rx_eye_c{code}.dat", settings)[0] for code in range(CODES)]
    best = max(range(CODES), key=lambda code: (openings[code], -code))
    shown = [0] if best == 0 else [0, best]

    # Fold both codes' outputs on the unit interval
    figure, axes = plt.subplots(1, len(shown), figsize=(3.2 * len(shown), 3.0), dpi=90, sharey=True,
                                squeeze=False)
    for axis, code in zip(axes[0], shown):
        offsets, segments, opening = fold(folder / f"rx_eye_c{code}.dat", settings)
        axis.plot(offsets, segments.T * 1e3, color="tab:blue", linewidth=0.5, alpha=0.35)
        axis.axvline(0, color="grey", linewidth=0.6, linestyle=":")
        axis.set_title(f"boost code {code}: {opening * 1e3:.0f} mV open", fontsize=9)
        axis.set_xlabel("time from the sampling point (UI)")
        axis.grid(True, linewidth=0.3)
    axes[0][0].set_ylabel("v(outp) - v(outn) (mV)")
    figure.suptitle("rufvga receive path at tt, PRBS-7 at 1 Gb/s, gain code 3", fontsize=10)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the receive path's plots from the runs of signoff sim.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ac", default="build/sim_rx_ac", help="--out folder of signoff sim rx_ac")
    parser.add_argument("--eye", default="build/sim_rx_eye", help="--out folder of signoff sim rx_eye")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    ac = Path(arguments.ac) / "spec/rx_ac" / arguments.corner
    folder = Path(arguments.eye) / "spec/rx_eye" / arguments.corner

    # Draw from the two runs
    plot_gain(ac, out / f"rx_gain_{arguments.corner}.png")
    plot_eye(folder, out / f"rx_eye_{arguments.corner}.png")


if __name__ == "__main__":
    main()
