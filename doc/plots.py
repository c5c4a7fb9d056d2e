#!/usr/bin/env python3
"""rufvga datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.wrdata import read  # noqa: E402

RUNS = Path("build/signoff")


def plot_ac(folder, model_folder, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    # Draw the gain of every code, and the model's over it
    for code in range(8):
        wave = read(folder / f"ac_c{code}.dat", "frequency")
        gain = wave.vector(wave.only_vector(), "complex")
        line, = axis.semilogx(wave.scale, 20 * np.log10(np.abs(gain)), label=f"code {code}")
        wave = read(model_folder / f"model_ac_c{code}.dat", "frequency")
        gain = wave.vector(wave.only_vector(), "complex")
        axis.semilogx(wave.scale, 20 * np.log10(np.abs(gain)), linestyle="--", linewidth=0.8,
                      color=line.get_color())

    # Mark the comparison points of the model
    for point in (10e6, 150e6):
        axis.axvline(point, color="grey", linewidth=0.6, linestyle=":")

    axis.set_xlim(1e6, 10e9)
    axis.set_ylim(-10, 22)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("rufvga gain at tt: extracted amplifier (solid), model (dashed)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def plot_whole(folder, out):
    wave = read(folder / "whole.dat", "time")
    time = wave.scale * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)

    # Draw the differential input and output
    axis.plot(time, wave.vector("vout") * 1e3, label="v(outp) - v(outn)", linewidth=0.8)
    axis.plot(time, wave.vector("vin") * 1e3, label="v(inp) - v(inn)", linewidth=0.8)
    axis.set_xlim(0, time[-1])
    axis.set_ylim(-40, 120)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("differential voltage (mV)")
    axis.set_title("rufvga whole circuit, extracted amplifier, tt: calibration, then codes 0 to 7")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the runs of signoff sim.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)

    # Read the runs that make plots leaves
    plot_ac(RUNS / "rufvga.sim.ac/spec/ac" / arguments.corner, RUNS / "rufvga.sim.model/spec/model" / arguments.corner,
            out / f"ac_gain_{arguments.corner}.png")
    plot_whole(RUNS / "rufvga.sim.whole/spec/whole" / arguments.corner, out / f"whole_{arguments.corner}.png")


if __name__ == "__main__":
    main()
