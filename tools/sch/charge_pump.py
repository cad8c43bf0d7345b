#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# charge_pump.py    writes the charge pump schematic from its device table
# ----------------------------------------------------------------------------
import sys

PR = "sky130_fd_pr"
PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "UP"), ("ipin", "UPB"),
         ("ipin", "DN"), ("ipin", "DNB"), ("iopin", "IREF")] + \
        [("ipin", f"ICP{b}") for b in (4, 3, 2, 1, 0)] + \
        [("ipin", f"TRIM{b}") for b in (5, 4, 3, 2, 1, 0)] + \
        [("ipin", "PRESET"), ("ipin", "VMID"), ("iopin", "VCTRL")]

P = dict(
    # unit devices
    wn=1.0, ln=1.0, wp=4.0, lp=1.0,
    # steering switches
    wsp=4.0, lsp=0.25, nsp=12, wsn=4.0, lsn=0.15, nsn=4,
    # switch drivers
    wdf=4.0, wds=3.0, wdr=3.0, wdn=1.0,
    # trim switches
    wbp=1.0, lbp=0.35, wgp=20.0, wbn=0.5, lbn=0.15, wgn=8.0,
    # follower
    win=1.5, lin=0.35, nin=2, wfp=4.0, lfp=0.5, wfn=2.0, lfn=0.5, nmir=2, nout=10,
    wcap=30.0, ntail=24,
)


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.count = 0

    def text(self, s, x, y, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.count} lab={net}}}")

    def inst(self, sym, x, y, attrs, pins, reason=None):
        self.lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{attrs}}}")
        for (dx, dy), net in pins:
            self.label(x + dx, y + dy, net)
        if reason:
            self.text(reason, x + 40, y - 60)


def g(v):
    return f"{v:.3g}"


