import numpy as np
import pytest

from dav8t import close, stimulus

VDD = 1.2
CYCLES = stimulus.sequence("macro_rw")
EDGES = stimulus.edges(CYCLES)
STEP_NS = 0.005
RAMP_NS = 0.1
ENABLE_FALL_NS = 5.3   # the enable falls through VDD/2 this long after the edge


def pulse(time, start, stop):
    """0 to VDD from start to stop, with linear ramps of RAMP_NS that cross VDD/2 at start and stop."""
    rise = np.clip((time - start) / RAMP_NS + 0.5, 0.0, 1.0)
    fall = np.clip((stop - time) / RAMP_NS + 0.5, 0.0, 1.0)
    return VDD * np.minimum(rise, fall)


def run(closes=None, leads=None):
    """Every access closes its wordline closes[index] ns after its enable, default 0.3 ns; every read's gate
    falls leads[index] ns after its wordline has fallen through 10%, default 0.1 ns."""
    closes, leads = closes or {}, leads or {}
    time = np.arange(0.0, stimulus.stop_ns(CYCLES) + 1.0, STEP_NS)
    vectors = {"time": time * 1e-9, "v(xdut.ren)": np.zeros(time.size), "v(xdut.wen)": np.zeros(time.size),
               "v(xdut.xcore.xpre.pre)": np.zeros(time.size)}
    for kind in ("rwl", "wwl"):
        for row in range(stimulus.WORDS):
            vectors[f"v(xdut.xcore.{kind}{row})"] = np.zeros(time.size)
    for index, (edge, cycle) in enumerate(zip(EDGES, CYCLES)):
        if not cycle.en or cycle.reset:
            continue
        kind, enable = ("wwl", "wen") if cycle.we else ("rwl", "ren")
        shut = edge + ENABLE_FALL_NS + closes.get(index, 0.3)
        vectors[f"v(xdut.{enable})"] += pulse(time, edge + 0.3, edge + ENABLE_FALL_NS)
        vectors[f"v(xdut.xcore.{kind}{cycle.address})"] += pulse(time, edge + 0.6, shut)
        if not cycle.we:
            # The wordline reaches 10% 0.04 ns before its 50% point on the way down
            # and the gate 90% 0.04 ns after its 50% point.
            on = shut + 0.04 + leads.get(index, 0.1) + 0.04
            vectors["v(xdut.xcore.xpre.pre)"] += pulse(time, edge + 0.2, on)
    return vectors


def reads():
    return [index for index, cycle in enumerate(CYCLES) if cycle.en and not cycle.we and not cycle.reset]


def writes():
    return [index for index, cycle in enumerate(CYCLES) if cycle.en and cycle.we and not cycle.reset]


def test_close_of_known_length():
    found = close.wordline_close(run(), CYCLES, VDD)

    assert found["rwl"][0] == pytest.approx(0.3, abs=STEP_NS)
    assert found["wwl"][0] == pytest.approx(0.3, abs=STEP_NS)


@pytest.mark.parametrize("first, second", [(0.45, 0.8), (0.8, 0.45)])
def test_slowest_close_of_each_kind(first, second):
    read_a, read_b = reads()[3], reads()[9]
    write_a = writes()[5]

    found = close.wordline_close(run({read_a: first, read_b: second, write_a: 0.6}), CYCLES, VDD)

    assert found["rwl"][0] == pytest.approx(0.8, abs=STEP_NS)
    assert found["rwl"][1].endswith(f"cycle {read_a if first > second else read_b} at "
                                    f"{EDGES[read_a if first > second else read_b]:.2f} ns")
    assert found["wwl"][0] == pytest.approx(0.6, abs=STEP_NS)


def test_orders_of_known_lead():
    (opening, _), (closing, _) = close.precharge_order(run(), CYCLES, VDD)

    # The gate passes 90% 0.24 ns after the edge, the wordline 10% 0.56 ns after it.
    assert opening == pytest.approx(0.32, abs=2 * STEP_NS)
    assert closing == pytest.approx(0.1, abs=2 * STEP_NS)


@pytest.mark.parametrize("first, second", [(-0.2, 0.05), (0.05, -0.2)])
def test_smallest_close_lead_in_either_order(first, second):
    read_a, read_b = reads()[2], reads()[12]

    (_, _), (closing, where) = close.precharge_order(run(leads={read_a: first, read_b: second}), CYCLES, VDD)

    worst = read_a if first < second else read_b
    assert closing == pytest.approx(-0.2, abs=2 * STEP_NS)
    assert f"cycle {worst} " in where


# NO FIGURE

def test_missing_gate_fails():
    vectors = run()
    del vectors["v(xdut.xcore.xpre.pre)"]

    with pytest.raises(ValueError, match=r"no v\(xdut.xcore.xpre.pre\)"):
        close.precharge_order(vectors, CYCLES, VDD)


def test_wordline_that_never_opens_fails():
    vectors = run()
    index = reads()[4]
    vectors[f"v(xdut.xcore.rwl{CYCLES[index].address})"][:] = 0.0

    with pytest.raises(ValueError, match=f"does not open in cycle {reads()[0]}|does not open in cycle {index}"):
        close.wordline_close(vectors, CYCLES, VDD)


def test_gate_that_stays_off_fails():
    vectors = run()
    vectors["v(xdut.xcore.xpre.pre)"][:] = VDD

    with pytest.raises(ValueError, match="does not rise|does not fall"):
        close.precharge_order(vectors, CYCLES, VDD)
