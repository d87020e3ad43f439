#!/usr/bin/env python3
"""Draw the input buffer and polyphase filter schematics."""
import sys
out_dir = sys.argv[1] if len(sys.argv) > 1 else "xschem"
HEADER = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
          "T {Drawn by tools/draw_front.py: change the script and redraw, not this file.} -700 -560 0 0 0.3 0.3 {}\n")
class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0
    def lab(self, x, y, net, rot=0, flip=0):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.nlab} lab={net}}}")
    def text(self, x, y, s):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")
    def nfet(self, name, x, y, d, g, s, b, w, l, nf, note):
        self.lines.append(f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1 model=nfet_01v8 spiceprefix=X}}")
        self.lab(x+20, y-30, d, 0, 1)
        self.lab(x-20, y, g)
        self.lab(x+20, y+30, s, 0, 1)
        self.lab(x+20, y, b, 0, 1)
        self.text(x+160, y-20, note)
    def res(self, name, x, y, p, m, b, w, l, note):
        self.lines.append(f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}")
        self.lab(x, y-30, p, 0, 1)
        self.lab(x, y+30, m, 0, 1)
        self.lab(x-20, y, b)
        self.text(x+90, y-20, note)
    def cap(self, name, x, y, c0, c1, w, l, note):
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} MF=1 model=cap_mim_m3_1 spiceprefix=X}}")
        self.lab(x, y-30, c0, 0, 1)
        self.lab(x, y+30, c1, 0, 1)
        self.text(x+90, y-20, note)
    def pins(self, x, y, ports):
        for i, (kind, net) in enumerate(ports):
            rot, flip = (0, 0)
            self.lines.append(f"C {{{kind}.sym}} {x} {y + 20*i} {rot} {flip} {{name=p{i+1} lab={net}}}")
    def write(self, path):
        open(path, "w").write(HEADER + "\n".join(self.lines) + "\n")

# input buffer
s = Sheet()
s.pins(-300, -300, [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "CKP"), ("ipin", "CKN"),
                    ("ipin", "NBIAS"), ("opin", "BP"), ("opin", "BN")])
s.res("R1", 200, -200, "VDD", "BN", "VSS", 1.41, 1.83, "700 ohm\nCM at VDD - 0.35 V")
s.res("R2", 800, -200, "VDD", "BP", "VSS", 1.41, 1.83, "700 ohm\nmatches R1")
s.nfet("M1", 180, 0, "BN", "CKP", "TAIL", "VSS", 10, 0.15, 5,
       "5 x 2 um, soft switching\nkeeps PPF harmonics low")
s.nfet("M2", 780, 0, "BP", "CKN", "TAIL", "VSS", 10, 0.15, 5, "matches M1")
s.nfet("M3", 480, 200, "TAIL", "NBIAS", "VSS", "VSS", 22, 1, 11,
       "11 x 2 um against the NBIAS diode\n1.0 mA with Vds near the knee")
s.write(f"{out_dir}/amalock_inbuf.sch")

# polyphase filter
R_LEN = 16.14
stages = [  # (cap side, pole note)
    (5.18, "57 fF, pole 0.7 GHz"),
    (4.31, "40 fF, pole 1.0 GHz"),
    (3.55, "27 fF, pole 1.45 GHz"),
]
phases = ["0", "90", "180", "270"]
def node(stage, k):
    if stage == 0:
        return ["BN", "BP", "BP", "BN"][k]
    if stage == 3:
        return "Q" + phases[k]
    return f"N{stage}_{phases[k]}"
s = Sheet()
s.pins(-300, -300, [("iopin", "VSS"), ("ipin", "BP"), ("ipin", "BN"),
                    ("opin", "Q0"), ("opin", "Q90"), ("opin", "Q180"), ("opin", "Q270")])
for st, (side, pole) in enumerate(stages):
    x0 = st * 800
    s.text(x0, -120, f"stage {st + 1}")
    for k in range(4):
        y = k * 160
        rnote = "4 kohm\nlight load on the buffer" if st == 0 else "4 kohm\nsame level as stage 1"
        s.res(f"R{st + 1}{k}", x0, y, node(st, k), node(st + 1, k), "VSS", 1.41, R_LEN, rnote)
        # each output takes its cap from the input of the phase 90 degrees later
        s.cap(f"C{st + 1}{k}", x0 + 300, y, node(st, (k + 1) % 4), node(st + 1, k), side, side, pole)
s.write(f"{out_dir}/amalock_ppf.sch")
