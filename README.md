# Kaitrim

Kaitrim is a multiplying delay-locked loop (MDLL) clock generator for SKY130
at 1.8 V. From a 50 MHz reference it makes 400 to 800 MHz for integer N from
8 to 16, and gives a CLKDIV output at /1, /2, /3 or /5 with 50% duty. A
standby state keeps the band and trim codes for a fast relock.

A five-stage current-starved delay line is closed into a ring through the
reference injection mux. Eight bands switch MIM capacitors onto its nodes,
and the plate of a band that is switched off is tied to its own node, so
the ring's period is set by VCTRL and BAND alone, whatever the ring's rate
or history. Once every N output cycles the select counter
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

The table below gives the specification rows with the worst figure over the
five corners (and mismatch samples where the row has them) from the CI runs
of cdeb19e and f9447be in fresh clones, which gave the same figures, unless
another run is named. Figures come from
the schematics with the kit's junction areas and the architecture's wire
estimates, from the odd divider's extracted layout where the source says
extracted, or from the real-number model fitted to them where the source
says model. The sign-off run of CI writes the same table to
`build/signoff/kaitrim/spec/table.md`. Rows that are not met or not built
stand in `signoff/pending` with their reasons. The lock rows come from the
lock bench's two runs (below): settled and locked from the settling run and
the transistor run together, the period error, power and duty from the
transistor run, and the agreement from the transistor run against the model.

