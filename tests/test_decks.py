"""Reading bench decks"""

import os
import re

import numpy as np
import pytest

from designs.correlator.benches import decks, sequence

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
HIGH = decks.HIGH / 2


def controls(lines):
    """Time and level arrays of the DUMP, INT, POL and SHARE sources of a deck."""
    found = {}
    for line in lines:
        match = re.match(r"^V(dump|int|pol|share) \w+ 0 pwl\((.*)\)$", line)
        if match:
            values = [float(word.rstrip("n")) * (1e-9 if word.endswith("n") else 1)
                      for word in match.group(2).split()]
            found[match.group(1)] = (np.array(values[0::2]), np.array(values[1::2]))
    assert sorted(found) == ["dump", "int", "pol", "share"]
    return found


def level(source, time):
    return np.interp(time, *source)


def edges(source):
    """Start of every edge of a control, found from its crossings of half its level."""
    time, value = source
    grid = np.linspace(0, time[-1] + 1e-9, 400001)
    high = level(source, grid) > HIGH
    crossings = grid[np.flatnonzero(np.diff(high.astype(int)))]
    return crossings - sequence.EDGE / 2


# Generated decks
@pytest.mark.parametrize("name", sorted(decks.DECKS))
def test_committed_deck_is_fresh(name):
    with open(os.path.join(decks.BENCHES, f"{name}.sp")) as handle:
        assert handle.read() == "\n".join(decks.DECKS[name]()) + "\n"


READING_DECKS = ["pulse", "pulse_load", "mismatch", "hold", "carry", "current", "stress"]


@pytest.mark.parametrize("name", READING_DECKS)
def test_sequence_rules(name):
    print(f"checking the controls of {name}.sp")
    lines = decks.DECKS[name]()
    sources = controls(lines)
    grid = np.linspace(0, 40e-9, 400001)
    dump, window, polarity, share = (level(sources[key], grid) for key in ("dump", "int", "pol", "share"))

    # start from the operating point with every control low
    assert all(source[1][0] == 0 for source in sources.values())

    # no two of DUMP, INT and SHARE high together
    for first, second in ((dump, window), (dump, share), (window, share)):
        assert not np.any((first > 0.05) & (second > 0.05))

    # SHARE rises after window 2 of each reading and falls before the next DUMP rises
    closes = edges(sources["int"])[1::2][1::2]
    rises, falls = edges(sources["share"])[0::2], edges(sources["share"])[1::2]
    if name != "stress":
        assert np.allclose(rises, closes + sequence.SHARE_DELAY, atol=1e-12)
    dumps = edges(sources["dump"])[0::2]
    for fall in falls:
        later = dumps[dumps > fall]
        assert len(later) and later[0] - fall == pytest.approx(sequence.SHARE_TO_DUMP, abs=1e-12)

    # POL moves only while INT is low
    moving = np.abs(np.diff(polarity)) > 0
    assert not np.any(moving & (window[1:] > 0.05))


@pytest.mark.parametrize("name", ["pulse", "pulse_load", "mismatch", "hold", "carry", "current"])
def test_windows_are_equal_and_hold_the_pulse(name):
    lines = decks.DECKS[name]()
    found = edges(controls(lines)["int"])
    openings, closings = found[0::2], found[1::2]
    lengths = closings - openings
    assert len(lengths) % 2 == 0
    assert np.allclose(lengths, lengths[0], atol=1e-12)
    assert lengths[0] == pytest.approx(sequence.WINDOW_LENGTH, abs=1e-12)

    # each unit train places its pulse 0.25 ns after its window opens and ends 0.5 ns before it closes
    offsets = sorted(float(value) for value in re.findall(r"timeoffset=(\S+)", "\n".join(lines)))
    for opening, closing in zip(openings, closings):
        inside = [time for time in offsets if opening < time < closing]
        assert inside, f"no pulse in the window at {opening:.3e} s"
        assert inside[0] - opening == pytest.approx(sequence.WINDOW_LEAD, abs=1e-12)
        assert closing - (inside[0] + sequence.PULSE_LENGTH) == pytest.approx(sequence.WINDOW_TRAIL, abs=1e-12)


def test_window_two_inverts_the_echo_only():
    text = "\n".join(decks.pulse_deck())
    scales = re.findall(r"a(rf|t)unit0_(\d) .*\n\.model \S+ filesource \(.*amplscale=\[(\S+)\]", text)
    assert sorted(scales) == [("rf", "0", "1"), ("rf", "1", "-1"), ("t", "0", "1"), ("t", "1", "1")]


def test_hold_deck_dumps_again_after_the_hold():
    sources = controls(decks.hold_deck())
    rises = edges(sources["dump"])[0::2]
    valid = sequence.valid(sequence.READING_START + sequence.close() + sequence.FOLLOWED_HOLD)
    assert rises[-1] == pytest.approx(valid + sequence.HOLD_LENGTH + sequence.SHARE_TO_DUMP, abs=1e-12)
    assert edges(sources["share"])[-1] == pytest.approx(valid + sequence.HOLD_LENGTH, abs=1e-12)


def test_mismatch_deck_reads_template_then_pulse():
    text = "\n".join(decks.mismatch_deck())
    assert "alterparam rf0=0" in text and "alterparam rf1=1" in text
    assert "alterparam t0=1" in text and "alterparam t1=1" in text
    assert text.count("\ntran ") == 1


def test_pulse_load_deck_moves_the_load_both_ways():
    text = "\n".join(decks.pulse_load_deck())
    assert ".param cload=50f" in text
    assert text.count("alterparam cload=40f") == 2 and text.count("alterparam cload=60f") == 2


def test_psrr_deck_shorts_x_only_at_ac():
    text = "\n".join(decks.psrr_deck())
    assert "Cshort xdut.xp xshort 1" in text and "Vshort xshort xdut.xn 0" in text
    for control in ("dump", "int", "pol", "share"):
        assert f"V{control} {control} 0 0" in text
