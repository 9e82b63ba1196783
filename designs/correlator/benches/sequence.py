"""Reading sequence"""

# One reading, in seconds from its start: DUMP, window 1 (POL low), a gap, window 2 (POL high),
# SHARE and the hold. The bench decks use the same numbers.
EDGE = 20e-12
DUMP_LENGTH = 1.0e-9
DUMP_TO_WINDOW = 0.1e-9
PULSE_LENGTH = 0.65e-9
WINDOW_LEAD = 0.25e-9                # window opens before its pulse starts
WINDOW_TRAIL = 0.5e-9                # and closes after the pulse ends, 5 tau1 at slow
WINDOW_LENGTH = WINDOW_LEAD + PULSE_LENGTH + WINDOW_TRAIL
WINDOW_GAP = 1.0e-9
POLARITY_DELAY = 0.2e-9              # POL moves this long after INT falls
SHARE_DELAY = 0.1e-9                 # SHARE rises this long after INT falls
VALID_DELAY = 0.3e-9                 # t_v - t_c, the output is valid from t_v
SHARE_TO_DUMP = 0.1e-9               # SHARE falls this long before DUMP rises
HOLD_LENGTH = 2.3e-9                 # counted from t_v
FOLLOWED_HOLD = 0.5e-9               # from t_c to the next DUMP, where another reading follows
RESIDUE_DELAY = 0.5e-9               # dump residue is read this long after DUMP rises again
READING_START = 0.1e-9               # first reading of a run, after the operating point


def windows(start=0.0):
    """Start and end of both windows of a reading that starts at start."""
    first = start + DUMP_LENGTH + DUMP_TO_WINDOW
    second = first + WINDOW_LENGTH + WINDOW_GAP
    return (first, first + WINDOW_LENGTH), (second, second + WINDOW_LENGTH)


def pulses(start=0.0):
    """Start of the pulse in each window."""
    return tuple(opening + WINDOW_LEAD for opening, _ in windows(start))


def close(start=0.0):
    """t_c, the moment INT falls at the end of the reading."""
    return windows(start)[1][1]


def valid(start=0.0):
    """t_v, the moment the output of the reading that starts at start is valid."""
    return close(start) + VALID_DELAY


def share(start=0.0):
    """Rise of SHARE in the reading that starts at start."""
    return close(start) + SHARE_DELAY


def length():
    """From DUMP rising to the end of the hold."""
    return valid() + HOLD_LENGTH
