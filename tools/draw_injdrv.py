#!/usr/bin/env python3
"""Draw the injection driver schematic."""
import sys
out = []
out.append("v {xschem version=3.4.5 file_version=1.2}")
out += ["G {}", "K {}", "V {}", "S {}", "E {}"]
out.append("T {Drawn by tools/draw_injdrv.py: change the script and redraw, not this file.} -700 -560 0 0 0.3 0.3 {}")
lab_count = [0]

def lab(x, y, net, right):
    lab_count[0] += 1
    flip = 1 if right else 0
    out.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab_count[0]} lab={net}}}")

def text(x, y, s):
    out.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")

def mos(sym, x, y, name, W, L, nf, model, d, g, s, b, note):
    out.append(f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={L} W={W} nf={nf} mult=1 model={model} spiceprefix=X}}")
    pfet = sym.startswith("pfet")
    top, bot = (s, d) if pfet else (d, s)
    lab(x + 20, y - 30, top, True)
    lab(x + 20, y + 30, bot, True)
    lab(x + 20, y, b, True)
    lab(x - 20, y, g, False)
    text(x + 130, y - 20, note)

# ports, in .subckt order
ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "INJ"),
         ("ipin", "EN"), ("ipin", "EN_B"), ("ipin", "EN_LATE"), ("ipin", "EN_LATE_B")]
for i, (kind, net) in enumerate(ports):
    out.append(f"C {{{kind}.sym}} -700 {-400 + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")

# coupling capacitor, bottom plate (c1) on the driven side
out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} -300 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}")
lab(-300, -30, "A", True)
lab(-300, 30, "IN", True)
text(-280, 50, "About 100 fF. With the Miller-reduced R1 it sets the high-pass corner\nnear 110 MHz. It is kept this small so that the shorted first stage\ncharges it within the 2 ns before EN_LATE. The bottom plate (c1) faces the PPF.")

# feedback resistor
out.append("C {sky130_fd_pr/res_high_po.sym} -300 -300 0 0 {name=R1 W=0.35 L=128 model=res_high_po spiceprefix=X mult=1}")
lab(-300, -330, "B", True)
lab(-300, -270, "A", True)
lab(-320, -300, "VSS", False)
text(-280, -300, "About 120 kohm, Miller-reduced to about 8 kohm at A.\nThe high-pass corner stays under 150 MHz at ff_hot.")

# first stage
mos("pfet_01v8", 300, -200, "M3", 9, 0.15, 4, "pfet_01v8", "PH1", "EN_B", "VDD", "VDD",
    "Header, twice M2. Regular Vt keeps power-down leakage low.")
mos("pfet_01v8_lvt", 300, -60, "M2", 4.5, 0.35, 2, "pfet_01v8_lvt", "B", "A", "PH1", "VDD",
    "Low Vt. A regular-Vt pfet is subthreshold at the trip point at ss_cold,\nwhere the stage then has no gain at 1 GHz. Width sets the trip point near mid-rail.")
mos("nfet_01v8_lvt", 300, 60, "M1", 1.5, 0.15, 2, "nfet_01v8_lvt", "B", "A", "NF1", "VSS",
    "Low Vt, sized for a stage gain of about 3 at 1 GHz at ss_cold\nwithin the current budget at tt.")
mos("nfet_01v8", 300, 200, "M4", 3, 0.15, 2, "nfet_01v8", "NF1", "EN", "VSS", "VSS",
    "Footer, twice M1.")

# shorting gate
mos("nfet_01v8_lvt", 1100, -60, "M5", 2, 0.15, 1, "nfet_01v8_lvt", "A", "EN_LATE_B", "B", "VSS",
    "Low Vt and 2 um: a minimum gate left A and B\n0.4 V apart at ss_cold while shorted.")
mos("pfet_01v8_lvt", 1100, 60, "M6", 2, 0.35, 1, "pfet_01v8_lvt", "B", "EN_LATE", "A", "VDD",
    "Low Vt, as M5.")

# second stage
mos("pfet_01v8", 1900, -200, "M9", 13.5, 0.15, 6, "pfet_01v8", "PH2", "EN_LATE_B", "VDD", "VDD",
    "Header of the second stage, 1.5 times M3.")
mos("pfet_01v8_lvt", 1900, -60, "M8", 6.75, 0.35, 3, "pfet_01v8_lvt", "INJ", "B", "PH2", "VDD",
    "M7 to M10 copy the first stage at 1.5 times its width, so their threshold\nfollows the bias at B at every corner. Sized for 10 fF; the injection\nstack and wire load INJ with about 20 fF, which skews INJ at ss_cold.")
mos("nfet_01v8_lvt", 1900, 60, "M7", 2.25, 0.15, 3, "nfet_01v8_lvt", "INJ", "B", "NF2", "VSS",
    "1.5 times M1.")
mos("nfet_01v8", 1900, 200, "M10", 4.5, 0.15, 3, "nfet_01v8", "NF2", "EN_LATE", "VSS", "VSS",
    "Footer, 1.5 times M4.")
mos("nfet_01v8", 1900, 360, "M11", 0.42, 0.15, 1, "nfet_01v8", "INJ", "EN_LATE_B", "VSS", "VSS",
    "Minimum. It holds INJ low while EN_LATE is low.")

# group titles
text(260, -320, "First stage")
text(1060, -180, "Shorting gate")
text(1860, -320, "Second stage, NOR of B and EN_LATE_B")

open(sys.argv[1] if len(sys.argv) > 1 else "xschem/amalock_injdrv.sch", "w").write("\n".join(out) + "\n")
