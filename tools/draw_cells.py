#!/usr/bin/env python3
"""Draw the leaf-cell schematics of the ring, band caps, output buffer and bias."""
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
NOTE = "Drawn by tools/draw_cells.py: change the script and redraw, not this file."

# pin offsets from the symbol origin
MOS_PINS = {"n": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
            "p": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}}


class Sheet:
    def __init__(self, ports):
        self.lines = [f"T {{{NOTE}}} -700 -560 0 0 0.3 0.3 {{}}"]
        self.labels = 0
        for index, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -700 {-500 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 1 {{name=l{self.labels} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, kind, name, x, y, d, g, s, b, w, l, note, nf=1, flavour=""):
        model = ("nfet_01v8" if kind == "n" else "pfet_01v8") + flavour
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X}}")
        for pin, net in zip("DGSB", (d, g, s, b)):
            dx, dy = MOS_PINS[kind][pin]
            self.label(x + dx, y + dy, net)
        self.text(x + 60, y - 45, note)

    def res(self, name, x, y, p, m, b, w, l, note):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
                          f"{{name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.label(x - 20, y, b)
        self.text(x + 40, y - 45, note)

    def cap(self, name, x, y, top, bottom, w, l, note):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self.label(x, y - 30, top)
        self.label(x, y + 30, bottom)
        self.text(x + 40, y - 45, note)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER + "\n".join(self.lines) + "\n")


# ring: main inverter, cross-coupled inverter and injection stack, each current-starved
MAIN = {"wn": 3, "wp": 8, "wsn": 18, "wsp": 72}
CROSS = {"wn": 0.5, "wp": 1.35, "wsn": 1, "wsp": 4}
INJECT = {"wn": 1.5, "wp": 4, "wsn": 9, "wsp": 36}
L_SWITCH = 0.15
L_STARVE = 0.25
P_FLAVOUR = "_lvt"
L_PSWITCH = 0.35


def starved(sheet, x, y, tag, node_in, node_out, pbias, nbias, size, notes):
    """Four-device starved inverter, drawn as one column."""
    top, bottom = f"P{tag}", f"N{tag}"
    sheet.mos("p", f"M{tag}PS", x, y, top, pbias, "VDD", "VDD", size["wsp"], L_STARVE, notes[0])
    sheet.mos("p", f"M{tag}P", x, y + 120, node_out, node_in, top, "VDD", size["wp"], L_PSWITCH, notes[1],
              flavour=P_FLAVOUR)
    sheet.mos("n", f"M{tag}N", x, y + 240, node_out, node_in, bottom, "VSS", size["wn"], L_SWITCH, notes[2])
    sheet.mos("n", f"M{tag}NS", x, y + 360, bottom, nbias, "VSS", "VSS", size["wsn"], L_STARVE, notes[3])


def draw_ring(path):
    ports = [("iopin", "VDD"), ("iopin", "VSS")] + [("iopin", f"R{k}") for k in range(8)] + \
            [("ipin", f"INJ{k}") for k in (0, 2, 4, 6)] + \
            [("ipin", n) for n in ("EN", "EN_B", "PBIAS_RING", "NBIAS_RING", "PBIAS_INJ", "NBIAS_INJ")]
    sheet = Sheet(ports)
    for s in range(8):
        x = s * 700
        sheet.text(x, -150, f"node R{s}")
        notes = ["starving source, wide: little drop at ss_cold", "low-Vt pull-up, strong at ss_cold",
                 "pull-down, R(s) from R(s+3)", "starving sink, wide: little drop at ss_cold"]
        starved(sheet, x, 0, f"M{s}", f"R{(s + 3) % 8}", f"R{s}", "PBIAS_RING", "NBIAS_RING", MAIN, notes)
        notes = ["cross-pair source", "cross-pair pull-up, a sixth of main",
                 "cross-pair pull-down, a sixth of main", "cross-pair sink"]
        starved(sheet, x, 560, f"X{s}", f"R{(s + 4) % 8}", f"R{s}", "PBIAS_RING", "NBIAS_RING", CROSS, notes)
        if s % 2 == 0:
            notes = ["injection source, off until EN_LATE", "injection pull-up, half of main",
                     "injection pull-down, half of main", "injection sink, off until EN_LATE"]
            starved(sheet, x, 1120, f"I{s}", f"INJ{s}", f"R{s}", "PBIAS_INJ", "NBIAS_INJ", INJECT, notes)
        else:
            notes = ["dummy source, loads like injection", "dummy pull-up, gate off",
                     "dummy pull-down, gate off", "dummy sink"]
            top, bottom = f"PD{s}", f"ND{s}"
            sheet.mos("p", f"MD{s}PS", x, 1120, top, "PBIAS_INJ", "VDD", "VDD", INJECT["wsp"], L_STARVE, notes[0])
            sheet.mos("p", f"MD{s}P", x, 1240, f"R{s}", "VDD", top, "VDD", INJECT["wp"], L_PSWITCH, notes[1],
                      flavour=P_FLAVOUR)
            sheet.mos("n", f"MD{s}N", x, 1360, f"R{s}", "VSS", bottom, "VSS", INJECT["wn"], L_SWITCH, notes[2])
            sheet.mos("n", f"MD{s}NS", x, 1480, bottom, "NBIAS_INJ", "VSS", "VSS", INJECT["wsn"], L_STARVE, notes[3])
        # reset: R0..R3 held low and R4..R7 high while EN is low, each node with one of each device
        if s < 4:
            sheet.mos("n", f"MR{s}N", x, 1680, f"R{s}", "EN_B", "VSS", "VSS", 0.42, 0.15, "reset low, minimum")
            sheet.mos("p", f"MR{s}P", x, 1800, f"R{s}", "VDD", "VDD", "VDD", 0.42, 0.15, "dummy, matches R(s+4) reset")
        else:
            sheet.mos("p", f"MR{s}P", x, 1680, f"R{s}", "EN", "VDD", "VDD", 0.42, 0.15, "reset high, minimum")
            sheet.mos("n", f"MR{s}N", x, 1800, f"R{s}", "VSS", "VSS", "VSS", 0.42, 0.15, "dummy, matches R(s-4) reset")
    sheet.write(path)


