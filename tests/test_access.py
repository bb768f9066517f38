import re
import sys

import numpy as np
import pytest

from dav8t import access, stimulus

VDD = 1.2
TRIP = 0.9
CYCLES = stimulus.sequence("access")
EDGES = stimulus.edges(CYCLES)
START = stimulus.preloaded("access")
PRELOAD_NS = 34.5                                    # v(preload) rises, before the first measured read at 35 ns
BUFFER_NS = 0.1                                      # clock source to pin, 50% at edge + 0.125 ns
REN_NS = 0.4
RWL_NS = {0: 0.3, 5: 0.35, 10: 0.45, 15: 0.4}        # after ren, per saved row
RBL_FALL_NS = 1.0                                    # VDD to 0, so the trip is passed 0.25 ns after RWL
ACCESS_NS = 1.3


def pwl(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def run(delays=None, dips=None, trip_output=None, preload_ns=PRELOAD_NS):
    """Vectors of an access run in which read cycle i settles bit b at delays[(i, b)] after the clock.

    A delay of None leaves that Q where it was. A column reading 0 sags by dips[(i, b)] in the high phase.
    """
    delays, dips = delays or {}, dips or {}
    reads = {edge: word for edge, _, _, word in stimulus.expected_reads(CYCLES, START)}
    clock_points = [(time + BUFFER_NS, VDD * high) for time, high in stimulus.clock_points(CYCLES)]
    ren, rwl = [(0.0, 0.0)], {row: [(0.0, 0.0)] for row in RWL_NS}
    rbl, q = {bit: [(0.0, VDD)] for bit in range(16)}, {bit: [(0.0, 0.0)] for bit in range(16)}

    for index, (edge, cycle) in enumerate(zip(EDGES, CYCLES)):
        if edge not in reads:
            continue
        clock = edge + BUFFER_NS + 0.025
        fall = clock + cycle.high_ns
        ren += [(clock + REN_NS - 0.05, 0.0), (clock + REN_NS + 0.05, VDD), (fall, VDD), (fall + 0.1, 0.0)]
        wordline = clock + REN_NS + RWL_NS[cycle.address]
        rwl[cycle.address] += [(wordline - 0.05, 0.0), (wordline + 0.05, VDD), (fall + 0.3, VDD), (fall + 0.4, 0.0)]
        for bit in range(16):
            one = reads[edge] >> bit & 1
            if one:
                rbl[bit] += [(wordline, VDD), (wordline + RBL_FALL_NS, 0.0), (fall + 0.5, 0.0), (fall + 0.6, VDD)]
            else:
                low = VDD - dips.get((index, bit), 0.1)
                rbl[bit] += [(wordline, VDD), (clock + 3.0, low), (fall + 0.5, low), (fall + 0.6, VDD)]
            delay = delays.get((index, bit), ACCESS_NS)
            if delay is not None:
                q[bit] += [(clock + delay - 0.05, q[bit][-1][1]), (clock + delay + 0.05, VDD * one)]

    stop = stimulus.stop_ns(CYCLES)
    breaks = [time for points in [clock_points, ren, *rwl.values(), *rbl.values(), *q.values()] for time, _ in points]
    time = np.union1d(np.arange(0.0, stop + 0.01, 0.05), breaks)
    ramp = VDD * (1 - time / stop)
    vectors = {
        "time": time * 1e-9,
        "v(clk)": pwl(clock_points, time),
        "v(xdut.ren)": pwl(ren, time),
        "v(rbl_ramp)": ramp,
        "v(preload)": pwl([(0.0, 0.0), (preload_ns - 0.01, 0.0), (preload_ns + 0.01, 1.0), (stop, 1.0)], time),
        "v(xtrip.s)": np.clip(TRIP + 20 * (TRIP - ramp), 0, VDD) if trip_output is None else trip_output(ramp),
    }
    vectors |= {f"v(xdut.xcore.rwl{row})": pwl(points, time) for row, points in rwl.items()}
    vectors |= {f"v(xdut.xcore.rbl{bit})": pwl(points, time) for bit, points in rbl.items()}
    vectors |= {f"v(q{bit})": pwl(points, time) for bit, points in q.items()}
    return vectors


def measure(vectors):
    return access.measure(vectors, CYCLES, VDD, start=START)


# KNOWN DELAYS
# The measured reads are cycles 3 and 7 (all ones, rows 15 and 10) and 4 and 6 (all zeros, rows 0 and 5).

def test_rising_data_and_its_stages():
    figures = measure(run({(3, 3): 1.6}))

    assert figures == pytest.approx({
        "access_ns": 1.6, "sense_trip_v": TRIP, "rbl_read0_min_v": VDD - 0.1, "read0_margin_mv": 200.0,
        "clk_to_ren_ns": REN_NS, "ren_to_rwl_ns": RWL_NS[15], "rwl_to_trip_ns": 0.25, "trip_to_q_ns": 1.6 - 0.25 - 0.4 - 0.4,
    }, abs=1e-9)


def test_falling_data_has_no_bitline_stages():
    figures = measure(run({(6, 12): 1.7}))

    assert figures == pytest.approx({
        "access_ns": 1.7, "sense_trip_v": TRIP, "rbl_read0_min_v": VDD - 0.1, "read0_margin_mv": 200.0,
        "clk_to_ren_ns": REN_NS, "ren_to_rwl_ns": RWL_NS[5],
    }, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.5, 1.8), (1.8, 1.5)])
