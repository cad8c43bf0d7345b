# ----------------------------------------------------------------------------
# pump.py    charge pump currents, trim, leakage and preset
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

# benches run as scripts from the project root
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from kaitrim import spice, waves
from kaitrim.pump import (PumpError, copy_ratio, currents, cycle_charge, enable_time, equilibrium_offset,
                          mismatch_pct, settle_time, spread_pct, trim_step_pct, up_share_pct)

PERIOD   = 20e-9
FIRST    = 7e-9
RELEASE  = 3e-9
CYCLES   = 1
STEP     = 1e-9
WINDOW   = (0.55, 0.9, 1.25)
ICP      = 16
PRESET_FROM = (0.5, 1.3)
PRESET_AT   = 5e-9
BAND     = 10e-3
WIRE     = "20f"

# Standby exit at N = 8, where the mirror current is smallest. EN rises
# EXIT_LEAD before the first REF edge, or HOLD_DELAY after it with UP held.
ICP_EXIT    = 8
EXIT_LEAD   = 2e-9
HOLD_FROM   = 0.7
HOLD_DELAY  = 3e-9
HOLD_SPAN   = 30e-9

KIT = spice.DRIVER_CELLS + ("sky130_fd_sc_hd__buf_2",)

# Self-biased unit: the pump's IREF from the delay line's ICOPY, the line's
# VCTRL on the pump's own. The unit is largest at VHI and smallest at VLO,
# where the pump runs the codes the controller reaches there.
COPY_WINDOW = (("lo", 0.55), ("mid", 0.9), ("hi", 1.25))
COPY_ENDS   = ((28, "hi", 1.25), (4, "lo", 0.55))
PUMP_DIODE  = "sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=16"


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def bits(value, width):
    return [(value >> index) & 1 for index in reversed(range(width))]


def codes(icp, trim):
    """Static ICP and TRIM sources, shared by every lane."""
    lines = []
    for index, bit in zip(range(4, -1, -1), bits(icp, 5)):
        lines.append(f"VICP{index} ICP{index} VSS {{vdd*{bit}}}")
    for index, bit in zip(range(5, -1, -1), bits(trim & 0x3F, 6)):
        lines.append(f"VTRIM{index} TRIM{index} VSS {{vdd*{bit}}}")
    return lines


def buffered(name, node, level, when=None):
    """A control from a source through a kit buffer; it steps to level at when."""
    if when is None:
        source = f"V{name} {name}_src VSS {{vdd*{level}}}"
    else:
        start = 1 - level
        source = (f"V{name} {name}_src VSS PWL(0 {{vdd*{start}}} {when:.4g} {{vdd*{start}}} "
                  f"{when + 50e-12:.4g} {{vdd*{level}}})")
    return [source, f"X{name} {name}_src VSS VSS VDD VDD {node} sky130_fd_sc_hd__buf_2"]


