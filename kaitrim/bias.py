# ----------------------------------------------------------------------------
# bias.py    bias settling, averages and power
# ----------------------------------------------------------------------------

import numpy as np


class BiasError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, value, start, final, tolerance=0.01):
    """Time from start until value last enters, and then stays within, tolerance of final."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not final > 0:
        raise BiasError(f"final value must be positive, not {final:.3g}")
    if not (time[0] <= start < time[-1]):
        raise BiasError(f"start {start * 1e9:.1f} ns is outside the run")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > tolerance * final))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise BiasError("the value is still outside the band at the end of the run")
    return float(time[last + 1] - start)
