from .inputs import number
from .steps import first_crossing, stepped

MOST_STEPS = 6              # the p1db bench runs at most six RF power steps
COMPRESSION = 1.0           # dB


def input_p1db(powers_dbm, gains_db, small_signal_db=None):
    """Input 1 dB compression point in dBm, as a Crossing.

    The small-signal gain is the gain of the lowest step unless given. The point is interpolated
    linearly in gain against input power between the first step whose gain lies 1 dB or more below the
    small-signal gain and the step before it, so expansion before that is allowed. When no step has
    compressed, or a given small-signal gain puts even the lowest step 1 dB down, a bound is returned
    and never raised. The caller decides what a bound means for its limit.
    """
    powers, gains = stepped("powers_dbm", powers_dbm, "gains_db", gains_db, most=MOST_STEPS)
    reference = gains[0] if small_signal_db is None else number("small_signal_db", small_signal_db)
    return first_crossing(powers, gains, reference - COMPRESSION, falling=True)
