# ----------------------------------------------------------------------------
# ring.py    counts, pulses and mux skew of the injected ring
# ----------------------------------------------------------------------------

import numpy as np

from kaitrim.waves import WaveError, crossings

# ----------------------------------------------------------------------------
# Loads of the ring node in benches without the delay line or the outputs
# ----------------------------------------------------------------------------

# The delay line's first inverter, with its starvers shorted, as it loads OUT.
LINE_INPUT = [
    "XLINP LINE1 OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1",
    "XLINN LINE1 OUT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1",
    "CLINE1 LINE1 VSS 10f",
]

# What the ring buffer drives: output_buffer's two flops and clock gate, and the
# input inverters of odd_divider and divider_mux.
BUFFER_LOADS = [
    "XLOF1 OUTBUF VSS VSS VSS VDD VDD LOF1 sky130_fd_sc_hd__dfxtp_1",
    "XLOF2 OUTBUF VSS VSS VSS VDD VDD LOF2 sky130_fd_sc_hd__dfxtp_1",
    "XLOG  OUTBUF VDD VSS VSS VDD VDD LOG sky130_fd_sc_hd__dlclkp_2",
    "XLOD  OUTBUF VSS VSS VDD VDD LOD sky130_fd_sc_hd__clkinv_2",
    "XLOM  OUTBUF VSS VSS VDD VDD LOM sky130_fd_sc_hd__clkinv_1",
]
BUFFER_LOAD_CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dlclkp_2",
                     "sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_1")


def edges_after(edges, start):
    edges = np.asarray(edges, dtype=float)
    return edges[edges >= start]


def counts_between(out_rises, marks):
    """OUT rising edges from each mark up to the next, one count per interval."""
    marks = np.asarray(marks, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    if marks.size < 2:
        raise WaveError(f"{marks.size} marks, so no interval to count in")
    counts = [np.count_nonzero((out_rises >= a) & (out_rises < b)) for a, b in zip(marks[:-1], marks[1:])]
    return np.array(counts, dtype=int)


def worst_count(counts, target):
    """The count farthest from target, so one wrong interval is never hidden."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise WaveError("no counts")
    return int(counts[np.argmax(np.abs(counts - target))])


def pulses(time, value, level, start=0.0):
    """Widths of every whole high and low pulse after start."""
    rises = edges_after(crossings(time, value, level, "rise"), start)
    falls = edges_after(crossings(time, value, level, "fall"), start)
    edges = np.sort(np.concatenate([rises, falls]))
    if edges.size < 3:
        raise WaveError(f"{edges.size} edges after {start:.4g} s, too few for a pulse")
    kinds = np.isin(edges, rises)
    if np.any(kinds[1:] == kinds[:-1]):
        raise WaveError("edges do not alternate")
    return np.diff(edges)


def first_after(events, edges, window):
    """Delay from each event to the first edge after it, for events answered within window."""
    edges = np.asarray(edges, dtype=float)
    delays = []
    for event in np.asarray(events, dtype=float):
        later = edges[edges > event]
        if later.size and later[0] - event < window:
            delays.append(later[0] - event)
    return np.array(delays)


def mux_skew(ref_rises, dlo_rises, out_rises, window, guard):
    """Mean REF to OUT delay less mean DLO to OUT delay, rising edges.

    DLO edges within guard of a REF edge are left out of the DLO mean, because OUT
    follows REF there."""
    ref_rises = np.asarray(ref_rises, dtype=float)
    dlo_rises = np.asarray(dlo_rises, dtype=float)
    if ref_rises.size == 0 or dlo_rises.size == 0:
        raise WaveError("no REF or no DLO edges")
    alone = np.array([t for t in dlo_rises if np.min(np.abs(ref_rises - t)) > guard])
    from_ref = first_after(ref_rises, out_rises, window)
    from_dlo = first_after(alone, out_rises, window)
    if from_ref.size == 0 or from_dlo.size == 0:
        raise WaveError("OUT answered no REF edge or no DLO edge")
    return float(np.mean(from_ref) - np.mean(from_dlo))


def set_lead(sets, references, window):
    """Time from the SEL rise before each REF rise to that REF rise.

    A REF rise with no SEL rise within window before it was not injected, and fails."""
    sets = np.asarray(sets, dtype=float)
    references = np.asarray(references, dtype=float)
    if references.size == 0:
        raise WaveError("no REF edges")
    leads = []
    for reference in references:
        before = sets[(sets < reference) & (sets > reference - window)]
        if before.size == 0:
            raise WaveError(f"no SEL rise in the {window * 1e12:.0f} ps before REF at {reference * 1e9:.3f} ns")
        leads.append(reference - before[-1])
    return np.array(leads)


def classify(references, time, enable, latch, level):
    """How many REF rises were injected, held for the window, or withheld.

    At each REF rise the REF leg's enable high means injected; the select latch
    set (its SELB low) with the enable still low means the edge waits for the
    window; neither means the ring supplies its own edge."""
    references = np.asarray(references, dtype=float)
    if references.size == 0:
        raise WaveError("no REF edges")
    time = np.asarray(time, dtype=float)
    if not (time[0] <= references[0] and references[-1] <= time[-1]):
        raise WaveError("REF edges outside the simulated span")
    on = np.interp(references, time, enable) > level
    set_ = np.interp(references, time, latch) < level
    injected = int(np.count_nonzero(on))
    held = int(np.count_nonzero(~on & set_))
    return injected, held, references.size - injected - held


def longest_phase(time, value, level, start):
    """Longest high or low phase after start, the unfinished last one included.

    A stalled ring shows as a phase many periods long, which may still be
    running when the simulation ends."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < time[-1]:
        raise WaveError(f"{start:.4g} s lies outside the simulated span")
    rises = edges_after(crossings(time, value, level, "rise"), start)
    falls = edges_after(crossings(time, value, level, "fall"), start)
    edges = np.sort(np.concatenate([[start], rises, falls, [time[-1]]]))
    return float(np.max(np.diff(edges)))
