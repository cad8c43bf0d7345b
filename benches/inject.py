# ----------------------------------------------------------------------------
# inject.py    injected-cycle error and trim reach at the mux
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import ring, spice, waves  # noqa: E402
from kaitrim.inject import InjectError, bisect, measure, residual, secant  # noqa: E402

PERIOD     = 20e-9
RING       = 1.25e-9
RELEASE    = 1.0e-9
REF_AT     = 3.0e-9
CLOCK_TO_Q = 0.3e-9
STOP       = 5.3e-9
HOLD_STOP  = 14.5e-9
SPAN       = 50e-12
STEPS      = 8
ICP        = 16
TRIMS      = (0, 31, -32)
GUESS      = {0: 0.0, 31: -80e-12, -32: 80e-12}
PUMP_STEPS = 4
TOLERANCE  = 0.2e-12
QUIET      = (1.6e-9, 2.6e-9)
BUSY       = (2.6e-9, 5.2e-9)
WIRE       = "20f"
WINDOW     = 150e-12

KIT = spice.DRIVER_CELLS + (
    "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfxtp_1",
)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def buffered(name, points):
    """A control from a PWL source through a kit buffer, levels as fractions of VDD."""
    text = " ".join(f"{time:.6g} {{vdd*{level}}}" for time, level in points)
    return [f"V{name} {name}_src VSS PWL({text})",
            f"X{name} {name}_src VSS VSS VDD VDD {name} sky130_fd_sc_hd__buf_2"]