# band capacitor units
UNIT_SIDE = 1.7
SWITCH_W = 1


def draw_bandcap(path):
    sheet = Sheet([("iopin", "VSS"), ("iopin", "NODE"), ("ipin", "B0"), ("ipin", "B1"), ("ipin", "B2")])
    units = [("B0", "P0")] + [("B1", f"P1{c}") for c in "AB"] + [("B2", f"P2{c}") for c in "ABCD"]
    for index, (bit, plate) in enumerate(units):
        x = index * 500
        first = index == 0
        sheet.cap(f"C{index}", x, 0, "NODE", plate, UNIT_SIDE, UNIT_SIDE,
                  "unit, about 7 fF: band spans the corner spread" if first else "unit")
        sheet.mos("n", f"M{index}", x - 20, 150, plate, bit, "VSS", "VSS", SWITCH_W, 0.15,
                  "switch, Ron*C well under a cycle; small off junction" if first else "switch")
    sheet.write(path)


def draw_outbuf(path):
    sheet = Sheet([("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "IN"), ("opin", "OUT")])
    sheet.mos("p", "M1P", 0, 0, "MID", "IN", "VDD", "VDD", 4.5, 0.3, "trip point near VDD/2 for 50% duty")
    sheet.mos("n", "M1N", 0, 150, "MID", "IN", "VSS", "VSS", 0.84, 0.3, "4x min area for matching")
    sheet.mos("p", "M2P", 500, 0, "OUT", "MID", "VDD", "VDD", 4, 0.15, "drives 20 fF with sharp edges")
    sheet.mos("n", "M2N", 500, 150, "OUT", "MID", "VSS", "VSS", 1.6, 0.15, "drives 20 fF with sharp edges")
    sheet.write(path)


# bias: resistor-fed reference diode, mirrors, enable and late enable
REF_R = {"w": 0.69, "l": 18}
RING_DIODE_N = 0.5
RING_DIODE_P = 2
RING_MIRROR_W = 8
DELAY_R = {"w": 0.69, "l": 45}
DELAY_C = 7
INJECT_DELAY_R = {"w": 0.69, "l": 45}


def draw_bias(path):
    ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("opin", "EN_B"), ("opin", "EN_LATE"),
             ("opin", "EN_LATE_B"), ("opin", "NBIAS"), ("opin", "PBIAS_RING"), ("opin", "NBIAS_RING"),
             ("opin", "PBIAS_INJ"), ("opin", "NBIAS_INJ")]
    s = Sheet(ports)
    s.text(0, -150, "reference: I = (VDD - Vgs) / R1, about 100 uA at tt")
    s.mos("p", "MP1", 0, 0, "RT", "EN_B", "VDD", "VDD", 2, 0.15, "opens the reference while EN is low")
    s.res("R1", 0, 200, "RT", "NBIAS", "VSS", REF_R["w"], REF_R["l"], "about 8 kohm: 100 uA at tt")
    s.mos("n", "MN1", 0, 400, "NBIAS", "NBIAS", "VSS", "VSS", 2, 1, "NBIAS diode, 1/11 of the buffer tail")
    s.mos("n", "MC1", 400, 400, "NBIAS", "EN_B", "VSS", "VSS", 0.42, 0.15, "tail off while EN is low")
    # ring starving bias
    s.mos("n", "MN2", 900, 400, "PBIAS_RING", "NBIAS", "VSS", "VSS", RING_MIRROR_W, 0.5,
          "ring reference, short to keep NBIAS fast")
    s.mos("p", "MP2", 900, 0, "PBIAS_RING", "PBIAS_RING", "VDD", "VDD", RING_DIODE_P, 0.25,
          "ring pfet diode, a 36th of a ring source")
    s.mos("p", "MP3", 1300, 0, "NBIAS_RING", "PBIAS_RING", "VDD", "VDD", 3 * RING_DIODE_P, 0.25,
          "3x MP2: NBIAS_RING settles with PBIAS_RING")
    s.mos("n", "MN3", 1300, 400, "NBIAS_RING", "NBIAS_RING", "VSS", "VSS", 3 * RING_DIODE_N, 0.25,
          "ring nfet diode, a 12th of a ring sink")
    s.mos("n", "MC2", 1700, 400, "NBIAS_RING", "EN_B", "VSS", "VSS", 4, 0.15, "ring off fast: 1.3 pF of gates")
    s.mos("p", "MC3", 1700, 0, "PBIAS_RING", "EN", "VDD", "VDD", 4, 0.15, "ring off fast: 1.3 pF of gates")
    # injection bias follows the ring bias once EN_INJ is high
    s.mos("n", "MG1", 2200, 400, "NBIAS_INJ", "EN_INJ", "NBIAS_RING", "VSS", 1, 0.15, "pass gate")
    s.mos("p", "MG2", 2500, 400, "NBIAS_INJ", "EN_INJ_B", "NBIAS_RING", "VDD", 1, 0.15, "pass gate")
    s.mos("n", "MG3", 2800, 400, "NBIAS_INJ", "EN_INJ_B", "VSS", "VSS", 4, 0.15, "injection off until drivers settle")
    s.mos("n", "MG4", 2200, 0, "PBIAS_INJ", "EN_INJ", "PBIAS_RING", "VSS", 1, 0.15, "pass gate")
    s.mos("p", "MG5", 2500, 0, "PBIAS_INJ", "EN_INJ_B", "PBIAS_RING", "VDD", 1, 0.15, "pass gate")
    s.mos("p", "MG6", 2800, 0, "PBIAS_INJ", "EN_INJ", "VDD", "VDD", 4, 0.15, "injection off until drivers settle")
    # enable buffer and late enable: RC delay of about 2 ns
    s.mos("p", "ME1", 0, 700, "EN_B", "EN", "VDD", "VDD", 2, 0.15, "EN_B drives the reset gates")
    s.mos("n", "ME2", 0, 850, "EN_B", "EN", "VSS", "VSS", 1, 0.15, "EN_B drives the reset gates")
    s.res("R2", 400, 750, "EN_B", "ED", "VSS", DELAY_R["w"], DELAY_R["l"], "about 20 kohm, delay resistor")
    s.cap("C1", 700, 750, "ED", "VSS", DELAY_C, DELAY_C, "about 100 fF: RC near 2 ns")
    # EN_LATE = NOR(ED, EN_B): late to rise, falls with EN
    s.mos("p", "ME3", 1100, 550, "EL", "EN_B", "VDD", "VDD", 2, 0.15, "late enable NOR, falls with EN")
    s.mos("p", "ME3B", 1100, 700, "EN_LATE", "ED", "EL", "VDD", 2, 0.15, "late enable NOR")
    s.mos("n", "ME4", 1100, 850, "EN_LATE", "ED", "VSS", "VSS", 0.5, 0.15, "late enable NOR")
    s.mos("n", "ME4B", 1100, 1000, "EN_LATE", "EN_B", "VSS", "VSS", 0.5, 0.15, "late enable NOR")
    s.mos("p", "ME5", 1500, 700, "EN_LATE_B", "EN_LATE", "VDD", "VDD", 1, 0.15, "late enable, inverted")
    s.mos("n", "ME6", 1500, 850, "EN_LATE_B", "EN_LATE", "VSS", "VSS", 0.5, 0.15, "late enable, inverted")
    s.res("R3", 1900, 750, "EN_LATE_B", "EJ", "VSS", INJECT_DELAY_R["w"], INJECT_DELAY_R["l"], "about 20 kohm, second delay")
    s.cap("C2", 2200, 750, "EJ", "VSS", 14, 14, "about 400 fF: driver bias settles first")
    # EN_INJ = NOR(EJ, EN_B): later still, falls with EN
    s.mos("p", "ME7", 2600, 550, "EI", "EN_B", "VDD", "VDD", 2, 0.15, "injection enable NOR, falls with EN")
    s.mos("p", "ME7B", 2600, 700, "EN_INJ", "EJ", "EI", "VDD", 2, 0.15, "injection enable NOR")
    s.mos("n", "ME8", 2600, 850, "EN_INJ", "EJ", "VSS", "VSS", 0.5, 0.15, "injection enable NOR")
    s.mos("n", "ME8B", 2600, 1000, "EN_INJ", "EN_B", "VSS", "VSS", 0.5, 0.15, "injection enable NOR")
    s.mos("p", "ME9", 3000, 700, "EN_INJ_B", "EN_INJ", "VDD", "VDD", 1, 0.15, "injection enable, inverted")
    s.mos("n", "ME10", 3000, 850, "EN_INJ_B", "EN_INJ", "VSS", "VSS", 0.5, 0.15, "injection enable, inverted")
    s.write(path)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "xschem"
    draw_ring(f"{folder}/amalock_ring.sch")
    draw_bandcap(f"{folder}/amalock_bandcap.sch")
    draw_outbuf(f"{folder}/amalock_outbuf.sch")
    draw_bias(f"{folder}/amalock_bias.sch")
