#!/usr/bin/env python3
"""rufvga trim DAC netlist writer"""
import sys

SINK = dict(w=1.48, l=2.8)
CASC = dict(w=0.42, l=0.5)
# switch width per bit (bit 0 to 5), then the half cell
SWITCH_W = [0.42, 0.42, 0.42, 0.42, 0.84, 1.68]
HALF_W = 0.42
SWITCH_L = 0.15


def geom(w, nf=1):
    area = round(0.29 * w, 4)
    perim = round(2 * (w + 0.58 * nf), 4)
    return f"ad={area} as={area} pd={perim} ps={perim}"


def nfet(name, d, g, s, w, l):
    return (f"X{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 "
            f"w={w} l={l} nf=1 {geom(w)}")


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
        for unit in range(2 ** bit):
            mid = f"m{bit}_{unit}"
            out(nfet(f"sink{bit}_{unit}", mid, "vbt", "vss", **SINK))
            out(nfet(f"casc{bit}_{unit}", f"bus{bit}", "vbtc", mid, **CASC))
    out("")
    out("* Sink the half cell")
    out(nfet("sinkh", "mh", "vbt", "vss", **SINK))
    out(nfet("casch", "bush", "vbtc", "mh", **CASC))
    out("")
    out("* Steer each bit, tk high to outn")
    out("* Widths follow the bit current from bit 3 up, which holds the bus "
        "above 0.58 V at 1.7 V.")
    out("* Bits 0 to 2 stay at the minimum width to keep outp and outn "
        "light.")
    for bit in range(6):
        w = SWITCH_W[bit]
        out(nfet(f"swn{bit}", "outn", f"t{bit}", f"bus{bit}", w, SWITCH_L))
        out(nfet(f"swp{bit}", "outp", f"tb{bit}", f"bus{bit}", w, SWITCH_L))
    out("")
    out("* Steer the half cell, half high to outp")
    out("* The idle half cell goes to vdd rather than off, so vbt and vbtc "
        "see a constant load.")
    out(nfet("swhp", "outp", "half", "bush", HALF_W, SWITCH_L))
    out(nfet("swhd", "vdd", "halfb", "bush", HALF_W, SWITCH_L))
    out("")
    out(".ends rufvga_trim")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/rufvga_trim.spice")
