# ------------------------------------------------------------------------------
# test_phases.py           sequencer stand-in sources
# ------------------------------------------------------------------------------

import pytest

from poicyc import phases


def source(text, signal):
    return next(line for line in text.split("\n") if line.startswith(f"Vseq_{signal} "))


def test_track_then_hold_switches_after_the_edge():
    text = phases.sources(["pre", "track", "track", "hold"], 1.2)
    assert source(text, "trk") == "Vseq_trk trk 0 pwl(0.00n 0 75.30n 0 75.40n 1.2 175.30n 1.2 175.40n 0)"
    assert source(text, "cmp") == "Vseq_cmp cmp 0 pwl(0.00n 0 175.30n 0 175.40n 1.2)"


def test_static_signal_has_one_point():
    text = phases.sources(["hold", "amp0", "xfr"], 1.08)
    assert source(text, "b1out") == "Vseq_b1out b1out 0 pwl(0.00n 1.08)"


def test_decision_selects_one_reference():
    text = phases.sources(["amp+", "amp-"], 1.2)
    assert "1.2 75.30n 1.2 75.40n 0)" in source(text, "selp")
    assert source(text, "seln").endswith("75.30n 0 75.40n 1.2)")


def test_unknown_phase_fails():
    with pytest.raises(ValueError, match="unknown phase"):
        phases.sources(["track", "amplify"], 1.2)
