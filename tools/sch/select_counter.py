#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# select_counter.py    writes the select counter schematic from its device table
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from sheet import Sheet  # noqa: E402

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "RSTB"), ("ipin", "OUT"), ("ipin", "N4"),
         ("ipin", "N3"), ("ipin", "N2"), ("ipin", "N1"), ("ipin", "N0"), ("opin", "SELREQ"),
         ("opin", "FBEN")]


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------

class Cell:
    def __init__(self, sheet):
        self.s = sheet
        self.nets = []

    def node(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return net

    def inv(self, name, a, y, wn=0.42, wp=0.84, reason=None):
        self.s.fet(f"M{name}P", "p", wp, self.node(y), a, "VDD", reason)
        self.s.fet(f"M{name}N", "n", wn, y, a, "VSS")

    def nor2(self, name, a, b, y, wn=0.42, wp=0.84, reason=None):
        self.s.fet(f"M{name}P1", "p", wp, self.node(f"{name}_P"), a, "VDD", reason)
        self.s.fet(f"M{name}P2", "p", wp, self.node(y), b, f"{name}_P")
        self.s.fet(f"M{name}N1", "n", wn, y, a, "VSS")
        self.s.fet(f"M{name}N2", "n", wn, y, b, "VSS")

    def nand2(self, name, a, b, y, wn=0.84, wp=0.84, reason=None):
        self.s.fet(f"M{name}N1", "n", wn, self.node(y), a, self.node(f"{name}_N"), reason)
        self.s.fet(f"M{name}N2", "n", wn, f"{name}_N", b, "VSS")
        self.s.fet(f"M{name}P1", "p", wp, y, a, "VDD")
        self.s.fet(f"M{name}P2", "p", wp, y, b, "VDD")

    def aoi(self, name, groups, y, wn=0.84, wp=1.26, reason=None):
        """NOT of a sum of products, each group one series NMOS branch."""
        for g, group in enumerate(groups):
            drain = self.node(y)
            for k, a in enumerate(group):
                source = "VSS" if k == len(group) - 1 else self.node(f"{name}_N{g}{k}")
                self.s.fet(f"M{name}N{g}{k}", "n", wn * len(group), drain, a, source,
                           reason if g == k == 0 else None)
                drain = source
        # PMOS: groups in series, the inputs of a group in parallel
        top = "VDD"
        for g, group in enumerate(groups):
            bottom = y if g == len(groups) - 1 else self.node(f"{name}_P{g}")
            for k, a in enumerate(group):
                self.s.fet(f"M{name}P{g}{k}", "p", wp * len(groups), bottom, a, top)
            top = bottom

    def oai(self, name, groups, y, wn=0.84, wp=1.26, reason=None):
        """NOT of a product of sums, each group one parallel NMOS set."""
        drain = self.node(y)
        for g, group in enumerate(groups):
            source = "VSS" if g == len(groups) - 1 else self.node(f"{name}_N{g}")
            for k, a in enumerate(group):
                self.s.fet(f"M{name}N{g}{k}", "n", wn * len(groups), drain, a, source,
                           reason if g == k == 0 else None)
            drain = source
        for g, group in enumerate(groups):
            top = "VDD"
            for k, a in enumerate(group):
                bottom = y if k == len(group) - 1 else self.node(f"{name}_P{g}{k}")
                self.s.fet(f"M{name}P{g}{k}", "p", wp * len(group), bottom, a, top)
                top = bottom

    def flop(self, name, inputs, q, reset=None, extra_q=(), first=(0.84, 0.42), second=(0.84, 0.84),
             third=(1.26, 1.0), reason=None):
        """Rising-edge TSPC flop; q is the NOR of inputs when CK rose (a single input is inverted).

        extra_q adds further third stages on the same Y, each (net, reset)."""
        s = self.s
        x, y = self.node(f"{name}_X"), self.node(f"{name}_Y")
        wp1, wn1 = first
        top = "VDD"
        for k, a in enumerate(inputs):
            bottom = self.node(f"{name}_A{k}")
            s.fet(f"M{name}P1{k}", "p", wp1, bottom, a, top, reason if k == 0 else None)
            top = bottom
        s.fet(f"M{name}P2", "p", wp1, x, "CK", top)
        for k, a in enumerate(inputs):
            s.fet(f"M{name}N1{k}", "n", wn1, x, a, "VSS")
        wp2, wn2 = second
        s.fet(f"M{name}P3", "p", wp2, y, "CK", "VDD")
        s.fet(f"M{name}N2", "n", wn2, y, x, self.node(f"{name}_B"))
        s.fet(f"M{name}N3", "n", wn2, f"{name}_B", "CK", "VSS")
        for index, (out, level) in enumerate(((q, reset),) + tuple(extra_q)):
            tag = "" if index == 0 else str(index)
            wp3, wn3 = third
            s.fet(f"M{name}P4{tag}", "p", wp3, self.node(out), y, "VDD")
            s.fet(f"M{name}N5{tag}", "n", wn3, out, y, self.node(f"{name}_C{tag}"))
            s.fet(f"M{name}N4{tag}", "n", wn3, f"{name}_C{tag}", "CK", "VSS")
            if level == 1:
                s.fet(f"M{name}R{tag}", "p", 0.42, out, "RUN", "VDD", "reset high, CK is held low")
            elif level == 0:
                s.fet(f"M{name}R{tag}", "n", 0.42, out, "RUNB", "VSS", "reset low, CK is held low")


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

def main(path):
    s = Sheet("select_counter.sch    TSPC select counter, generated by tools/sch/select_counter.py")
    s.pins(PORTS)
    c = Cell(s)

    # run latch: RSTB passes only while OUT is low, so the first OUT rise after release is edge 0
    c.inv("IOB", "OUT", "OB", reason="OUT inverted for the run latch, minimum")
    s.fet("MLR", "p", 0.84, c.node("RUNB"), "RSTB", "VDD", "enters reset at once")
    s.fet("MLS1", "n", 0.84, "RUNB", "RSTB", c.node("LS"), "leaves reset only while OUT is low")
    s.fet("MLS2", "n", 0.84, "LS", "OB", "VSS")
    c.inv("IRUN", "RUNB", "RUN", reason="run, minimum")
    s.fet("MLKP", "p", 0.42, "RUNB", "RUN", "VDD", "weak keeper", l=0.3)
    s.fet("MLKN", "n", 0.42, "RUNB", "RUN", "VSS", l=0.3)

    # clock, OUT rising, held low in reset
    c.nand2("GCK", "OUT", "RUN", "CKB", wn=2.0, wp=2.0, reason="clock gate")
    c.inv("ICK", "CKB", "CK", wn=3.0, wp=6.0, reason="drives eight flops")

    # Johnson stages; QB of even stages is the count bit, of odd stages its complement
    resets = [1, 0, 1, 1, 0, 1, 0, 1]
    c.flop("F0", ["GODD", "GEVEN"], "QB0", resets[0], first=(1.26, 0.42), reason="feedback NOR in stage 1, wide for its three-high stack")
    for i in range(1, 8):
        c.flop(f"F{i}", [f"QB{i - 1}"], f"QB{i}", resets[i], reason=f"Johnson stage {i}, met 1.1 GHz at ss")

    # Retiming flop on OUT itself, with shared first two stages; state 110..0 is count N-2. Its
    # inputs change only a gated-clock delay and a clock-to-Q after OUT rises, so OUT's slow edge
    # is safe here.
    s.fet("MRP10", "p", 1.68, c.node("R_A0"), "QB1", "VDD", "decode of count N-2 in stage 1")
    s.fet("MRP11", "p", 1.68, c.node("R_A1"), "QB2", "R_A0")
    s.fet("MRP2", "p", 1.68, c.node("R_X"), "OUT", "R_A1")
    s.fet("MRN10", "n", 0.42, "R_X", "QB1", "VSS")
    s.fet("MRN11", "n", 0.42, "R_X", "QB2", "VSS")
    s.fet("MRP3", "p", 1.68, c.node("R_Y"), "OUT", "VDD")
    s.fet("MRN2", "n", 2.0, "R_Y", "R_X", c.node("R_B"))
    s.fet("MRN3", "n", 2.0, "R_B", "OUT", "VSS")

    # SELREQ stage: held high in reset, where OUT still clocks it
    s.fet("MSRP4", "p", 3.0, "SELREQ", "R_Y", "VDD", "drives SELREQ, rising edge is the critical one")
    s.fet("MSRN5", "n", 1.5, "SELREQ", "R_Y", c.node("SR_C"))
    s.fet("MSRN4", "n", 1.5, "SR_C", "OUT", c.node("SR_D"))
    s.fet("MSRN6", "n", 1.5, "SR_D", "RUN", "VSS", "no pull-down in reset")
    s.fet("MSRR", "p", 0.84, "SELREQ", "RUN", "VDD", "reset high")

    # FBEN stage, held low in reset
    s.fet("MFEP4", "p", 3.0, "FBEN", "R_Y", "VDD", "drives FBEN; the reset state decodes low, so no gating")
    s.fet("MFEN5", "n", 1.5, "FBEN", "R_Y", c.node("FE_C"))
    s.fet("MFEN4", "n", 1.5, "FE_C", "OUT", "VSS")
    s.fet("MFER", "n", 0.84, "FBEN", "RUNB", "VSS", "reset low")

    # tap enables from N
    c.nor2("GU", "N1", "N0", "U", reason="static decode, minimum")
    c.inv("IN2", "N2", "N2B", reason="static decode, minimum")
    c.inv("IN1", "N1", "N1B", reason="static decode, minimum")
    c.nor2("GV", "N4", "N1", "V", reason="static decode, minimum")
    c.nand2("GT3", "N2B", "V", "T3B", wn=0.42, reason="N 8, 9")
    c.aoi("GT5", [["N2B", "N1", "N0"], ["N2", "N1B"]], "T5B", wn=0.42, wp=0.84, reason="N 11 to 13")
    c.aoi("GT7", [["N2", "N1", "N0"], ["N4"]], "T7B", wn=0.42, wp=0.84, reason="N 15, 16")

    # feedback: even taps 4 and 6 (N 9 to 11, 13 to 15), odd taps 3, 5 and 7
    c.aoi("GE", [["N2B", "QB4"], ["N2", "QB6"]], "EB", wn=0.84, wp=0.84, reason="tap 4 or 6 by N2")
    c.nor2("GEV", "EB", "U", "GEVEN", wn=0.84, wp=1.26, reason="no even tap at N 8, 12, 16")
    c.oai("GO", [["T3B", "QB3"], ["T5B", "QB5"], ["T7B", "QB7"]], "GODD", wn=0.84, wp=0.84,
          reason="taps 3, 5, 7")

    for net in c.nets:
        if net not in ("SELREQ", "FBEN"):
            s.wire(net, "2f")
    s.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "cells/select_counter.sch")
