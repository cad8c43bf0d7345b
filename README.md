# Kaitrim

Kaitrim is a multiplying delay-locked loop (MDLL) clock generator for SKY130
at 1.8 V. From a 50 MHz reference it makes 400 to 800 MHz for integer N from
8 to 16, and gives a CLKDIV output at /1, /2, /3 or /5 with 50% duty. A
standby state keeps the band and trim codes for a fast relock.

A five-stage current-starved delay line is closed into a ring through the
reference injection mux. Once every N output cycles the select counter
switches the mux to the reference, so the clean reference edge replaces the
ring's own edge and the phase error that the ring has gathered is discarded.
A tristate PFD compares the reference edge with the edge that the delay line
would have given in that cycle (FB), and a charge pump moves VCTRL on one MIM
capacitor until the two coincide. With the phase reset on every reference
cycle the loop is first order and needs no resistor. A bang-bang arbiter at
the injection point, fed through copies of the mux's two input legs, tells
whether the ring's edge came before or after the reference; the pump's UP/DN
mismatch is trimmed until the arbiter dithers, so the injected cycle's period
error is set by the symmetry of the arbiter and the mux alone.

## 1. Block diagram

```
 REF ──┬───────────────────────────────► pfd ◄── FB ◄────┐
       │                                  │ UP DN          │
       │   bias ──► charge_pump (DAC, replica, trim) ──► VCTRL ── loop_filter (MIM)
       │                                                   │
       ├──► injection_mux ──► OUT ──► delay_line ──► DLO ──┤ (mux, FB gate, arbiter)
       │        ▲ SELREQ        │           ▲ VCTRL BAND
       │        └─ select_counter ◄┘
       ├──► bang_bang (REF against DLO) ──► EARLY ──┐
       ├──► comparators (VCTRL against VHI VMID VLO) ┼──► controller (REF domain)
       └─────────────────────────────────────────────┘        │ BAND ICP TRIM enables
 OUT ──► output_buffer ──► CLKOUT       OUT ──► odd_divider, divider_mux ──► CLKDIV
```

Every leaf cell is an xschem schematic in `cells/`, with the reason for each
device's size beside it. The two levels above are hand-written SPICE:
`spice/kaitrim_core.spice` (the loop) and `spice/kaitrim.spice` (the loop,
the output buffer and the dividers, with the controller's signals as ports).

## 2. Results

RESULTS_TABLE

## 3. Use

The project needs these tools on the path: `signoff` (the project's sign-off
command), `ngspice`, `xschem`, GNU make and Python 3 with NumPy, Matplotlib and
pytest, and the sky130A PDK under `PDK_ROOT`. `signoff run` prints a verdict
as its last line, and only `SIGNOFF PASS` is signed off.

Two commands do all the set-up and the work:

| Command     | What it does                                                                     |
|-------------|----------------------------------------------------------------------------------|
| `make lock` | netlists the schematics, runs the lock bench at the typical corner, and draws the lock transient into `build/plots/lock_transient.png` |
| `make test` | netlists the schematics and runs the tests of the measurement scripts            |

`make signoff` runs `signoff run signoff/kaitrim.toml`, which runs every bench
at every corner and holds each figure to the specification. CI (`.ci/run`)
installs what it needs, builds, runs `make test` and the whole sign-off, and
prints the pending list `signoff/pending`.

## 4. Repository

| Path               | Contents                                                              |
|--------------------|-----------------------------------------------------------------------|
| `cells/`           | xschem schematics of the leaf cells                                   |
| `spice/`           | hand-written SPICE of the loop and the top level                      |
| `benches/`         | the benches, one command each, run by `signoff`                       |
| `kaitrim/`         | measurement and deck code shared by the benches                       |
| `tests/`           | tests of the measurement code; `tests/cases/` holds the project's own inputs |
| `tools/sch/`       | generators of schematics drawn from a device table                    |
| `signoff/`         | the sign-off configuration, the locked limits and the pending list    |
| `doc/`             | design review, design notes and figures                               |