def lane(index, cells, offset=0.0, supply="VDD", enable="EN", sense=False, copy=False):
    """Clocks, PFD, bias, pump and loop filter of one independent copy.

    The bias runs on BEN and the pump's steering on enable. With sense, a
    zero-volt source between the pump and VCTRL carries the pump's current.
    With copy, a delay line on the lane's VCTRL feeds the pump's IREF through
    the source VCOPY, and the bias's IREF drives a copy of the pump's diode.
    An offset of None leaves FB low, so UP stays high after REF's edge."""
    n = index
    fb_delay = FIRST - 100e-12 + (offset if offset is not None else 1.0)
    lines = [
        spice.clock_driver(f"REF{n}", f"REF{n}", PERIOD, delay=FIRST - 100e-12),
        spice.clock_driver(f"FB{n}", f"FB{n}", PERIOD, delay=fb_delay),
    ]
    lines.append(f"XPFD{n} VDD VSS RSTB REF{n} FB{n} UP{n} UPB{n} DN{n} DNB{n} pfd")
    if copy:
        # the line's ring stands still with IN low, which leaves its bias as in the loop
        lines += [
            f"XBIAS{n} VDD VSS BEN IREFB{n} IFLOOR{n} VMID{n} VHI{n} VLO{n} bias",
            f"XIREFB{n} IREFB{n} IREFB{n} VSS VSS {PUMP_DIODE}",
            f"XDL{n} VDD VSS BEN VSS DLO{n} VCTRL{n} IFLOOR{n} VSS VSS VSS WINB{n} ICOPY{n} delay_line",
            f"VCOPY{n} ICOPY{n} IREF{n} 0",
            *[f"C{net}{n} {net}{n} VSS {WIRE}" for net in ("IFLOOR", "ICOPY", "DLO", "WINB")],
        ]
    else:
        # a kit diode stands in for the delay line's IFLOOR input
        lines += [
            f"XBIAS{n} VDD VSS BEN IREF{n} IFLOOR{n} VMID{n} VHI{n} VLO{n} bias",
            f"XFLOOR{n} IFLOOR{n} IFLOOR{n} VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 m=8",
        ]
    lines += [
        f"CVHI{n} VHI{n} VSS {WIRE}",
        f"CVLO{n} VLO{n} VSS {WIRE}",
        # The ladder's poly resistors have a voltage coefficient, so the operating
        # point can land on a false solution (VLO near -100 V at fs_125C_1v89).
        f".nodeset v(VHI{n})=1.25 v(VMID{n})=0.9 v(VLO{n})=0.55",
    ]
    output = f"VOUT{n}" if sense else f"VCTRL{n}"
    lines += [
        f"XCP{n} {supply} VSS {enable} UP{n} UPB{n} DN{n} DNB{n} IREF{n} ICP4 ICP3 ICP2 ICP1 ICP0 "
        f"TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PRESET VMID{n} {output} charge_pump",
        f"XLF{n} VCTRL{n} VSS loop_filter",
    ]
    if sense:
        lines.append(f"VSENSE{n} VOUT{n} VCTRL{n} 0")
    for net in ("UP", "UPB", "DN", "DNB", "IREF", "VMID", "VCTRL"):
        lines.append(f"C{net}{n} {net}{n} VSS {WIRE}")
    return lines


def head(title, cells):
    return [spice.preamble(title, kit=KIT), "VDD VDD 0 {vdd}", "VSS VSS 0 0", "VBEN BEN VSS {vdd}"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def charge_run(folder, cells, name, start, icp, trim, capacitance, supply_lane=None, copy=False):
    """Charge a cycle with FB early, even and late by STEP; returns charges,
    pump power (with supply_lane) and, with copy, the delay line's copy as
    IREF and its mean current over the charged cycles."""
    offsets = (-STEP, 0.0, STEP)
    source = " on the delay line's copy" if copy else ""
    lines = head(f"charge pump charge{source}, VCTRL {start} V, ICP {icp}, TRIM {trim}", cells)
    lines += codes(icp, trim) + ["VEN EN VSS {vdd}", "VPRESET PRESET VSS 0"]
    lines += buffered("RSTB", "RSTB", 1, RELEASE)
    for index, offset in enumerate(offsets):
        supply = "VPUMP" if index == supply_lane else "VDD"
        lines += lane(index, cells, offset, supply, copy=copy)
    if supply_lane is not None:
        lines.append("VPUMPS VPUMP 0 {vdd}")
    stop = FIRST + CYCLES * PERIOD - 2e-9
    ics = " ".join(f"v(VCTRL{index})={start}" for index in range(len(offsets)))
    vectors = " ".join(f"v(VCTRL{index})" for index in range(len(offsets)))
    if supply_lane is not None:
        vectors += " i(VPUMPS)"
    if copy:
        vectors += " i(VCOPY1)"
    lines += [
        f".ic {ics}",
        ".control",
        f"tran 5p {stop:.4g} 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines), name, folder)
    table = waves.read_wrdata(folder / f"{name}.txt")
    time = waves.column(table, "time")
    samples = FIRST - 3e-9 + PERIOD * np.arange(CYCLES + 1)
    charges = [cycle_charge(time, waves.column(table, f"v(vctrl{index})"), samples, capacitance)
               for index in range(len(offsets))]
    power = None
    if supply_lane is not None:
        current = waves.column(table, "i(vpumps)")
        inside = (time >= samples[-2]) & (time <= samples[-1])
        if np.count_nonzero(inside) < 10:
            raise PumpError("too few points in the power cycle")
        t, i = time[inside], current[inside]
        average = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)) / (t[-1] - t[0])
        power = -average * spice.corner()["vdd"]
    if not copy:
        return charges, power
    unit = waves.mean(time, waves.column(table, "i(vcopy1)"), samples[0], samples[-1])
    if not unit > 0:
        raise PumpError(f"ICOPY at {start} V is {unit:.3g} A, not a current into the pump")
    return charges, power, unit