def main(out):
    p = P
    sh = Sheet()
    sh.text("charge_pump.sch    steered charge pump with replica and trim", -400, -700, 0.4)
    for index, (kind, net) in enumerate(PORTS):
        sh.inst(f"{kind}.sym", -400, -640 + 20 * index, f"name=p{index + 1} lab={net}", [])

    devices = []

    def fet(name, kind, d, gate, s, w, l, mult=1, reason=None, lvt=False):
        devices.append((name, kind, d, gate, s, w, l, mult, reason, lvt))

    # reference and ICP DAC
    fet("MREF", "n", "IREF", "IREF", "VSS", p["wn"], p["ln"], 16, "IREF diode, 16 units of 0.625 uA")
    for b in range(5):
        fet(f"MDAC{b}", "n", f"DAC{b}", "IREF", "VSS", p["wn"], p["ln"], 2 ** b, f"ICP{b} weight, {2 ** b} units of Icp/16")
        fet(f"MICP{b}", "n", "VBP", f"ICP{b}", f"DAC{b}", 0.42 * 2 ** min(b, 3), 0.15, 1, "drain switch, small drop")
    fet("MPREF", "p", "VBP", "VBP", "VDD", p["wp"], p["lp"], 5, "Icp/16 diode, 5 units so one unit is 1.25% of Icp")
    fet("MPCOPY", "p", "VBN", "VBP", "VDD", p["wp"], p["lp"], 5, "copies Icp/16 to the NMOS side")
    fet("MNREF", "n", "VBN", "VBN", "VSS", p["wn"], p["ln"], 5, "Icp/16 diode for DN, 5 units")

    # output sources and steering
    fet("MUP", "p", "UPTAIL", "VBP", "VDD", p["wp"], p["lp"], 80, "UP source, 80 units is Icp, long for output resistance")
    fet("MDN", "n", "DNTAIL", "VBN", "VSS", p["wn"], p["ln"], 80, "DN sink, 80 units is Icp")
    fet("MSUP", "p", "VCTRL", "GUP", "UPTAIL", p["wsp"], p["lsp"], p["nsp"], "UP to VCTRL, 0.4 V headroom at ss and 1.3 V")
    fet("MSUR", "p", "REPL", "GUR", "UPTAIL", p["wsp"], p["lsp"], p["nsp"], "UP to replica, equal to MSUP")
    fet("MSDN", "n", "VCTRL", "GDN", "DNTAIL", p["wsn"], p["lsn"], p["nsn"], "DN to VCTRL")
    fet("MSDR", "n", "REPL", "GDR", "DNTAIL", p["wsn"], p["lsn"], p["nsn"], "DN to replica, equal to MSDN")

    # switch drivers, skewed so that a switch closes before its partner opens
    fet("MDUPN", "n", "GUP", "UP", "VSS", p["wdf"], 0.15, 1, "fast fall, MSUP closes first")
    fet("MDUPP", "p", "GUP", "UP", "VDD", p["wds"], 0.15, 1, "slow rise")
    fet("MDURN", "n", "GUR", "UPB", "VSS", p["wdf"], 0.15, 1, "fast fall, MSUR closes first")
    fet("MDURP", "p", "GUR", "UPB", "VDD", p["wds"], 0.15, 1, "slow rise")
    fet("MDDNP", "p", "GDN", "DNB", "VDD", p["wdr"], 0.15, 1, "fast rise, MSDN closes first")
    fet("MDDNN", "n", "GDN", "DNB", "VSS", p["wdn"], 0.15, 1, "slow fall")
    fet("MDDRP", "p", "GDR", "DN", "VDD", p["wdr"], 0.15, 1, "fast rise, MSDR closes first")
    fet("MDDRN", "n", "GDR", "DN", "VSS", p["wdn"], 0.15, 1, "slow fall")

    # trim DACs
    for b in range(5):
        fet(f"MTUP{b}", "p", f"UT{b}", "VBP", "VDD", p["wp"], p["lp"], 2 ** b, f"UP trim, {2 ** b} units")
        fet(f"MBUP{b}", "p", "UPTRIM", f"TRIMB{b}", f"UT{b}", p["wbp"] * 2 ** b, p["lbp"], 1, "on for TRIM bit set")
        fet(f"MTDN{b}", "n", f"DT{b}", "VBN", "VSS", p["wn"], p["ln"], 2 ** b, f"DN trim, {2 ** b} units")
        fet(f"MBDN{b}", "n", "DNTRIM", f"TRIMB{b}", f"DT{b}", max(0.42, p["wbn"] * 2 ** b), p["lbn"], 1, "on for TRIM bit clear")
    fet("MTDNX", "n", "DNTRIM", "VBN", "VSS", p["wn"], p["ln"], 1, "the extra unit that makes |code| for negative codes")
    fet("MGUP", "p", "UPTAIL", "TRIM5", "UPTRIM", p["wgp"], p["lbp"], 1, "UP trim for positive codes")
    fet("MGDN", "n", "DNTAIL", "TRIM5", "DNTRIM", p["wgn"], p["lbn"], 1, "DN trim for negative codes")
    for b in range(5):
        fet(f"MINVN{b}", "n", f"TRIMB{b}", f"TRIM{b}", "VSS", 0.42, 0.15, 1, "static inverter")
        fet(f"MINVP{b}", "p", f"TRIMB{b}", f"TRIM{b}", "VDD", 0.84, 0.15, 1, "static inverter")

    # enable
    fet("MENN", "n", "ENB", "EN", "VSS", 0.42, 0.15, 1, "static inverter")
    fet("MENP", "p", "ENB", "EN", "VDD", 0.84, 0.15, 1, "static inverter")
    fet("MOFFREF", "n", "IREF", "ENB", "VSS", 1.0, 0.15, 1, "stops the DAC and the follower")
    fet("MOFFN", "n", "VBN", "ENB", "VSS", 1.0, 0.15, 1, "turns DN off")
    fet("MOFFP", "p", "VBP", "EN", "VDD", 1.0, 0.5, 1, "turns UP off")
    fet("MOFFF", "p", "VBF", "EN", "VDD", 1.0, 0.5, 1, "turns the P tail off")

    # replica follower
    fet("MFNT", "n", "NTAIL", "IREF", "VSS", p["wn"], p["ln"], p["ntail"], "N pair tail, 15 uA")
    fet("MFBN", "n", "VBF", "IREF", "VSS", p["wn"], p["ln"], p["ntail"], "15 uA for the P tail diode")
    fet("MFBP", "p", "VBF", "VBF", "VDD", p["wp"], p["lp"], 10, "P tail diode")
    fet("MFNB", "n", "NBOOST", "IREF", "VSS", p["wn"], p["ln"], 2 * p["ntail"], "N tail boost in preset, 30 uA")
    fet("MFNS", "n", "NTAIL", "PRESET", "NBOOST", 1.0, 0.15, 1, "boost switch")
    fet("MFBB", "n", "VBOOST", "IREF", "VSS", p["wn"], p["ln"], 2 * p["ntail"], "P tail boost in preset, 30 uA")
    fet("MFBS", "n", "VBF", "PRESET", "VBOOST", 1.0, 0.15, 1, "boost switch")
    fet("MFPT", "p", "PTAIL", "VBF", "VDD", p["wp"], p["lp"], 10, "P pair tail, 15 uA")
    fet("MFN1", "n", "FX", "VIN", "NTAIL", p["win"], p["lin"], p["nin"], "lvt pair works down to 0.5 V", lvt=True)
    fet("MFN2", "n", "FZ", "REPL", "NTAIL", p["win"], p["lin"], p["nin"], "lvt pair", lvt=True)
    fet("MFP1", "p", "FY", "VIN", "PTAIL", p["win"] * 2, p["lin"], p["nin"], "lvt pair works up to 1.3 V", lvt=True)
    fet("MFP2", "p", "FW", "REPL", "PTAIL", p["win"] * 2, p["lin"], p["nin"], "lvt pair", lvt=True)
    fet("MFX", "p", "FX", "FX", "VDD", p["wfp"], p["lfp"], p["nmir"], "source side diode")
    fet("MFZ", "p", "FZ", "FZ", "VDD", p["wfp"], p["lfp"], p["nmir"], "folds the N pair into the sink side")
    fet("MFZC", "p", "FY", "FZ", "VDD", p["wfp"], p["lfp"], p["nmir"], "copy into FY")
    fet("MFY", "n", "FY", "FY", "VSS", p["wfn"], p["lfn"], p["nmir"], "sink side diode")
    fet("MFW", "n", "FW", "FW", "VSS", p["wfn"], p["lfn"], p["nmir"], "folds the P pair into the source side")
    fet("MFWC", "n", "FX", "FW", "VSS", p["wfn"], p["lfn"], p["nmir"], "copy into FX")
    fet("MFPO", "p", "REPL", "FX", "VDD", p["wfp"], p["lfp"], p["nout"], "sources 100 uA with one pair alive")
    fet("MFNO", "n", "REPL", "FY", "VSS", p["wfn"], p["lfn"], p["nout"], "sinks 100 uA with one pair alive")

    # preset
    fet("MPSN", "n", "PRESETB", "PRESET", "VSS", 0.42, 0.15, 1, "static inverter")
    fet("MPSP", "p", "PRESETB", "PRESET", "VDD", 0.84, 0.15, 1, "static inverter")
    fet("MINCN", "n", "VIN", "PRESETB", "VCTRL", 1.0, 0.15, 1, "follower input from VCTRL")
    fet("MINCP", "p", "VIN", "PRESET", "VCTRL", 1.0, 0.15, 1, "follower input from VCTRL")
    fet("MINMN", "n", "VIN", "PRESET", "VMID", 1.0, 0.15, 1, "follower input from VMID in preset")
    fet("MINMP", "p", "VIN", "PRESETB", "VMID", 1.0, 0.15, 1, "follower input from VMID in preset")
    fet("MPRN", "n", "VCTRL", "PRESET", "REPL", 4.0, 0.15, 4, "follower drives VCTRL in preset, 300 ohm")
    fet("MPRP", "p", "VCTRL", "PRESETB", "REPL", 5.0, 0.15, 16, "follower drives VCTRL in preset, L 0.15 because longer PMOS is weak when cold")

    ports = {net for _, net in PORTS}
    internal = []
    for index, (name, kind, d, gate, s, w, l, mult, reason, lvt) in enumerate(devices):
        x = (index % 8) * 500
        y = (index // 8) * 320
        model = ("nfet_01v8" if kind == "n" else "pfet_01v8") + ("_lvt" if lvt else "")
        attrs = f"name={name} L={g(l)} W={g(w)} nf=1 mult={mult} model={model} spiceprefix=X"
        if kind == "n":
            pins = [((20, -30), d), ((-20, 0), gate), ((20, 30), s), ((20, 0), "VSS")]
        else:
            pins = [((20, -30), s), ((-20, 0), gate), ((20, 30), d), ((20, 0), "VDD")]
        sh.inst(f"{PR}/{model}.sym", x, y, attrs, pins, reason)
        for net in (d, gate, s):
            if net not in ports and net not in internal:
                internal.append(net)

    ybase = (len(devices) // 8 + 1) * 320
    attrs = f"name=CREPL model=cap_mim_m3_1 W={g(p['wcap'])} L={g(p['wcap'])} MF=1 spiceprefix=X"
    sh.inst(f"{PR}/cap_mim_m3_1.sym", 0, ybase, attrs, [((0, -30), "REPL"), ((0, 30), "VSS")],
            "holds the replica through a PFD pulse")
    sh.text("wire estimate, 2 fF on each internal net", 0, ybase + 140)
    for index, net in enumerate(internal):
        x = 100 + index * 80
        sh.inst("capa.sym", x, ybase + 260, f"name=CW{index + 1} m=1 value=2f", [((0, -30), net), ((0, 30), "VSS")])
    with open(out, "w") as handle:
        handle.write("\n".join(sh.lines) + "\n")
    print(f"{len(devices)} transistors, {len(internal)} internal nets", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/charge_pump.sch")
