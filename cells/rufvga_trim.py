#!/usr/bin/env python3
"""rufvga trim DAC netlist writer"""
import sys

SINK = dict(w=1.48, l=2.8)
CASC = dict(w=0.42, l=0.5)
# switch width per bit (bit 0 to 5), then the half cell
SWITCH_W = [0.42, 0.42, 0.42, 0.42, 0.84, 1.68]
HALF_W = 0.42
SWITCH_L = 0.15

# The equaliser's DAC: a fifth of the unit current on the same vbt, each bit one device of 2^k fingers
SMALL_SINK = dict(w=0.84, l=8)
SMALL_SWITCH_W = [0.42] * 6


def geom(w, nf=1):
    area = round(0.29 * w, 4)
    perim = round(2 * (w + 0.58 * nf), 4)
    return f"ad={area} as={area} pd={perim} ps={perim}"


def nfet(name, d, g, s, w, l, nf=1):
    return (f"X{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 "
            f"w={round(w * nf, 4)} l={l} nf={nf} {geom(w * nf, nf)}")


def write(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


def half_and_switches(out, sink, switch_widths, switch_notes=(), half_notes=()):
    """Half cell's sink, then the bit and half-cell switches, shared by both DACs."""
    out("")
    out("* Sink the half cell")
    out(nfet("sinkh", "mh", "vbt", "vss", **sink))
    out(nfet("casch", "bush", "vbtc", "mh", **CASC))
    out("")
    out("* Steer each bit, tk high to outn")
    for note in switch_notes:
        out(note)
    for bit in range(6):
        out(nfet(f"swn{bit}", "outn", f"t{bit}", f"bus{bit}", switch_widths[bit], SWITCH_L))
        out(nfet(f"swp{bit}", "outp", f"tb{bit}", f"bus{bit}", switch_widths[bit], SWITCH_L))
    out("")
    out("* Steer the half cell, half high to outp")
    for note in half_notes:
        out(note)
    out(nfet("swhp", "outp", "half", "bush", HALF_W, SWITCH_L))
    out(nfet("swhd", "vdd", "halfb", "bush", HALF_W, SWITCH_L))
    out("")


def small(path):
    lines = []
    out = lines.append
    out("* rufvga equaliser trim DAC")
    out("* Written by cells/rufvga_trim.py: change the script and run it again, not this file.")
    out(".subckt rufvga_eq_trim outp outn t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 "
        "tb4 tb5 half halfb vbt vbtc vdd vss")
    out("")
    out("* Sink each bit, 2^k unit fingers in one device")
    out("* Unit sink 0.84/8 gives about a fifth of the amplifier's unit, so one step moves the")
    out("* equaliser's output by about 1 mV against its two load units.")
    for bit in range(6):
        out(nfet(f"sink{bit}", f"m{bit}", "vbt", "vss", SMALL_SINK["w"], SMALL_SINK["l"], 2 ** bit))
        out(nfet(f"casc{bit}", f"bus{bit}", "vbtc", f"m{bit}", CASC["w"], CASC["l"], 2 ** bit))
    half_and_switches(out, SMALL_SINK, SMALL_SWITCH_W)
    out(".ends rufvga_eq_trim")
    write(path, lines)


def main(path):
    lines = []
    out = lines.append
    out("* rufvga offset trim DAC")
    out("* Written by cells/rufvga_trim.py: change the script and run it again, not this file.")
    out(".subckt rufvga_trim outp outn t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 "
        "tb4 tb5 half halfb vbt vbtc vdd vss")
    for bit in range(6):
        out("")
        out(f"* Sink bit {bit} ({2 ** bit} unit{'s' if bit else ''})")
        if bit == 0:
            out("* Unit sink 1.48/2.8 is 6 % wider than the bias cells, for 2.65 uA and the "
                "range at ss_cold with identical units.")
            out("* It keeps vdsat under 0.23 V with about "
                "2.5 mV of threshold sigma.")
            out("* Unit cascode 0.42/0.5 is at minimum width for a light "
                "bus, and the cell keeps 1 % down to 0.42 V.")
            out("* Each bit is one device of 2^k unit fingers, with the gate area of 2^k units and so the")
            out("* same current mismatch under the kit's area scaling. One device in place of 2^k units")
            out("* cut the calibration deck from 74.9 to 52.0 s of CPU time at tt.")
        out(nfet(f"sink{bit}", f"m{bit}", "vbt", "vss", SINK["w"], SINK["l"], 2 ** bit))
        out(nfet(f"casc{bit}", f"bus{bit}", "vbtc", f"m{bit}", CASC["w"], CASC["l"], 2 ** bit))
    half_and_switches(
        out, SINK, SWITCH_W,
        switch_notes=["* Widths follow the bit current from bit 3 up, which holds the bus above 0.58 V at 1.7 V.",
                      "* Bits 0 to 2 stay at the minimum width to keep outp and outn light."],
        half_notes=["* The idle half cell goes to vdd rather than off, so vbt and vbtc see a constant load."])
    out(".ends rufvga_trim")
    write(path, lines)


if __name__ == "__main__":
    if len(sys.argv) > 1 and sys.argv[1] == "--small":
        small(sys.argv[2] if len(sys.argv) > 2 else "cells/rufvga_eq_trim.spice")
    else:
        main(sys.argv[1] if len(sys.argv) > 1 else "cells/rufvga_trim.spice")
