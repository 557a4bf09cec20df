#!/usr/bin/env python3
# ============================================================================
# generate.py   writes the leaf symbols and the BFET schematics
# ============================================================================

import argparse
from pathlib import Path

RULE = "* " + "=" * 76

SYMBOLS = {
    "gintrig_detector": ("detector symbol", [("VDD", "inout"), ("DET", "out"), ("VSS", "inout")]),
    "gintrig_driver":   ("driver symbol", [("VDD", "inout"), ("DET", "in"), ("GATE", "out"), ("VSS", "inout")]),
    "gintrig_keeper":   ("keeper symbol", [("VDD", "inout"), ("GATE", "inout"), ("VSS", "inout")]),
    "gintrig_bfet":     ("BFET array symbol", [("VDD", "inout"), ("GATE", "in"), ("VSS", "inout")]),
    "gintrig5v_detector": ("5 V detector symbol", [("VDD", "inout"), ("DET", "out"), ("VSS", "inout")]),
    "gintrig5v_driver":   ("5 V driver symbol", [("VDD", "inout"), ("DET", "in"), ("GATE", "out"), ("VSS", "inout")]),
    "gintrig5v_keeper":   ("5 V keeper symbol", [("VDD", "inout"), ("GATE", "inout"), ("VSS", "inout")]),
    "gintrig5v_bfet":     ("5 V BFET array symbol", [("VDD", "inout"), ("GATE", "in"), ("VSS", "inout")]),
    "gintrig":            ("Gintrig macro symbol", [("VDD", "inout"), ("VSS", "inout")]),
    "gintrig5v":          ("Gintrig5v macro symbol", [("VDD", "inout"), ("VSS", "inout")]),
    "gintrig_pad":        ("dual-diode pad cell symbol", [("PAD", "inout"), ("VDD", "inout"), ("VSS", "inout")]),
}

MACROS = ("gintrig", "gintrig5v")

# BFET array
BFET_DEVICES = 6
BFET_WIDTH   = 600
BFET_FINGERS = 30
BFET_LENGTH  = 0.18
BFET_PITCH   = 140

BFET_NOTE = f"""M1-M{BFET_DEVICES}: {BFET_DEVICES} x nfet_01v8 {BFET_WIDTH} / {BFET_LENGTH} um, \
{BFET_FINGERS} fingers of {BFET_WIDTH // BFET_FINGERS} um each,
{BFET_DEVICES * BFET_FINGERS} fingers and {BFET_DEVICES * BFET_WIDTH} um in all. The width holds the clamp node
under 2.35 V at 1 A and under 2.6 V at 2 A at ss_hot.
L = 0.18 um, a little over the minimum, because the drain sees
up to 2.4 V during a stress, above the 1.8 V rating.
{BFET_WIDTH} um per device because the kit bins stop at 1010 um."""

# 5 V BFET array, on g5v0d10v5 devices, one instance a finger
BFET5V_DEVICES = 200
BFET5V_WIDTH   = 20
BFET5V_FINGERS = 1
BFET5V_LENGTH  = 0.5
BFET5V_ROW     = 20

BFET5V_NOTE = f"""M1-M{BFET5V_DEVICES}: {BFET5V_DEVICES} x nfet_g5v0d10v5 {BFET5V_WIDTH} / {BFET5V_LENGTH} um, one instance a finger,
{BFET5V_DEVICES * BFET5V_WIDTH} um in all. About 2,200 um holds the clamp node under the
5.0 V budget at 1 A, ss_hot; {BFET5V_DEVICES * BFET5V_WIDTH} um holds pad VDD under 4.5 V at 1 A
and 7.0 V at 2 A at ss_hot, where the kit's clamp does not.
L = 0.5 um, the g5v0d10v5 minimum, rated for a 10.5 V drain.
One instance a finger, as Magic extracts the array: every kit MOSFET
carries fixed 50 ohm body resistances per instance, so a few wide
instances would put ohms in the drain-junction path of a negative stress."""

MOSFET = """C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name=M{index}
L={length}
W={width}
nf={fingers}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}
"""


def banner(name, description):
    return ["v {xschem version=3.4.5 file_version=1.2", RULE,
            f"* {name}   {description}", RULE, "}"]


def symbol(name, description, pins):
    half = (20 * len(pins) + 20) // 2
    lines = banner(f"{name}.sym", f"{description}, written by generate.py")

    # A macro has no schematic of its own, so its symbol includes the SPICE
    # assembly; without that xschem would write an empty subcircuit.
    definition = ""
    if name in MACROS:
        definition = f'\nspice_sym_def="tcleval(.include [abs_sym_path {name}.spice])"'
    lines += ["G {}",
              f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"{definition}\n}}',
              "V {}", "S {}", "E {}",
              f"B 4 -60 -{half} 60 {half} {{}}"]
    for index, (pin, direction) in enumerate(pins):
        y = -half + 20 + 20 * index
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={pin} dir={direction}}}")
        lines.append(f"T {{{pin}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -55 -{half + 25} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} 60 -{half + 25} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def label(x, y, flip, index, net):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}\n"


def bfet_schematic(name="gintrig_bfet", model="nfet_01v8", devices=BFET_DEVICES,
                   width=BFET_WIDTH, fingers=BFET_FINGERS, length=BFET_LENGTH, note=BFET_NOTE,
                   row=BFET_DEVICES):
    text = "\n".join(banner(f"{name}.sch",
                            f"BFET array, {devices * width} um, written by generate.py")) + "\n"
    text += "G {}\nK {}\nV {}\nS {}\nE {}\n"
    text += f"T {{{note}}} 0 -460 0 0 0.3 0.3 {{}}\n"

    # ports
    text += "C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}\n"
    text += "C {devices/ipin.sym} -200 -250 0 0 {name=p2 lab=GATE}\n"
    text += "C {devices/iopin.sym} -200 -200 0 0 {name=p3 lab=VSS}\n"
    text += label(-170, -300, 1, 1, "VDD") + label(-170, -250, 1, 2, "GATE") + label(-170, -200, 1, 3, "VSS")
    for y, net in ((-300, "VDD"), (-250, "GATE"), (-200, "VSS")):
        text += f"N -200 {y} -170 {y} {{lab={net}}}\n"

    # devices, each pin met by a label
    index = 4
    for device in range(1, devices + 1):
        x = 40 + BFET_PITCH * ((device - 1) % row)
        y = -250 + 150 * ((device - 1) // row)
        text += MOSFET.format(x=x, y=y, index=device, length=length, width=width, fingers=fingers,
                              model=model)
        text += label(x + 20, y - 30, 1, index, "VDD")
        text += label(x - 20, y, 0, index + 1, "GATE")
        text += label(x + 20, y, 1, index + 2, "VSS")
        text += label(x + 20, y + 30, 1, index + 3, "VSS")
        index += 4
    return text


def main():
    parser = argparse.ArgumentParser(description="writes the leaf symbols and the BFET schematics")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, (description, pins) in SYMBOLS.items():
        (out / f"{name}.sym").write_text(symbol(name, description, pins))
    (out / "gintrig_bfet.sch").write_text(bfet_schematic())
    (out / "gintrig5v_bfet.sch").write_text(
        bfet_schematic("gintrig5v_bfet", "nfet_g5v0d10v5", BFET5V_DEVICES, BFET5V_WIDTH,
                       BFET5V_FINGERS, BFET5V_LENGTH, BFET5V_NOTE, BFET5V_ROW))


if __name__ == "__main__":
    main()
