#!/usr/bin/env python3
"""Fit of the behavioural model at one corner, and its check against the transistors."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure import modelfit  # noqa: E402
from measure.ngspice import SPICEINIT, NgspiceError, run_ngspice, write_deck  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

AMPLIFIER_DECK = ROOT / "benches" / "model" / "amplifier.sp"
MODEL_DECK = ROOT / "benches" / "model" / "model.sp"
MODEL_SOURCE = ROOT / "model" / "rufvga.va"
CODES = range(8)
TEST_CURRENT = 10e-6
TIMEOUT_S = 1200

ECHO = re.compile(r"^(\w+) = (\S+)\s*$")


class FitError(Exception):
    pass


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]), os.environ["SIGNOFF_CORNER"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        raise FitError(f"{missing.args[0]} is not set; run this through signoff") from None


def echoed(log, name):
    """Figures that a deck echoes as name = number; a run that did not echo done = 1 stopped early."""
    figures = {}
    for line in log.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FitError(f"{name}: unreadable figure line {line!r}") from None
    if figures.get("done") != 1:
        raise FitError(f"{name}: the run stopped before its end; see {name}.log")
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise FitError(f"{deck}: no figure {name}")
    return figures[name]


def compile_model(folder):
    program = shutil.which("openvaf")
    if program is None:
        raise FitError("openvaf is not on PATH")
    target = folder / "rufvga.osdi"
    completed = subprocess.run([program, str(MODEL_SOURCE), "-o", str(target)], cwd=folder,
                               capture_output=True, text=True, timeout=300)
    (folder / "openvaf.log").write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0 or not target.is_file():
        raise FitError("openvaf failed to compile the model; see openvaf.log")
    return target


def fit(folder, dc):
    """Parameters of the model from the transistor runs."""
    parameters = {}
    bandwidths = {}
    responses = {}
    for code in CODES:
        frequency, gain = modelfit.response(folder / f"amp_ac_c{code}.dat")
        responses[code] = (frequency, gain)
        gain_db = modelfit.level_at(frequency, gain, modelfit.FIT_HZ)
        f3, slope = modelfit.corner_and_slope(frequency, gain)
        natural, quality = modelfit.pole_pair(f3, slope)
        parameters[f"gain_c{code}"] = 10 ** (gain_db / 20)
        parameters[f"f0_c{code}"] = natural
        parameters[f"q_c{code}"] = quality
        bandwidths[code] = f3

    a3, hd3_dbc, tone = modelfit.third_order(folder / "amp_hd3.dat")
    parameters["a3"] = a3
    parameters["vos_out"] = need(dc, "dc_vd_mid", "amplifier")
    parameters["trim_step"] = (need(dc, "dc_vd_trim63", "amplifier") - need(dc, "dc_vd_trim0", "amplifier")) / 63
    parameters["vocm_shift"] = need(dc, "dc_vcm_shift", "amplifier")
    parameters["rout"] = (need(dc, "dc_vd_itest", "amplifier") - parameters["vos_out"]) / (2 * TEST_CURRENT)
    parameters["idd"] = need(dc, "dc_idd", "amplifier")
    for name in ("trim_step", "rout", "idd"):
        if not parameters[name] > 0:
            raise FitError(f"fitted {name} is {parameters[name]:.6g}, not positive")
    return parameters, bandwidths, responses, hd3_dbc, tone


def main():
    try:
        folder, header, netlist, corner, vdd, temp = environment()
        for path in (header, netlist):
            if not path.is_file():
                raise FitError(f"{path}: missing")

        # Simulate the transistors
        print(f"model: {corner}: simulating the transistors", file=sys.stderr)
        (folder / ".spiceinit").write_text(SPICEINIT)
        deck = write_deck(folder / "amplifier.sp", AMPLIFIER_DECK, {"ROOT": ROOT},
                          [f".include {header}", f".include {netlist}"])
        dc = echoed(run_ngspice(deck, "amplifier.log", TIMEOUT_S), "amplifier")

        # Fit the model
        print(f"model: {corner}: fitting", file=sys.stderr)
        parameters, bandwidths, responses, hd3_dbc, tone = fit(folder, dc)
        name = f"rufvga_{corner}"
        card_path = folder / f"{name}.mod"
        card_path.write_text(f"* rufvga model card, {corner}\n"
                             "* written by benches/model.py from the transistor runs in this folder\n"
                             + modelfit.card(name, parameters))

        # Simulate the model
        print(f"model: {corner}: compiling and simulating the model", file=sys.stderr)
        osdi = compile_model(folder)
        deck = write_deck(folder / "model.sp", MODEL_DECK, {"ROOT": ROOT, "OSDI": osdi, "MODEL": name},
                          [f".include {card_path}", f".param vdd={vdd}", f".temp {temp}"])
        echoed(run_ngspice(deck, "model.log", TIMEOUT_S), "model")

        # Compare away from the fit points
        figures = []
        worst = {point: 0.0 for point in modelfit.COMPARE_HZ}
        for code in CODES:
            frequency, gain = responses[code]
            model_frequency, model_gain = modelfit.response(folder / f"model_ac_c{code}.dat")
            figures.append((f"gain_c{code}_db", modelfit.level_at(model_frequency, model_gain, modelfit.FIT_HZ)))
            for point in modelfit.COMPARE_HZ:
                error = (modelfit.level_at(model_frequency, model_gain, point)
                         - modelfit.level_at(frequency, gain, point))
                worst[point] = max(worst[point], abs(error))
            print(f"code {code}: f3 {bandwidths[code] / 1e6:.1f} MHz, f0 {parameters[f'f0_c{code}'] / 1e6:.1f} MHz, "
                  f"Q {parameters[f'q_c{code}']:.3f}", file=sys.stderr)

        figures += [(f"f0_c{code}_mhz", parameters[f"f0_c{code}"] / 1e6) for code in CODES]
        figures += [(f"q_c{code}", parameters[f"q_c{code}"]) for code in CODES]
        figures += [
            ("a3_v3", parameters["a3"]),
            ("hd3_fit_dbc", hd3_dbc),
            ("vos_out_mv", parameters["vos_out"] * 1e3),
            ("trim_step_mv", parameters["trim_step"] * 1e3),
            ("vocm_shift_mv", parameters["vocm_shift"] * 1e3),
            ("rout_ohm", parameters["rout"]),
            ("idd_ma", parameters["idd"] * 1e3),
            ("err_10mhz_db", worst[10e6]),
            ("err_150mhz_db", worst[150e6]),
            ("gain_err_db", max(worst.values())),
        ]
        for label, value in figures:
            if not math.isfinite(value):
                raise FitError(f"{label} is not finite")
    except (FitError, NgspiceError, MeasureError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    print(f"model: card {card_path.name}; tone {tone * 1e3:.2f} mV peak at the input", file=sys.stderr)
    for label, value in figures:
        print(f"{label} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
