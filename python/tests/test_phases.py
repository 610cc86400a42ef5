# ------------------------------------------------------------------------------
# test_phases.py           sequencer stand-in sources
# ------------------------------------------------------------------------------

import pytest

from poicyc import phases


def source_line(text, name):
    return next(line for line in text.split("\n") if line.startswith(f"{name} "))


def source(text, signal):
    return source_line(text, f"Vseq_{signal}")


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


def test_input_moves_after_the_edge_of_its_slot():
    text = phases.input_sources([0.1, 0.1, -0.45])
    assert source_line(text, "Vinp") == "Vinp inp_src 0 pwl(0.00n 0 20.00n 0.6 126.00n 0.6 127.00n 0.325)"
    assert source_line(text, "Vinn") == "Vinn inn_src 0 pwl(0.00n 0 20.00n 0.5 126.00n 0.5 127.00n 0.775)"


def test_trim_moves_only_in_track():
    points = phases.trim_points(["pre", "hold", "track", "hold"], [64, 64, 3, 3], 1.2)
    ramp = [(0.0, 0.0), (20e-9, 1.2)]
    assert points[6] == ramp + [(phases.edge(2) + 10e-9, 1.2), (phases.edge(2) + 11e-9, 0.0)]
    assert points[0] == [(0.0, 0.0), (20e-9, 0.0), (phases.edge(2) + 10e-9, 0.0), (phases.edge(2) + 11e-9, 1.2)]
    assert points[2] == [(0.0, 0.0), (20e-9, 0.0)]
    with pytest.raises(ValueError, match="holds charge"):
        phases.trim_points(["track", "hold", "amp0"], [64, 64, 65], 1.2)
    with pytest.raises(ValueError, match="outside"):
        phases.trim_points(["track"], [128], 1.2)
    with pytest.raises(ValueError, match="slots"):
        phases.trim_points(["track", "hold"], [64], 1.2)
