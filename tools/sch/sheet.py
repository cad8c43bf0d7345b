# ----------------------------------------------------------------------------
# sheet.py    xschem sheet writer for the select-path generators
# ----------------------------------------------------------------------------

class Sheet:
    def __init__(self, banner):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.text(banner, -400, -700, 0.4)
        self.labels = 0
        self.slot = 0
        self.caps = 0
        self.sized_by = None

    def text(self, s, x, y, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def pins(self, ports):
        for index, (kind, net) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -400 {-620 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def place(self):
        x, y = 240 * (self.slot % 10), 200 * (self.slot // 10)
        self.slot += 1
        return x, y

    def fet(self, name, kind, w, d, g, s, reason=None, l=0.15):
        x, y = self.place()
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        body = "VSS" if kind == "n" else "VDD"
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={l} W={w} nf=1 mult=1 model={model} spiceprefix=X}}")
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.label(x + 20, y - 30, top, 1)
        self.label(x - 20, y, g)
        self.label(x + 20, y + 30, bottom, 1)
        self.label(x + 20, y, body, 1)
        # a device without its own reason is sized with the last one that has one
        if reason:
            self.sized_by = name
        self.text(reason or f"as {self.sized_by}", x - 40, y + 50, 0.15)

    def wire(self, net, value):
        x, y = self.place()
        self.caps += 1
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 "
                          f"{{name=CW{self.caps} m=1 value={value} footprint=1206 device=\"wire estimate\"}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "VSS")
        self.text("wire estimate", x - 40, y + 50, 0.15)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
