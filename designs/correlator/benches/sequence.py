"""Reading sequence"""

# One reading, in seconds from its start: DUMP, window 1 (POL low), a gap, window 2 (POL high)
# and the hold. The bench decks use the same numbers.
EDGE = 20e-12
DUMP_LENGTH = 1.0e-9
DUMP_TO_WINDOW = 0.1e-9
PULSE_LENGTH = 0.65e-9
WINDOW_LEAD = 0.25e-9                # window opens before its pulse starts
WINDOW_TRAIL = 0.5e-9                # and closes after the pulse ends, 5 tau1 at slow
WINDOW_LENGTH = WINDOW_LEAD + PULSE_LENGTH + WINDOW_TRAIL
WINDOW_GAP = 1.0e-9
POLARITY_DELAY = 0.2e-9              # POL moves this long after INT falls
HOLD_LENGTH = 2.3e-9
FOLLOWED_HOLD = 0.5e-9               # hold of a reading that another reading follows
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


def length():
    """From DUMP rising to the end of the hold."""
    return close() + HOLD_LENGTH
