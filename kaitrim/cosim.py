# ----------------------------------------------------------------------------
# cosim.py    controller in ngspice through d_cosim
# ----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

from kaitrim import shared

ROOT    = Path(__file__).resolve().parents[1]
WRAPPER = ROOT / "benches" / "ctrl_cosim.sv"
LIBRARY = "ctrl_cosim.so"


class CosimError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Vector fields of ctrl_cosim, least significant bit first
# ----------------------------------------------------------------------------

INPUTS = ["ref_clk", "rst_n", "we", *[f"addr{bit}" for bit in range(4)],
          *[f"wdata{bit}" for bit in range(8)], "early", "qhi", "qmid", "qlo"]

OUTPUTS = ["en", "pump_en", "rstb", "rstb_pfd", "preset", "rstb_div", "oe", "oe_div",
           *[f"n{bit}" for bit in range(5)], *[f"icp{bit}" for bit in range(5)],
           *[f"trim{bit}" for bit in range(6)], *[f"band{bit}" for bit in range(3)],
           "sel5", "sel0", "sel1", "lock", "loss", "calfail", "error",
           *[f"rdata{bit}" for bit in range(8)]]

# controller outputs that drive the IP's pins, and the pin each drives
PINS = {
    "en": "EN", "pump_en": "PUMP_EN", "rstb": "RSTB", "rstb_pfd": "RSTB_PFD",
    "preset": "PRESET", "rstb_div": "RSTB_DIV", "oe_div": "OE_DIV",
    **{f"n{bit}": f"N{bit}" for bit in range(5)},
    **{f"icp{bit}": f"ICP{bit}" for bit in range(5)},
    **{f"trim{bit}": f"TRIM{bit}" for bit in range(6)},
    **{f"band{bit}": f"BAND{bit}" for bit in range(3)},
    "sel5": "SEL5", "sel0": "SEL0", "sel1": "SEL1",
}

# IP nets that the controller reads
SENSED = {"ref_clk": "REF", "early": "EARLY", "qhi": "QHI", "qmid": "QMID", "qlo": "QLO"}

# register map
CONTROL, N_REGISTER, DIVSEL, ICPG, BAND, TRIM, STATUS = range(7)
ENABLE, STANDBY, MANUAL, OE = 1, 2, 4, 8


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(folder=None):
    """Compile the controller and its wrapper into a d_cosim library with
    Verilator, once for every bench with the same sources."""
    if not shutil.which("ngspice") or not shutil.which("verilator"):
        raise CosimError("ngspice and verilator are both needed for the controller's d_cosim build")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources or not WRAPPER.exists():
        raise CosimError("no controller sources in rtl/ or no wrapper in benches/")
    command = ["ngspice", "vlnggen", WRAPPER.name, *[path.name for path in sources],
               "--", "--top-module", "ctrl_cosim"]

    def make(where):
        for path in [WRAPPER, *sources]:
            shutil.copy(path, where / path.name)
        result = subprocess.run(command, cwd=where, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
        (where / "vlnggen.log").write_text(result.stdout + result.stderr)
        # vlnggen names its library after a .v file only, so these sources give ".so"
        unnamed = where / ".so"
        if unnamed.exists():
            unnamed.rename(where / LIBRARY)
        if result.returncode != 0 or not (where / LIBRARY).exists():
            raise CosimError(f"vlnggen gave no {LIBRARY} (exit {result.returncode}):\n"
                             + "\n".join((result.stdout + result.stderr).splitlines()[-10:]))

    try:
        built = shared.once("ctrl_cosim", [" ".join(command), WRAPPER, *sources], make)
    except shared.SharedError as error:
        raise CosimError(str(error)) from None
    if folder is not None:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "vlnggen.log").write_text(f"controller library built in {built}\n")
    return built / LIBRARY


# ----------------------------------------------------------------------------
# Deck pieces
# ----------------------------------------------------------------------------

def register_levels(writes, cycles):
    """Level of each register-port input in every reference cycle.

    writes maps a cycle to (address, data); the write is taken on that cycle's
    rising REF edge."""
    levels = {name: [0] * cycles for name in ["we", *INPUTS[3:15]]}
    for cycle, (address, data) in writes.items():
        if not 0 <= cycle < cycles:
            raise CosimError(f"write in cycle {cycle} lies outside the {cycles} cycles")
        if not 0 <= address < 16 or not 0 <= data < 256:
            raise CosimError(f"register write {address}, {data} does not fit the port")
        levels["we"][cycle] = 1
        for bit in range(4):
            levels[f"addr{bit}"][cycle] = (address >> bit) & 1
        for bit in range(8):
            levels[f"wdata{bit}"][cycle] = (data >> bit) & 1
    return levels


def pwl(name, levels, first_edge, period, vdd, edge=50e-12):
    """Digital stimulus as a PWL, each level set up half a period before its REF edge."""
    points = [f"0 {vdd * levels[0]:.4g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = first_edge + (cycle - 0.5) * period
            points += [f"{change:.6g} {vdd * levels[cycle - 1]:.4g}",
                       f"{change + edge:.6g} {vdd * levels[cycle]:.4g}"]
    return f"vc_{name} c_{name} VSS PWL({' '.join(points)})"


def controller(library, vdd, writes, reset_cycles, cycles, first_edge, period, unused=()):
    """The controller between the IP's pins, through bridges and kit buffers.

    The register port and rst_n come from the bench. Every output that drives a
    pin passes a kit buffer on the bench supply, so no bridge drives the IP.
    Pins named in unused, which reach no block in the deck, get no buffer."""
    levels = register_levels(writes, cycles)
    levels["rst_n"] = [0 if cycle < reset_cycles else 1 for cycle in range(cycles)]
    lines = ["* controller: register port and reset from the bench"]
    lines += [pwl(name, values, first_edge, period, vdd) for name, values in levels.items()]

    analog_in = [SENSED.get(name, f"c_{name}") for name in INPUTS]
    digital_in = [f"d_{name}" for name in INPUTS]
    digital_out = [f"q_{name}" for name in OUTPUTS]

    # d_cosim takes the vector's most significant bit first
    lines += [
        f"acin [{' '.join(analog_in)}] [{' '.join(digital_in)}] ctl_in",
        f".model ctl_in adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1p fall_delay=1p",
        f"actl [{' '.join(reversed(digital_in))}] [{' '.join(reversed(digital_out))}] ctl",
        f'.model ctl d_cosim simulation="{library}"',
        f"acout [{' '.join(f'q_{name}' for name in PINS)}] [{' '.join(f'b_{name}' for name in PINS)}] ctl_out",
        f".model ctl_out dac_bridge out_low=0 out_high={vdd:.4g} t_rise=50p t_fall=50p",
    ]
    lines += [f"xb_{name} b_{name} VSS VSS VDDB VDDB {pin} sky130_fd_sc_hd__buf_2"
              for name, pin in PINS.items() if pin not in unused]
    return "\n".join(lines)