def test_slowest_column_in_either_order(first, second):
    figures = measure(run({(7, 2): first, (7, 9): second}))

    assert figures["access_ns"] == pytest.approx(1.8, abs=1e-9)
    assert figures["trip_to_q_ns"] == pytest.approx(1.8 - 0.25 - 0.45 - 0.4, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.5, 1.8), (1.8, 1.5)])
def test_stages_follow_the_slowest_read(first, second):
    figures = measure(run({(3, 4): first, (7, 4): second}))

    assert figures["access_ns"] == pytest.approx(1.8, abs=1e-9)
    assert figures["ren_to_rwl_ns"] == pytest.approx(RWL_NS[10] if second > first else RWL_NS[15], abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.15, 0.25), (0.25, 0.15)])
def test_lowest_read0_bitline_in_either_order(first, second):
    figures = measure(run(dips={(4, 1): first, (6, 6): second}))

    assert figures["rbl_read0_min_v"] == pytest.approx(VDD - 0.25, abs=1e-9)
    assert figures["read0_margin_mv"] == pytest.approx(50.0, abs=1e-6)


def test_bitline_below_the_trip_gives_a_negative_margin():
    figures = measure(run(dips={(4, 14): 0.4}))

    assert figures["read0_margin_mv"] == pytest.approx(-100.0, abs=1e-6)


def test_sag_of_an_unmeasured_read_does_not_count():
    figures = measure(run(dips={(2, 0): 0.5}))

    assert figures["rbl_read0_min_v"] == pytest.approx(VDD - 0.1, abs=1e-9)


# NO FIGURE

@pytest.mark.parametrize("name", ["v(q3)", "v(clk)", "v(xdut.xcore.rbl15)", "v(xdut.ren)", "v(preload)"])
def test_missing_vector_fails(name):
    vectors = run()
    del vectors[name]

    with pytest.raises(ValueError, match="no " + re.escape(name)):
        measure(vectors)


@pytest.mark.parametrize("preload_ns", [35.5, 200.0])
def test_preload_not_checked_by_the_first_measured_read_fails(preload_ns):
    with pytest.raises(ValueError, match="preloaded words were not all at their rails by the first measured read at 35.00 ns"):
        measure(run(preload_ns=preload_ns))


def test_missing_trip_ramp_fails():
    vectors = run()
    del vectors["v(xtrip.s)"]

    with pytest.raises(ValueError, match="needs v\\(rbl_ramp\\) and v\\(xtrip.s\\)"):
        measure(vectors)


@pytest.mark.parametrize("output, count", [
    (lambda ramp: ramp - 0.1, 0),
    (lambda ramp: np.where(np.abs(ramp - 0.6) < 0.2, ramp + 0.1, ramp - 0.1), 2),
])
def test_trip_ramp_must_cross_once(output, count):
    with pytest.raises(ValueError, match=f"crosses the sense output {count} times"):
        measure(run(trip_output=output))


@pytest.mark.parametrize("index, bit, level", [(4, 5, 0), (7, 0, 1)])
def test_q_that_never_settles_fails(index, bit, level):
    with pytest.raises(ValueError, match=f"q{bit} never settles at {level} for the read of word {CYCLES[index].address} "
                                         f"at {EDGES[index]:.2f} ns"):
        measure(run({(index, bit): None}))


def test_q_that_settles_after_the_strobe_fails():
    with pytest.raises(ValueError, match="q7 never settles"):
        measure(run({(3, 7): 9.5}))


@pytest.mark.parametrize("end_ns, read_ns", [(60.0, 65.0), (80.0, 75.0)])
def test_run_shorter_than_the_sequence_fails(end_ns, read_ns):
    vectors = run()
    kept = vectors["time"] <= end_ns * 1e-9
    vectors = {name: values[kept] for name, values in vectors.items()}

    with pytest.raises(ValueError, match=f"the run ends at {end_ns:.1f} ns, before the read at {read_ns:.2f} ns is strobed"):
        measure(vectors)


def test_clock_that_never_rises_fails():
    vectors = run()
    vectors["v(clk)"] = np.zeros(vectors["time"].size)

    with pytest.raises(ValueError, match="no rising clock at 35.00 ns"):
        measure(vectors)


# COMMAND LINE

def test_command_prints_the_figures(tmp_path, write_raw, monkeypatch, capsys):
    path = write_raw(tmp_path / "access.raw", run({(4, 11): 1.45}))
    monkeypatch.setattr(sys, "argv", ["access", str(path), "--vdd", str(VDD)])

    access.main()

    assert capsys.readouterr().out.splitlines() == [
        "access_ns = 1.45", "sense_trip_v = 0.9", "rbl_read0_min_v = 1.1", "read0_margin_mv = 200",
        "clk_to_ren_ns = 0.4", "ren_to_rwl_ns = 0.3",
    ]


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["access", str(tmp_path / "absent.raw"), "--vdd", "1.2"])

    with pytest.raises(SystemExit, match="access: .*absent.raw: cannot read"):
        access.main()
