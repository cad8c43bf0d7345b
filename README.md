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

The table below gives the specification rows as judged by `signoff run
signoff/kaitrim.toml` in the CI run from a fresh clone of commit 86ab210, every
figure from the schematics with the kit's junction areas and the
architecture's wire estimates. No figure comes from the model or an
extracted layout yet. Rows that are not met or not built stand in
`signoff/pending` with their reasons.

| Row                   | Limit         | Figure (worst, where)                                  | Status     |
|-----------------------|---------------|--------------------------------------------------------|------------|
| range_low             | <= 400 MHz    | 189.8 MHz, fs_125C_1v89                                | met        |
| range_high            | >= 800 MHz    | 753.2 MHz, ss_125C_1v71 (877 to 1273 elsewhere)        | missed     |
| band_overlap          | >= 10%        | 19.3%, ss_125C_1v71                                    | met        |
| duty3                 | 47 to 53%     | 48.45 to 51.62%, every corner, 47 and 53% in           | met        |
| duty5                 | 47 to 53%     | 49.03 to 50.94%, every corner, 47 and 53% in           | met        |
| duty3_mismatch        | 47 to 53%     | 48.10 to 51.63%, 16 samples, tt                        | met        |
| duty5_mismatch        | 47 to 53%     | 48.76 to 50.84%, 16 samples, tt                        | met        |
| lock_typical          | locked        | locked at reference cycle 14, tt                       | met        |
| lock_corners          | locked        | locked at tt, ff and fs, not at sf and ss              | pending    |
| period_error          | <= 40 ps      | 7.6 (tt), 10.7 (ff), 12.4 ps (fs); none at sf and ss   | pending    |
| power                 | <= 10 mW      | 3.66 mW, tt, dividers idle                             | met        |
| period_error_mismatch | <= 40 ps      | 7.4 ps, 16 samples, tt                                 | met        |
| duty1 (stretch)       | 47 to 53%     | 48.6 (fs) to 49.1% (ff)                                | printed    |
| duty3_tight (stretch) | 48.5 to 51.5% | 49.49 to 50.59%                                        | met        |
| duty5_tight (stretch) | 48.5 to 51.5% | 49.66 to 50.32%                                        | met        |
| model and loop rows   |               | bandwidth, peaking, relock, cold start, agreement      | not built  |
| jitter, logic, flow   |               | jitter estimate, controller bench, reset test, flow    | not built  |

The lock transient of that run at the typical corner, drawn by
`kaitrim/plot_lock.py` as `make lock` does, is shown below. TRIM was found
beforehand (6 at this corner). The first detector sample after the reset
release is a start-up artifact; from the second (-20 ps) the loop settles to a
detector offset of -5.7 ps.

![Lock transient at the typical corner](doc/lock_transient.png)

The block benches gave the figures below. Each comes from a `signoff sim`
run of the named bench at the named corner on the schematics (with the kit's
junction areas and the architecture's wire estimates), nominal unless samples
are given. Figures of the specification rows at every corner come from the
sign-off run and are kept in `build/signoff/kaitrim/spec/table.md`.

| Block             | Bench, corner               | Figures                                                                 |
|-------------------|-----------------------------|-------------------------------------------------------------------------|
| pfd               | pfd, tt                     | reset overlap 230 ps, UP less DN at +/-5 ps input +6.8 and -6.8 ps      |
| bias              | bias, all five corners      | IREF and IFLOOR 9.45 to 12.94 uA, settling 46 to 104 ns, 79 to 109 uW   |
| charge_pump       | pump, tt                    | Icp 162 uA up and 155 uA down at ICP = 16, mismatch 4.6%, 612 uW        |
| charge_pump       | pump, ss_125C_1v71          | mismatch 10.5%, leakage 0.70 nA with EN low                             |
| injection_mux     | counter, tt, ss, ff         | REF-to-OUT less DLO-to-OUT -1.8 to -3.9 ps, count 8 and 16 at 1.1 GHz   |
| bang_bang         | inject, tt, ss, ff          | arbiter skew 1.1 to 2.5 ps, untrimmed offset 11.8 to 12.4 ps            |
| bang_bang         | inject, tt, 16 samples      | residual 0.4 to 7.4 ps, arbiter skew sigma 2.8 ps                       |
| comparators       | r5_comparators, tt, sf, ss  | right at threshold +/-10 mV at every one, resolve 652 to 1246 ps        |
| delay_line        | dline, all five corners     | 149 to 190 MHz at the slow end, 753 (ss) to 1273 MHz (ff) at the fast end |
| odd_divider       | divider, all five corners   | duty3 48.45 to 51.62%, duty5 49.03 to 50.94% from 47 and 53% inputs     |
| odd_divider       | divider, tt, 16 samples     | duty3 48.10 to 51.63%, duty5 48.76 to 50.84%                             |
| output_buffer     | outbuf, tt                  | CLKOUT duty 49.2% into 200 fF, 725 uW                                   |
| divider_mux       | r11_divmux, tt, ss, ff      | shortest CLKDIV pulse 1811 ps through standby and a DIVSEL change       |

## 3. Use

The machine must provide `signoff` (the project's sign-off command),
`ngspice`, `xschem`, GNU make, Python 3 and the sky130A PDK under `PDK_ROOT`.
`signoff run` prints a verdict as its last line, and only `SIGNOFF PASS` is
signed off. Everything else that the project uses (NumPy, Matplotlib and
pytest from PyPI; git, patch, Icarus Verilog and Verilator from Debian) is
installed by the Makefile's `setup` target when it is missing, so on a fresh
machine the two commands below do all the set-up and the work.

| Command     | What it does                                                                     |
|-------------|----------------------------------------------------------------------------------|
| `make lock` | installs what is missing, netlists the schematics, runs the lock bench at the typical corner, and draws the lock transient into `build/plots/lock_transient.png` |
| `make test` | installs what is missing, netlists the schematics and runs the tests of the measurement scripts |

`make signoff` runs `signoff run signoff/kaitrim.toml`, which runs every bench
at every corner and holds each figure to the specification. CI (`.ci/run`)
runs `make test` and the whole sign-off on every configuration, and prints
the pending list `signoff/pending`.

## 4. Repository

| Path               | Contents                                                              |
|--------------------|-----------------------------------------------------------------------|
| `cells/`           | xschem schematics of the leaf cells                                   |
| `spice/`           | hand-written SPICE of the loop and the top level                      |
| `benches/`         | the benches, one command each, run by `signoff`                       |
| `kaitrim/`         | measurement and deck code shared by the benches                       |
| `tests/`           | tests of the measurement code; `tests/cases/` holds the project's own inputs |
| `signoff/`         | the sign-off configuration, the locked limits and the pending list    |
| `doc/`             | design review, design notes and figures                               |