| Row                   | Limit         | Figure (worst, where), source and run                              | Status     |
|-----------------------|---------------|--------------------------------------------------------------------|------------|
| range_low             | <= 400 MHz    | 146.7 MHz at fs_125C_1v89, schematic, dline                         | met        |
| range_high            | >= 800 MHz    | 843.6 MHz at ss_125C_1v71, schematic, dline                         | met        |
| band_overlap          | >= 10%        | 53.66% at ss_125C_1v71, schematic, dline; 44.63% at ss_125C_1v71 with low res and cap (crossings' dline run on the cells of d38cf6d) | met        |
| duty3                 | 47 to 53%     | 48.59 to 52.41%, every corner from 47 and 53% inputs, CLKDIV into 50 fF and a clkbuf_4 input (with 200 fF, CLKDIV's /3 duty exceeds 53% at fs_125C_1v89 from a 53% input, signoff sim at 349bab1), extracted, divider | met        |
| duty5                 | 47 to 53%     | 49.21 to 51.47%, every corner from 47 and 53% inputs, CLKDIV into 50 fF and a clkbuf_4 input, extracted, divider | met        |
| duty3_mismatch        | 47 to 53%     | 48.94 to 52.87%, 16 samples at tt from 47 and 53% inputs, CLKDIV into 50 fF and a clkbuf_4 input, extracted, divider | met        |
| duty5_mismatch        | 47 to 53%     | 49.35 to 51.42%, 16 samples at tt from 47 and 53% inputs, CLKDIV into 50 fF and a clkbuf_4 input, extracted, divider | met        |
| lock_typical          | locked        | settled at cycle 18 at tt, then counted right and corrected the step with the right sign, schematic, lock | met |
| lock_corners          | locked        | settled at cycles 18 (tt), 33 (ss_125C_1v71), 36 (ff_n40C_1v89) and 22 (fs_125C_1v89); not at sf_n40C_1v71, where the settling run's scatter of up to 3.1 ps a cycle keeps the 2 ps rule from holding, schematic, lock | pending |
| period_error          | <= 40 ps      | 16.92 ps at ff_n40C_1v89; 4.388 to 15.12 ps at the others, schematic, lock, at the settling run's trim code, found by the trim search. Where the controller's tracking sets the trim, dithering between two codes, the error can be larger, within 40 ps in a closed-loop schematic run at tt outside CI | met |
| power                 | <= 10 mW      | 4.914 mW at tt, CLKOUT into 200 fF, schematic, lock, with the dividers in reset. It leaves out their power, drawn whenever OE is requested (divider_mux alone 549.5 uW at /1 and 800 MHz into 50 fF and a clkbuf_4 input, tt, schematic, divider deck at 5550c07) | met        |
| model_agreement       | <= 20%        | 20.53% at ss_125C_1v71; 8.371 to 17.95% at the others, schematic against the fitted model, lock | pending |
| period_error_mismatch | <= 40 ps      | 6.915 ps, 16 samples at tt, schematic, inject                       | met        |
| bandwidth_low         | >= 0.5 MHz    | 0.5827 MHz at ss_125C_1v71 at the lock points; 0.4305 MHz at the window end there on 6cd6231 (pending), model | met at the lock points |
| bandwidth_high        | <= 5 MHz      | 3.791 MHz at ff_n40C_1v89 at the lock points; 10.2 MHz at the window end there on 6cd6231 (pending), model | met at the lock points |
| peaking               | <= 1 dB       | 0 dB at the lock points of every corner; 1.069 dB at the window end at ff_n40C_1v89 (pending), model | met at the lock points |
| relock                | <= 60 cycles  | 40 cycles for every N and corner, model                             | met        |
| cold_start            | <= 400 cycles | 329 to 384 cycles at tt, ff_n40C_1v89 and sf_n40C_1v71; 436 at ss_125C_1v71 and 425 at fs_125C_1v89, model | pending |
| logic_bench           | 0 failures    | 0, model at design values, logic                                    | met        |
| logic_reset           | 0 unknown     | 0 of the controller's outputs after reset, Icarus, logic            | met        |
| duty1 (stretch)       | 47 to 53%     | 47.12% (ss_125C_1v71) to 53.29% (sf_n40C_1v71), schematic with the extracted divider idle, lock | printed    |
| duty3_tight (stretch) | 48.5 to 51.5% | 49.59 to 51.43% from a 50% input, every corner, CLKDIV into 50 fF and a clkbuf_4 input, extracted, divider | met        |
| duty5_tight (stretch) | 48.5 to 51.5% | 49.81 to 50.90% from a 50% input, every corner, CLKDIV into 50 fF and a clkbuf_4 input, extracted, divider | met        |
| jitter, flow, area    |               | jitter estimate, stock flow, area                                  | not built  |

The three planted faults (the divider's input buffer, the pump DAC's unit
device and the trim's direction) were each caught in the same CI run.

The model rows above come from the model bench in the same CI run, with
the fit of the block runs at each corner. The bandwidth and peaking rows are
judged at each ratio's lock point. The bench also runs each ratio with the ring's period scaled so that
the loop locks at either window end at the same frequency, as after a drift
that tracking follows within the band, and those figures are not met yet
(`signoff/pending`, window_end_gain). The controller sets the pump code to
N x ICPG / 8 units (ICPG 5 at reset) with no table by band or window
position; the search and band settling run at that code and the trim at
twice it. The pump's unit is the bias cell's IREF. The delay line also gives
ICOPY, a copy of its starving current, which the architecture plans as the
pump's unit so that the gain follows the ring across the window; with it the
gain spread 8.8 times over the corners at the lock points against 6.3 on the
bias, so the loop keeps the bias until the ring follows its current better
(design notes, "The line's copy as the pump's unit"). The loop capacitor is
10.8 pF.

The tuning curves of every band at the five corners, from the dline bench
on the schematic (the line with its plates tied, runs of the dline bench on
the cells of d38cf6d, drawn by `kaitrim/plot_tuning.py` as `make tuning` does), are shown
below.

![Delay line tuning curves](doc/tuning_curves.png)

The odd divider is the one drawn block. `layout/odd_divider.tcl` places the
kit's cells in one row (the flops, the clock inverters, a delay of four
inverters, the matched buffer and the select inverter) and draws the next-state
gate, the six-transistor correction and the output taper in a second row on
the shared VDD rail, all by explicit coordinates. `make layout` runs it in
Magic and writes `build/layout/odd_divider.mag` and `.gds`; `make layout-plot`
redraws the picture below from the GDS. The divider's own configuration,
`signoff/odd_divider.toml`, signs off DRC, LVS and the extracted netlist
(capacitance only) with the duty3_drawn row, and `signoff/kaitrim.toml` gives
the divider its layout key, so the divider bench and the lock bench simulate
the extracted divider. The rows duty3, duty5 and their mismatch and stretch
rows above are judged on that netlist. The design notes (section 5) say why
the delay ahead of the matched buffer was added once the flops were extracted,
and why the input buffer and the delay's stages were then sized for matching
at the slow corner.

![Odd divider layout](doc/odd_divider_layout.png)

The lock bench runs the loop on transistors in two runs, since the whole
deck would pass 30 CPU-minutes a corner (design notes, "What the whole deck
would cost"). The settling run replaces the delay line, mux and counter by a
behavioural ring fitted at the corner and keeps the detector, pump, filter,
bias, comparators and arbiter on transistors, with the controller in d_cosim
in MANUAL. The transistor run is the whole IP started in lock from the
settling run's codes and VCTRL. It counts 8 reference cycles, then takes a
300 ps late step of the reference's phase and runs 6 more. The model starts
from the transistor run's state and takes the same step. The table below
gives the run behind each printed figure.

| Figure                                              | Run                                                    |
|-----------------------------------------------------|--------------------------------------------------------|
| band, vlock_fit_v, kt_psv, icp, beta                | the fit of the block runs at the corner                |
| calibrate_v, calibrate_error_ps, vlock_v            | a short transistor run with the ring early by the fit  |
| trim, balance_ps                                    | the trim search (detector, pump, arbiter and mux on transistors) at vlock_v |
| first_valid_error_ps, settled_cycle, settle_vctrl_v | the settling run                                       |
| correct_runs, start_vctrl_v                         | tries of the transistor run from settle_vctrl_v, each paused at its first valid error and resumed once that is accepted |
| accepted_error_ps, noise_ps, period_err_ps, power_mw, duty1_pct, step_sample_ps, correction_ps | the transistor run |
| locked                                              | the settling run's 2 ps rule and the transistor run's count and correction sign |
| vlock_model_v, model_noise_ps                       | the model from the transistor run's first valid error  |
| step_peak_pct, step_change_pct, step_err_pct        | the transistor run against the model, on the same step |

The lock transient at the typical corner, from the CI run of 5495b47 and
drawn by `kaitrim/plot_lock.py` as `make lock` does, is shown below. The
first panel is the settling run, the second the transistor run's VCTRL, and
the third its detector errors with the model's on the same step.

![Lock transient at the typical corner](doc/lock_transient.png)

The block benches gave the figures below. Each comes from a `signoff sim`
run of the named bench at the named corner on the schematics (with the kit's
junction areas and the architecture's wire estimates), nominal unless samples
are given. A row that names no tree was written into this table at f469fa3
(the pump's standby row at 5a0795a) from the runs of that time, and has not
been run again since. Figures of the specification rows at every corner come
from the sign-off run and are kept in `build/signoff/kaitrim/spec/table.md`.

| Block             | Bench, corner               | Figures                                                                 |
|-------------------|-----------------------------|-------------------------------------------------------------------------|
| pfd               | pfd, tt                     | reset overlap 230 ps, UP less DN at +/-5 ps input +6.8 and -6.8 ps      |
| bias              | bias, all five corners      | settling 61 to 124 ns with its real loads, 79 to 109 uW (77ddc77)       |
| charge_pump       | pump, all five corners      | mismatch -9.92 (sf) to 4.36% (ss), trim step 1.20 to 1.38%, 496 to 819 uW (f61f46c) |
| charge_pump       | pump, all five corners      | standby leakage at most 0.73 nA, first UP charge after standby 99.99% or more, enable 0.24 to 0.41 ns |
| injection_mux     | counter, tt, ss, ff         | REF-to-OUT less DLO-to-OUT -1.8 to -3.9 ps, count 8 and 16 at 1.1 GHz   |
| injection_mux     | counter, tt, ss, ff         | DLO from 1000 ps early to 600 ps late at the injected edge: one FB edge a cycle, FB-REFD skew at most 4.57 ps (e069b31, 493a81b) |
| bang_bang         | inject, tt, ss, ff          | arbiter skew 1.1 to 2.5 ps, untrimmed offset 11.8 to 12.4 ps            |
| bang_bang         | inject, tt, 16 samples      | residual 0.4 to 7.4 ps, arbiter skew sigma 2.8 ps                       |
| comparators       | r5_comparators, tt, sf, ss  | right at threshold +/-10 mV at every one, resolve 652 to 1246 ps        |
| delay_line        | dline, all five corners     | fastest band 843.6 MHz at the least (ss_125C_1v71), least span 1.273 (ss_125C_1v71 with low res and cap), overlap 44.63% or more at the corners and the four crossings (cells of d38cf6d) |
| delay_line        | pump on ICOPY, tt to fs     | Icp over ICP x ICOPY 0.959 to 1.076 from VLO to VHI, spread 3.70 to 8.14% (81d415f, 218a441) |
| odd_divider       | divider, all five corners   | duty3 48.59 to 52.41%, duty5 49.21 to 51.47% from 47 and 53% inputs, extracted (CI run of 7722350) |
| odd_divider       | divider, tt, 16 samples     | duty3 48.94 to 52.87%, duty5 49.35 to 51.42% from 47 and 53% inputs, extracted (CI run of 7722350) |
| odd_divider       | odd_divider.toml, divider, all five corners | duty3_drawn 48.66 to 52.29%, DRC clean, LVS matched, SIGNOFF PASS, extracted (CI run of 7722350) |
| odd_divider       | divider, ss_125C_1v71, 16 samples | duty3 47.60 to 50.44% (sigma 0.67%), duty5 48.55 to 49.89% from a 47% input, extracted (a67cba0, signoff sim, deck without bypass) |
| output_buffer     | outbuf, all five corners    | CLKOUT duty 48.05 to 49.65% into 200 fF, 671 to 847 uW (797440c)        |
| divider_mux       | r11_divmux, tt, ss, ff      | OE swept over 16 phases: no runt, shortest CLKOUT 611.6 ps, CLKDIV 1854 ps into 50 fF and a clkbuf_4 input (797440c) |
| divider_mux       | divider, all five corners   | CLKDIV /3 and /5, into 50 fF and a clkbuf_4 input, within 0.17% of CLKO's duty (37384ce). With 200 fF, CLKDIV's /3 duty exceeds 53% at fs_125C_1v89 from a 53% input, extracted (349bab1, signoff sim) |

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
of a specification row at every corner and holds each figure to the
specification. CI (`.ci/run`) runs `make test` and the whole sign-off on every
configuration, and prints the pending list `signoff/pending`.

CI prints its wall time and its CPU-minutes (the user and system time of
every process it waited for) as its last line before the exit. The command
benches of the sign-off print their own CPU-minutes as `cpu_min`. The divider
bench has been an ngspice deck since 5550c07 and prints none, because
ngspice's control language cannot read its own CPU time, so its runs are timed
as the user and system time of `signoff sim`. The table below
gives them for the CI run of 7722350 where it names it, and otherwise for the CI run of 5495b47 in a fresh clone, which was green
(SIGNOFF OPEN, spec 16 of 24, faults 3 of 3) and took 1914 s and 168.9
CPU-minutes on 8 cores, within the 200 that CI must keep to, and for single
runs where the bench ran alone. The CI run of 88ac163, whose only code
change is a stricter cell reader in the fit, gave the same figures in every
row and took 2233 s and 179.1 CPU-minutes (lock 90.2, dline 29.3, divider
32.6, inject 10.0, model 2.5, logic 0.6, faults 267 s): the same
ff_n40C_1v89 transistor run took 9.37 CPU-minutes there against 5.60. The
CI run of 9ecab4f, whose only code change is how the fit's kept runs build
their inputs, again gave the same figures and took 2335 s and 199.9
CPU-minutes (lock 99.2, divider 42.8, dline 30.5, inject 11.6, model 2.5,
logic 0.6, faults 246 s). Three CI runs of the same figures thus took 168.9
to 199.9 CPU-minutes, with how the runs share the cores, so the limit of 200
holds with no margin (pending, ci_time_margin).
The CI run of 09f0495, the first with the drawn divider, took 2341 s and 204.6 CPU-minutes and was not green: `signoff/odd_divider.toml` gave SIGNOFF PASS (its 10 divider runs in 127 s of wall time), and `signoff/kaitrim.toml` gave SIGNOFF FAIL, because the lock bench stopped at tt on an error line inside an abandoned operating-point step (design notes, "An error in an abandoned operating-point step"), so lock_typical and power had no value there. The log reader is mended. The CI run of 7722350 in a fresh clone, with the divider deck's bypass and the lock bench's correction runs paused at their first valid error (design notes, "CI with the drawn divider"), was green: 2138 s and 190.8 CPU-minutes on 8 cores (lock 93.6, dline 29.4, inject 11.3, model 2.2, logic 0.6; the divider in both configurations, set-up, tests, layout and the faults the other 53.7), `signoff/kaitrim.toml` SIGNOFF OPEN with 16 of 24 spec items and 3 of 3 faults, and `signoff/odd_divider.toml` SIGNOFF PASS. For about twelve of its 36 minutes up to three single-thread ngspice runs of other work shared the cores, so its CPU figure is if anything high. The CI run of cdeb19e in a fresh clone, with the plates of the off bands tied to their nodes, the faster bias and the counter's reset mended (design notes, sections 2.9, 8.10 and 8.11), took 1959 s and 185.7 CPU-minutes (lock 75.2, dline 45.5, inject 8.3, model 1.8, logic 0.4, the rest 54.5). Its only failure was the pending row of period_error, which the run met at every corner (16.92 ps at the most, at ff_n40C_1v89), so the row was taken off the list and the run made again. The CI run of f9447be, whose code differs only by an unused constant and a figure's name in the held ring bench, gave the same figures in every row and was green: 1680 s and 156.6 CPU-minutes (lock 69.4, dline 31.6, inject 7.7, model 1.6, logic 0.6, the rest 45.7), SIGNOFF OPEN with 17 of 24 spec items and 3 of 3 faults, and SIGNOFF PASS on the odd divider. The same runs thus took 185.7 and 156.6 CPU-minutes in two fresh clones. The CI runs of a491933 and 5fc01c6, whose changes are to documents alone, gave the same figures in every row but took 2521 s and 217.5 CPU-minutes (lock 105.9, dline 37.2, inject 11.8, model 2.6, logic 0.7, the rest 59.3) and 3290 s and 292.7 CPU-minutes (lock 131.5, dline 54.3, inject 14.7, model 3.2, logic 0.8, the rest 88.2), over the 200 (pending, ci_time_margin). The transistor deck at tt took 8.68 and 10.66 CPU-minutes in them.
Earlier CI runs took 224.0 (1728b4e) and 213.8 CPU-minutes (d284a65); the cuts since are in the design notes ("What
CI costs"). A bench that shares the cores with seven others takes more CPU
than it does alone, so the CI figure is the one to plan with.

| Bench   | Runs in CI            | CPU-minutes a run, CI      | CPU-minutes in CI | Alone                                 |
|---------|-----------------------|----------------------------|-------------------|---------------------------------------|
| lock    | 5 corners             | 11.79 to 15.70, the fit included (CI run of f9447be); correction runs 0.74 to 2.38 | 69.4 | 16.16 at tt (746c8bc) |
| model   | 5 corners             | 0.20 to 0.69, the lock bench's fit read (CI run of f9447be) | 1.6 | 3.97 at tt with the fit made (the whole `signoff sim`, 5495b47); 1.47 in the pump fault's copy |
| divider | 47 (5 corners x 3 inputs, 16 samples x 2) and 10 in the divider's own configuration | 0.41 to 1.02, 1.20 to 1.46 at a 50% input (CI run of 5495b47, before the deck's bypass) | 34.3 (5495b47) | deck at tt (5550c07): 0.43 and 0.46 at 47 and 53%, 0.93 at 50% |
| dline   | 5 corners             | 5.70 to 7.45 (CI run of f9447be; 7.79 to 10.27 in that of cdeb19e, and 5.08 to 6.88 in that of 7722350, before the plate ties) | 31.6 | 5.05 at tt (325e9ab)                  |
| inject  | 16 samples at tt      | 0.43 to 0.56 (CI run of f9447be) | 7.7               | 0.86 and 0.88 for samples 1 and 2 (38ca04f) |
| logic   | 1                     | 0.55 (CI run of f9447be)   | 0.6               |                                       |
| faults  | 3, 200 s (CI run of f9447be) | the divider and model benches of the patched copies | in the 45.7 above | CI's total less the benches |

The lock and model benches read one fit a corner: the first to reach it makes
it and the other waits, so the fit's block runs (about 3.6 CPU-minutes a
corner) stand in the lock bench's figure. The planted faults run in copies of
the project and its build; the fit keeps its ring, lag and counter runs under
the cells that they hold, so the pump fault's copy remakes only the runs
that hold the pump (about 1.1 CPU-minutes at tt).

The design review runs and block benches judge no row, so they stay outside
the sign-off and CI: `make review` runs each at its corners from
`signoff/review/review.toml` into `build/review/`, and `make crossings` runs
each block's shortest bench at the crossings of process, supply and
temperature beyond the sign-off corners (`signoff/crossings/crossings.toml`)
into `build/crossings/`. `make held` runs the held ring bench at the five
corners into `build/review/held.CORNER.txt`: the ring of delay_line,
injection_mux and select_counter as in the loop, with the detector in reset
and VCTRL held through the loop filter a little above the band's lock
voltage from the fit, from a release, from a band step taken as the
controller takes it (at each level of REF) and after 2 us at rest on REF. It
prints the N-cycle error's start (the third cycle less the second) and its
drift (largest change from the third cycle to the twelfth) and the off
plates' levels. It costs 12 to 14 CPU-minutes a corner, so it is not yet
part of the dline bench in CI (pending, held_ring_ci).

## 4. Repository

| Path               | Contents                                                              |
|--------------------|-----------------------------------------------------------------------|
| `cells/`           | xschem schematics of the leaf cells                                   |
| `spice/`           | hand-written SPICE of the loop and the top level                      |
| `benches/`         | the benches run by `signoff`, Python commands and the divider's deck  |
| `rtl/`             | the controller, synthesisable SystemVerilog, one module a file        |
| `model/`           | real-number SystemVerilog models of the blocks, fitted by the benches |
| `kaitrim/`         | measurement, fit and deck code shared by the benches                  |
| `tests/`           | tests of the measurement code; `tests/cases/` holds the project's own inputs |
| `signoff/`         | the sign-off configuration, the locked limits and the pending list    |
| `doc/`             | design review, design notes and figures                               |