def deck(shift, trim, table, stop=STOP):
    """One injected cycle with DLO's edge shift after REF's at the sources.

    trim None leaves out the pump and bias, for the arbiter and mux runs."""
    dlo_edge = REF_AT + shift
    arm_on = dlo_edge - RING + CLOCK_TO_Q
    arm_off = REF_AT + CLOCK_TO_Q
    lines = [
        spice.preamble(f"injection point, DLO {shift * 1e12:+.2f} ps, TRIM {trim}", kit=KIT),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "",
        "* clocks, DLO running at 800 MHz as from the delay line",
        spice.clock_driver("REF", "REF", PERIOD, delay=REF_AT),
        spice.clock_driver("DLO", "DLO", RING, delay=dlo_edge - 2 * RING),
        "",
        "* The counter's window opens a clock-to-Q after OUT's rising edge of cycle N-1, while DLO",
        "* is still high, and closes a clock-to-Q after the injected edge. SELREQ drops after the",
        "* release as in the counting cycles of a locked loop.",
        *buffered("RSTB", [(0, 0), (RELEASE, 0), (RELEASE + 50e-12, 1)]),
        *buffered("SELREQ", [(0, 1), (RELEASE + 0.2e-9, 1), (RELEASE + 0.25e-9, 0),
                             (arm_on, 0), (arm_on + 50e-12, 1), (arm_off, 1), (arm_off + 50e-12, 0)]),
        *buffered("FBEN", [(0, 0), (arm_on, 0), (arm_on + 50e-12, 1), (arm_off, 1), (arm_off + 50e-12, 0)]),
        "* The delay line's window is open after reset, closes with DLO's high phase",
        "* before REF, opens again shortly before REF, later than the ring opens it at",
        "* 800 MHz, and closes after the injected edge.",
        *buffered("WINB", [(0, 0), (REF_AT - 0.6e-9, 0), (REF_AT - 0.55e-9, 1), (REF_AT - WINDOW - 50e-12, 1),
                           (REF_AT - WINDOW, 0), (arm_off, 0), (arm_off + 50e-12, 1)]),
        "",
        "* blocks",
        "XMUX VDD VSS RSTB REF DLO SELREQ FBEN OUT FB REFD WINB injection_mux",
        "XBB VDD VSS RSTB REF DLO SELREQ FBEN EARLY bang_bang",
        "* REF reaches the detector through the mux's dummy gate, as FB does through its own",
        "XPFD VDD VSS RSTB REFD FB UP UPB DN DNB pfd",
        *(pump(trim) if trim is not None else [
            "* pump switch drivers as kit inverters in the arbiter runs",
            *[f"XL{net} {net} VSS VSS VDD VDD L{net} sky130_fd_sc_hd__inv_2" for net in ("UP", "UPB", "DN", "DNB")],
        ]),
        "",
        "* OUT loads: the delay line's first inverter, the counter as a kit inverter,",
        "* and the ring buffer",
        *ring.LINE_INPUT,
        "XLCN OUT VSS VSS VDD VDD LCN sky130_fd_sc_hd__inv_2",
        "XRB VDD VSS OUT OUTBUF ring_buffer",
        "COUTBUF OUTBUF VSS 20f",
        "* controller input",
        "XFF REF EARLY VSS VSS VDD VDD EARLY_Q sky130_fd_sc_hd__dfxtp_1",
        "",
        "* wire estimates between blocks",
        *[f"C{net} {net} VSS {WIRE}" for net in ("REF", "DLO", "OUT", "FB", "REFD", "SELREQ", "FBEN", "RSTB", "EARLY", "WINB",
                                               "UP", "UPB", "DN", "DNB")],
        "",
        ".control",
        f"tran 2p {stop:.6g} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(REF) v(DLO) v(OUT) v(EARLY)" + (" i(VPROBE)" if trim is not None else ""),
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


def pump(trim):
    return [
        "XBIAS VDD VSS VDD IREF IFLOOR VMID VHI VLO bias",
        "XCP VDD VSS VDD UP UPB DN DNB IREF "
        + " ".join(f"ICP{index}" for index in range(4, -1, -1)) + " "
        + " ".join(f"TRIM{index}" for index in range(5, -1, -1)) + " VSS VMID VCTRL charge_pump",
        *[f"VICP{index} ICP{index} VSS {{vdd*{bit}}}" for index, bit in zip(range(4, -1, -1), bits(ICP, 5))],
        *[f"VTRIM{index} TRIM{index} VSS {{vdd*{bit}}}" for index, bit in zip(range(5, -1, -1), bits(trim & 0x3F, 6))],
        "* IFLOOR into a kit diode as in the delay line",
        "XFLOOR IFLOOR IFLOOR VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1",
        "* loop capacitor of 5.4 pF behind a current probe",
        "VPROBE VCTRL VCTRL_CAP 0",
        "XFILTER VCTRL_CAP VSS sky130_fd_pr__cap_mim_m3_1 W=52 L=52 MF=1",
        ".ic v(VCTRL_CAP)=0.9 v(VCTRL)=0.9",
        *[f"C{net} {net} VSS {WIRE}" for net in ("IREF", "VMID", "VHI", "VLO", "VCTRL")],
    ]


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

class Injection:
    def __init__(self, folder, vdd):
        self.folder = folder
        self.vdd = vdd
        self.count = 0

    def run(self, shift, trim, stop=STOP):
        self.count += 1
        name = f"run{self.count:02d}"
        table = self.folder / f"{name}.txt"
        spice.run(deck(shift, trim, table, stop), name, self.folder)
        data = waves.read_wrdata(table)
        # The pump runs reach offsets of 300 ps, where the mux may keep its
        # select for a cycle, so they measure only the charge.
        probe = trim is not None
        result = measure(data, self.vdd, REF_AT, REF_AT + shift, RING,
                         QUIET if probe else None, BUSY, PERIOD, hold=not probe, balance=not probe)
        result["shift"] = shift
        return result


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    where = spice.corner()
    folder = Path(where["dir"])
    injection = Injection(folder, where["vdd"])

    # arbiter balance
    runs = []

    def decide(shift):
        result = injection.run(shift, None)
        runs.append(result)
        return result["early"], result["offset"]

    arbiter = bisect(decide, -SPAN, SPAN, STEPS)

    # Mux balance at the arbiter's, then once more at its own. The search reads
    # each decision a DLO cycle after the edge and checks it holds that long;
    # the last run, nearest the balance, goes on past REF's falling edge to
    # show that the decision is still held when the arbiter rearms.
    nearest = min(runs, key=lambda result: abs(result["offset"] - arbiter))
    first = nearest["mux"]
    mux = injection.run(nearest["shift"] + first - nearest["offset"], None, HOLD_STOP)["mux"]

    spice.figure("bb_skew_ps", arbiter * 1e12)
    spice.figure("mux_balance_ps", mux * 1e12)
    spice.figure("residual_ps", residual(arbiter, mux) * 1e12)

    # The reach runs in the nominal run alone, since its dozen pump runs would
    # triple the time of each mismatch sample.
    if where["seed"]:
        return
    equilibrium = {}
    for trim in TRIMS:
        def charge(shift, trim=trim):
            result = injection.run(shift, trim)
            return result["charge"], result["offset"]
        start = arbiter + GUESS[trim]
        equilibrium[trim] = secant(charge, start - 20e-12, start + 20e-12, PUMP_STEPS, TOLERANCE)
    spice.figure("untrimmed_offset_ps", (equilibrium[0] - arbiter) * 1e12)
    spice.figure("reach_pos_ps", (equilibrium[31] - arbiter) * 1e12)
    spice.figure("reach_neg_ps", (equilibrium[-32] - arbiter) * 1e12)
    spice.figure("trim_step_ps", abs(equilibrium[31] - equilibrium[-32]) / 63 * 1e12)


if __name__ == "__main__":
    try:
        main()
        spice.figure("cpu_min", spice.cpu_minutes())
    except (spice.SimulationError, waves.WaveError, InjectError) as error:
        print(f"inject: {error}", file=sys.stderr)
        sys.exit(1)
