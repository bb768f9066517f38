import dataclasses
import sys

import numpy as np
import pytest

from dav8t import stimulus, wordlines

VDD = 1.2
CYCLES = stimulus.sequence("edge_race")
EDGES = stimulus.edges(CYCLES)


def run():
    """Every cycle opens its own wordline from 0.5 ns after its edge to 0.5 ns after its falling edge."""
    time = np.arange(0.0, stimulus.stop_ns(CYCLES) + 0.1, 0.25)
    vectors = {"time": time * 1e-9}
    for kind in ("rwl", "wwl"):
        for row in range(stimulus.WORDS):
            vectors[f"v(xdut.xcore.{kind}{row})"] = np.zeros(time.size)
    for edge, cycle in zip(EDGES, CYCLES):
        if cycle.en and not cycle.reset:
            kind = "wwl" if cycle.we else "rwl"
            opened = (time >= edge + 0.5) & (time <= edge + cycle.high_ns + 0.5)
            vectors[f"v(xdut.xcore.{kind}{cycle.address})"][opened] = VDD
    return vectors


def pulse(vectors, name, cycle, height, after_ns=5.2):
    time = vectors["time"] * 1e9
    vectors[name] = np.where(np.abs(time - EDGES[cycle] - after_ns) < 0.3, height, vectors[name])


def test_own_wordlines_do_not_count():
    volts, _ = wordlines.stray(run(), CYCLES)

    assert volts == 0.0


def test_stray_pulse_of_known_height():
    # Cycle 5 writes word 15 and cycle 6 is the idle at A = 0 after it.
    vectors = run()
    pulse(vectors, "v(xdut.xcore.wwl0)", 5, 0.37)

    volts, where = wordlines.stray(vectors, CYCLES)

    assert volts == pytest.approx(0.37)
    assert where == f"wwl0 in cycle 5 at {EDGES[5]:.1f} ns"


def test_other_line_of_the_addressed_row_counts():
    # Cycle 7 reads word 0, so its write wordline must stay low.
    vectors = run()
    pulse(vectors, "v(xdut.xcore.wwl0)", 7, 0.21, after_ns=2.0)

    assert wordlines.stray(vectors, CYCLES) == (pytest.approx(0.21), f"wwl0 in cycle 7 at {EDGES[7]:.1f} ns")


def test_own_wordline_outside_its_cycle_counts():
    vectors = run()
    pulse(vectors, "v(xdut.xcore.rwl0)", 8, 0.15, after_ns=1.0)

    assert wordlines.stray(vectors, CYCLES) == (pytest.approx(0.15), f"rwl0 in cycle 8 at {EDGES[8]:.1f} ns")


@pytest.mark.parametrize("heights", [(0.12, 0.3), (0.3, 0.12)])
def test_highest_of_two_strays_in_either_order(heights):
    vectors = run()
    pulse(vectors, "v(xdut.xcore.rwl3)", 11, heights[0])
    pulse(vectors, "v(xdut.xcore.wwl12)", 17, heights[1])

    volts, where = wordlines.stray(vectors, CYCLES)

    assert volts == pytest.approx(0.3)
    assert where.startswith("rwl3 in cycle 11" if heights[0] > heights[1] else "wwl12 in cycle 17")


def test_read_during_reset_has_no_own_wordline():
    vectors = run()
    pulse(vectors, "v(xdut.xcore.rwl0)", 0, 0.5, after_ns=1.0)
    cycles = [dataclasses.replace(CYCLES[0], en=True)] + CYCLES[1:]

    assert wordlines.stray(vectors, cycles)[0] == pytest.approx(0.5)


# NO FIGURE

def test_missing_wordline_fails():
    vectors = run()
    del vectors["v(xdut.xcore.wwl7)"]

    with pytest.raises(ValueError, match=r"no v\(xdut.xcore.wwl7\)"):
        wordlines.stray(vectors, CYCLES)


def test_run_shorter_than_the_sequence_fails():
    vectors = run()
    kept = vectors["time"] < 200e-9
    vectors = {name: values[kept] for name, values in vectors.items()}

    with pytest.raises(ValueError, match=f"before the sequence at {stimulus.stop_ns(CYCLES):.1f} ns"):
        wordlines.stray(vectors, CYCLES)


def test_cycle_without_a_time_point_fails():
    vectors = run()
    kept = np.isin(np.round(vectors["time"] * 1e9, 6), [0.0, 10.0, stimulus.stop_ns(CYCLES)])
    vectors = {name: values[kept] for name, values in vectors.items()}

    with pytest.raises(ValueError, match="no time point in cycle 1$"):
        wordlines.stray(vectors, CYCLES)


# COMMAND LINE

def test_command_prints_millivolts(tmp_path, write_raw, monkeypatch, capsys):
    vectors = run()
    pulse(vectors, "v(xdut.xcore.wwl0)", 5, 0.0421)
    path = write_raw(tmp_path / "edge_race.raw", vectors)
    monkeypatch.setattr(sys, "argv", ["wordlines", "edge_race", str(path)])

    wordlines.main()

    output = capsys.readouterr()
    assert output.out == "stray_wordline_mv = 42.1\n"
    assert "wwl0 in cycle 5" in output.err


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["wordlines", "edge_race", str(tmp_path / "absent.raw")])

    with pytest.raises(SystemExit, match="wordlines: .*absent.raw: cannot read"):
        wordlines.main()