def vctrl_capacitance(folder, cells, levels, copy=False):
    """Capacitance on VCTRL at each level: loop filter, wire and the pump's own,
    and with copy the delay line's input."""
    lines = head("VCTRL capacitance", cells)
    lines += codes(ICP, 0) + ["VEN EN VSS {vdd}", "VRSTB RSTB VSS 0", "VPRESET PRESET VSS 0"]
    for index, level in enumerate(levels):
        lines += lane(index, cells, copy=copy)
        lines.append(f"VPROBE{index} VCTRL{index} 0 DC {level} AC 1")
    lines += [".control", "ac lin 1 1e6 1e6"]
    for index, _ in enumerate(levels):
        lines += [f"let capacitance{index} = abs(imag(i(VPROBE{index}))) / (2 * pi * 1e6)",
                  f"print capacitance{index}"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), "capacitance_copy" if copy else "capacitance", folder)
    values = {}
    for index, level in enumerate(levels):
        value = read_printed(log, f"capacitance{index}")
        if not 1e-12 < value < 20e-12:
            raise PumpError(f"VCTRL capacitance {value:.3g} F at {level} V is not a loop filter")
        values[level] = value
    return values


def read_printed(log, name):
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().lower() == name:
            try:
                return float(parts[1].split()[0])
            except (ValueError, IndexError):
                break
    raise PumpError(f"no {name} in the log")


def leak_run(folder, cells, levels):
    """Current into VCTRL in standby (bias on, pump EN low, PFD in reset) at each held level."""
    lines = head("charge pump leakage in standby", cells)
    lines += codes(ICP, 0) + ["VEN EN VSS 0", "VRSTB RSTB VSS 0", "VPRESET PRESET VSS 0"]
    for index, level in enumerate(levels):
        lines += lane(index, cells)
        lines.append(f"VHOLD{index} VCTRL{index} 0 {level}")
    lines += [".control", "op"]
    for index, _ in enumerate(levels):
        lines += [f"let leak{index} = -i(VHOLD{index})", f"print leak{index}"]
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines), "leak", folder)
    return [read_printed(log, f"leak{index}") for index, _ in enumerate(levels)]


def exit_run(folder, cells, capacitance):
    """UP charge of the first cycle after EN rises, against lanes that never left EN high."""
    lanes = (("ENX", 0.0), ("ENX", STEP), ("EN", 0.0), ("EN", STEP))
    enable_at = FIRST - EXIT_LEAD
    lines = head(f"charge pump standby exit, ICP {ICP_EXIT}", cells)
    lines += codes(ICP_EXIT, 0) + ["VEN EN VSS {vdd}", "VPRESET PRESET VSS 0"]
    lines += buffered("RSTB", "RSTB", 1, RELEASE)
    lines += buffered("ENX", "ENX", 1, enable_at)
    for index, (enable, offset) in enumerate(lanes):
        lines += lane(index, cells, offset, enable=enable)
    stop = FIRST + PERIOD - 2e-9
    ics = " ".join(f"v(VCTRL{index})=0.9" for index, _ in enumerate(lanes))
    vectors = " ".join(f"v(VCTRL{index})" for index, _ in enumerate(lanes))
    lines += [
        f".ic {ics}",
        ".control",
        f"tran 5p {stop:.4g} 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata exit.txt v(ENX) {vectors}",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines), "exit", folder)
    table = waves.read_wrdata(folder / "exit.txt")
    time = waves.column(table, "time")
    rises = waves.crossings(time, waves.column(table, "v(enx)"), 0.5 * spice.corner()["vdd"], "rise")
    if rises.size != 1:
        raise PumpError(f"EN rose {rises.size} times in the exit run")
    first = FIRST - 3e-9 + PERIOD * np.arange(2)
    if not first[0] < rises[0] < first[0] + EXIT_LEAD + 3e-9:
        raise PumpError("EN did not rise in the first sampled cycle")
    charges = [cycle_charge(time, waves.column(table, f"v(vctrl{index})"), first, capacitance)
               for index, _ in enumerate(lanes)]
    return up_share_pct(*charges)


