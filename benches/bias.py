# ----------------------------------------------------------------------------
# bias.py    bias currents, ladder, settling and power testbench
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.getcwd())

from kaitrim import spice, waves                                    # noqa: E402
from kaitrim import bias as measure                                 # noqa: E402

ENABLE_AT   = 50e-9
STOP        = 450e-9
FINAL       = 50e-9
OFF_WINDOW  = (10e-9, 45e-9)

# Consumers' inputs. IREF feeds the pump's reference diode (16 units of
# W = 1 um, L = 1 um) and 175 unit gates of its DAC and follower mirrors, and
# IFLOOR feeds the delay line's floor diode and mirror gate.
DIODE       = "sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16"
MIRRORS     = "sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=175"
FLOOR       = "sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"
FLOOR_GATE  = "sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58"
GATE        = "sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def deck(folder):
    return "\n".join([
        spice.preamble("bias bench", kit=("sky130_fd_sc_hd__buf_2",)),
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        "VCTL VCTL 0 {vdd}",
        "",
        "* enable through a kit buffer on its own supply",
        f"VENSRC en_src VSS PWL(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 50e-12:.6g} {{vdd}})",
        "XENBUF en_src VSS VSS VCTL VCTL EN sky130_fd_sc_hd__buf_2",
        "",
        "XDUT VDD VSS EN IREF IFLOOR VMID VHI VLO bias",
        "",
        "* current outputs into the pump's and the delay line's mirrors",
        "VSENSEREF IREF iref_diode 0",
        f"XDIODEREF iref_diode iref_diode VSS VSS {DIODE}",
        f"XMIRRORREF VSS iref_diode VSS VSS {MIRRORS}",
        "VSENSEFLOOR IFLOOR ifloor_diode 0",
        f"XDIODEFLOOR ifloor_diode ifloor_diode VSS VSS {FLOOR}",
        f"XGATEFLOOR VSS ifloor_diode VSS VSS {FLOOR_GATE}",
        "",
        "* ladder into comparator and follower gates",
        f"XGATEMID VSS VMID VSS VSS {GATE}",
        f"XGATEHI VSS VHI VSS VSS {GATE}",
        f"XGATELO VSS VLO VSS VSS {GATE}",
        "",
        "* wire estimates",
        "\n".join(f"CW{net} {net} VSS 20f" for net in ("EN", "IREF", "IFLOOR", "VMID", "VHI", "VLO")),
        "",
        ".control",
        f"tran 0.1n {STOP:.6g}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder}/bias.txt v(EN) i(VSENSEREF) i(VSENSEFLOOR) v(VMID) v(VHI) v(VLO) i(VDD)",
        ".endc",
        ".end",
    ])


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def figures(table, vdd):
    time = waves.column(table, "time")
    rises = waves.crossings(time, waves.column(table, "v(en)"), vdd / 2, "rise")
    if rises.size != 1:
        raise measure.BiasError(f"EN rose {rises.size} times, not once")
    enable = rises[0]
    stop = time[-1]
    start = stop - FINAL
    if start <= enable:
        raise measure.BiasError("the run ends too soon after EN")

    iref = waves.column(table, "i(vsenseref)")
    ifloor = waves.column(table, "i(vsensefloor)")
    supply = -waves.column(table, "i(vdd)")
    results = {
        "iref_ua": 1e6 * waves.mean(time, iref, start, stop),
        "ifloor_ua": 1e6 * waves.mean(time, ifloor, start, stop),
        "vmid_v": waves.mean(time, waves.column(table, "v(vmid)"), start, stop),
        "vhi_v": waves.mean(time, waves.column(table, "v(vhi)"), start, stop),
        "vlo_v": waves.mean(time, waves.column(table, "v(vlo)"), start, stop),
    }
    results["settle_ns"] = 1e9 * measure.settle_time(time, iref, enable, 1e-6 * results["iref_ua"])
    results["power_uw"] = 1e6 * vdd * waves.mean(time, supply, start, stop)
    results["off_na"] = 1e9 * waves.mean(time, supply, *OFF_WINDOW)
    return results


def main():
    where = spice.corner()
    folder = where["dir"]
    try:
        spice.run(deck(folder), "bias", folder)
        table = waves.read_wrdata(os.path.join(folder, "bias.txt"))
        results = figures(table, where["vdd"])
    except (spice.SimulationError, waves.WaveError, measure.BiasError) as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        spice.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