def enable_run(folder, cells):
    """Time from EN's rise to 90% of the UP current, with UP held high from REF's first edge."""
    enable_at = FIRST + HOLD_DELAY
    lines = head(f"charge pump enable time, ICP {ICP_EXIT}", cells)
    lines += codes(ICP_EXIT, 0) + ["VEN EN VSS {vdd}", "VPRESET PRESET VSS 0"]
    lines += buffered("RSTB", "RSTB", 1, RELEASE)
    lines += buffered("ENX", "ENX", 1, enable_at)
    lines += lane(0, cells, None, enable="ENX", sense=True)
    lines += lane(1, cells, None, enable="EN", sense=True)
    stop = enable_at + HOLD_SPAN
    lines += [
        f".ic v(VCTRL0)={HOLD_FROM} v(VCTRL1)={HOLD_FROM}",
        ".control",
        f"tran 5p {stop:.4g} 0 10p",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata enable.txt v(ENX) v(UP0) i(VSENSE0) i(VSENSE1)",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines), "enable", folder)
    table = waves.read_wrdata(folder / "enable.txt")
    time = waves.column(table, "time")
    half = 0.5 * spice.corner()["vdd"]
    rises = waves.crossings(time, waves.column(table, "v(enx)"), half, "rise")
    if rises.size != 1:
        raise PumpError(f"EN rose {rises.size} times in the enable run")
    up = waves.column(table, "v(up0)")
    if not np.all(up[time >= rises[0]] > half):
        raise PumpError("UP was not held high after EN rose")
    return enable_time(time, waves.column(table, "i(vsense0)"), waves.column(table, "i(vsense1)"), rises[0])


def preset_run(folder, cells):
    """VCTRL from each window end to VMID once PRESET rises."""
    lines = head("charge pump preset from both window ends", cells)
    lines += codes(ICP, 0) + ["VEN EN VSS {vdd}", "VRSTB RSTB VSS 0"]
    lines += buffered("PRESET", "PRESET", 1, PRESET_AT)
    for index, _ in enumerate(PRESET_FROM):
        lines += lane(index, cells)
    stop = PRESET_AT + 2 * PERIOD + 20e-9
    ics = " ".join(f"v(VCTRL{index})={level}" for index, level in enumerate(PRESET_FROM))
    vectors = " ".join(f"v(VCTRL{index}) v(VMID{index})" for index in range(len(PRESET_FROM)))
    lines += [
        f".ic {ics}",
        ".control",
        f"tran 10p {stop:.4g} 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata preset.txt v(PRESET) {vectors}",
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines), "preset", folder)
    table = waves.read_wrdata(folder / "preset.txt")
    time = waves.column(table, "time")
    rises = waves.crossings(time, waves.column(table, "v(preset)"), 0.5 * spice.corner()["vdd"], "rise")
    if rises.size != 1:
        raise PumpError(f"PRESET rose {rises.size} times")
    settles = []
    for index, _ in enumerate(PRESET_FROM):
        vmid = waves.column(table, f"v(vmid{index})")
        target = float(vmid[-1])
        settles.append(settle_time(time, waves.column(table, f"v(vctrl{index})"), target, BAND, rises[0]))
    return settles


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    where = spice.corner()
    folder = Path(where["dir"])
    cells = spice.subckt_names(Path(where["netlist"]).read_text())
    for cell in ("charge_pump", "loop_filter", "pfd", "bias"):
        if cell not in cells:
            raise PumpError(f"no {cell} in the netlist")

    # currents over the window
    capacitance = vctrl_capacitance(folder, cells, WINDOW)
    ups, downs, mismatches, power = [], [], [], None
    for level in WINDOW:
        name = f"window_{int(round(level * 1000))}"
        supply_lane = 1 if level == 0.9 else None
        charges, watts = charge_run(folder, cells, name, level, ICP, 0, capacitance[level], supply_lane)
        up, down = currents(*charges, STEP)
        ups.append(up)
        downs.append(down)
        mismatches.append(mismatch_pct(up, down))
        if level == 0.9:
            power, even = watts, charges
    spice.figure("icp_up_ua", min(ups) * 1e6)
    spice.figure("icp_dn_ua", min(downs) * 1e6)
    spice.figure("mismatch_pct", waves.worst(mismatches, 0.0))

    # trim at both ends of the code
    offset_zero = equilibrium_offset(*even, STEP)
    up_zero, down_zero = currents(*even, STEP)
    trimmed = {}
    for code in (31, -32):
        charges, _ = charge_run(folder, cells, f"trim_{'p' if code > 0 else 'n'}{abs(code)}", 0.9, ICP, code,
                                capacitance[0.9])
        trimmed[code] = (currents(*charges, STEP), equilibrium_offset(*charges, STEP))
    spice.figure("trim_up_step_pct", trim_step_pct(trimmed[31][0][0], up_zero, 31))
    spice.figure("trim_dn_step_pct", trim_step_pct(trimmed[-32][0][1], down_zero, -32))
    spice.figure("offset_zero_ps", offset_zero * 1e12)
    spice.figure("reach_pos_ps", (trimmed[31][1] - offset_zero) * 1e12)
    spice.figure("reach_neg_ps", (trimmed[-32][1] - offset_zero) * 1e12)

    # standby and its exit
    spice.figure("leak_na", max(abs(value) for value in leak_run(folder, cells, WINDOW)) * 1e9)
    spice.figure("exit_up_share_pct", exit_run(folder, cells, capacitance[0.9]))
    spice.figure("enable_ns", enable_run(folder, cells) * 1e9)

    # preset
    settles = preset_run(folder, cells)
    spice.figure("preset_settle_ns", max(settles) * 1e9)
    spice.figure("power_uw", power * 1e6)

    # the delay line's copy as the unit
    if "delay_line" not in cells:
        raise PumpError("no delay_line in the netlist")
    levels = sorted({level for _, level in COPY_WINDOW} | {level for _, _, level in COPY_ENDS})
    capacitance = vctrl_capacitance(folder, cells, levels, copy=True)
    ratios = []
    for tag, level in COPY_WINDOW:
        charges, _, unit = charge_run(folder, cells, f"copy_{tag}", level, ICP, 0, capacitance[level], copy=True)
        up, down = currents(*charges, STEP)
        ratio = copy_ratio(up, down, unit, ICP)
        ratios.append(ratio)
        spice.figure(f"icopy_{tag}_ua", unit * 1e6)
        spice.figure(f"copy_up_{tag}_ua", up * 1e6)
        spice.figure(f"copy_dn_{tag}_ua", down * 1e6)
        spice.figure(f"copy_ratio_{tag}", ratio)
    spice.figure("copy_ratio_spread_pct", spread_pct(ratios))
    for code, tag, level in COPY_ENDS:
        charges, _, unit = charge_run(folder, cells, f"copy_icp{code}_{tag}", level, code, 0, capacitance[level],
                                      copy=True)
        up, down = currents(*charges, STEP)
        spice.figure(f"copy_ratio_icp{code}_{tag}", copy_ratio(up, down, unit, code))
        spice.figure(f"mismatch_icp{code}_{tag}_pct", mismatch_pct(up, down))
        spice.figure(f"icp{code}_{tag}_ua", 0.5 * (up + down) * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waves.WaveError, PumpError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
