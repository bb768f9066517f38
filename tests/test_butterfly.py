import numpy as np
import pytest

from dav8t.butterfly import NotBistableError, static_noise_margin

VDD = 1.2


def step(trip, count=601):
    forced = np.union1d(np.linspace(0, VDD, count), [trip - 1e-9, trip])
    return forced, np.where(forced < trip, VDD, 0.0)


def piecewise(corners, count=601):
    """Inverter through (input, output) corners given as fractions of VDD."""
    inputs, outputs = (VDD * np.array(values) for values in zip(*corners))
    forced = np.union1d(np.linspace(0, VDD, count), inputs)
    return forced, np.interp(forced, inputs, outputs)


def lobes(first, second):
    q_forced, qb_response = first
    qb_forced, q_response = second
    return static_noise_margin(q_forced, qb_response, qb_forced, q_response, VDD)


# KNOWN SQUARES

def test_ideal_inverters_give_half_vdd_per_lobe():
    result = lobes(step(VDD / 2), step(VDD / 2))

    assert result["q_high"] == pytest.approx(VDD / 2, abs=1e-6)
    assert result["q_low"] == pytest.approx(VDD / 2, abs=1e-6)
    assert result["snm"] == pytest.approx(VDD / 2, abs=1e-6)


def test_unequal_trip_points_in_both_orders():
    # q low lobe is min(t1, VDD - t2) and q high lobe is min(VDD - t1, t2).
    low_trip, high_trip = 0.3 * VDD, 0.5 * VDD

    result = lobes(step(low_trip), step(high_trip))
    assert result["q_low"] == pytest.approx(0.3 * VDD, abs=1e-6)
    assert result["q_high"] == pytest.approx(0.5 * VDD, abs=1e-6)
    assert result["snm"] == pytest.approx(0.3 * VDD, abs=1e-6)

    result = lobes(step(high_trip), step(low_trip))
    assert result["q_low"] == pytest.approx(0.5 * VDD, abs=1e-6)
    assert result["q_high"] == pytest.approx(0.3 * VDD, abs=1e-6)
    assert result["snm"] == pytest.approx(0.3 * VDD, abs=1e-6)


def test_finite_gain_inverter():
    # Output falls linearly from VDD at 0.2 VDD to 0 at 0.6 VDD (gain 2.5).
    # The best square has one corner on the kink at (0, 0.6 VDD) and the
    # other on the slope, so its side is 0.9 VDD / 3.5 = 9/35 VDD.
    inverter = [(0, 1), (0.2, 1), (0.6, 0), (1, 0)]

    result = lobes(piecewise(inverter), piecewise(inverter))

    assert result["q_low"] == pytest.approx(9 / 35 * VDD, abs=1e-9)
    assert result["q_high"] == pytest.approx(9 / 35 * VDD, abs=1e-9)


def test_curves_need_not_share_a_grid_or_direction():
    inverter = [(0, 1), (0.2, 1), (0.6, 0), (1, 0)]
    forced, response = piecewise(inverter, count=173)

    result = lobes(piecewise(inverter, count=601), (forced[::-1], response[::-1]))

    assert result["snm"] == pytest.approx(9 / 35 * VDD, abs=1e-9)


def test_sample_lobes_match_and_read_equals_hold(samples, sample_cell):
    from dav8t.rawfile import read_raw

    figures = {}
    for stem in ("read", "hold"):
        forward = read_raw(samples / f"{stem}_fwd.raw")
        reverse = read_raw(samples / f"{stem}_rev.raw")
        figures[stem] = static_noise_margin(
            forward["v(xcell.q)"], forward["v(xcell.qb)"], reverse["v(xcell.qb)"], reverse["v(xcell.q)"], VDD)

    assert figures["read"]["q_high"] == pytest.approx(figures["read"]["q_low"], abs=1e-4)
    assert figures["read"]["snm"] == pytest.approx(figures["hold"]["snm"], abs=1e-5)
    assert figures["read"]["snm"] == pytest.approx(sample_cell.snm, abs=1e-3)


# LOST STATES

TOUCHING = [(0, 0.55), (0.5, 0.5), (0.6, 0), (1, 0)]
WEAK = [(0, 0.55), (0.5, 0.42), (0.6, 0), (1, 0)]
SYMMETRIC = [(0, 1), (0.4, 1), (0.6, 0), (1, 0)]


def test_tangent_curves_give_zero_for_that_lobe_in_both_orders():
    # TOUCHING meets the slope of SYMMETRIC at (0.5, 0.5) VDD without crossing.
    # The other lobe spans (0.6, 0) to (1, 0.4) VDD.
    result = lobes(piecewise(TOUCHING), piecewise(SYMMETRIC))
    assert result["q_low"] == 0.0
    assert result["q_high"] == pytest.approx(0.4 * VDD, abs=1e-9)
    assert result["snm"] == 0.0

    result = lobes(piecewise(SYMMETRIC), piecewise(TOUCHING))
    assert result["q_high"] == 0.0
    assert result["q_low"] == pytest.approx(0.4 * VDD, abs=1e-9)
    assert result["snm"] == 0.0


def test_curves_that_never_cross_are_not_bistable():
    with pytest.raises(NotBistableError, match="cannot hold q low"):
        lobes(piecewise(WEAK), piecewise(SYMMETRIC))

    with pytest.raises(NotBistableError, match="cannot hold q high"):
        lobes(piecewise(SYMMETRIC), piecewise(WEAK))


# NOT A BUTTERFLY

def test_curve_rising_steeply_is_not_a_vtc():
    forced, response = step(VDD / 2)
    response = response.copy()
    response[100:110] = np.linspace(VDD, 0.9 * VDD, 10)
    response[110] = VDD

    with pytest.raises(ValueError, match="not a VTC"):
        lobes((forced, response), step(VDD / 2))


def test_sweep_short_of_vdd_fails():
    forced, response = step(VDD / 2)
    keep = forced <= 0.95 * VDD

    with pytest.raises(ValueError, match="not 0 to 1.2 V"):
        lobes(step(VDD / 2), (forced[keep], response[keep]))


def test_buffer_is_not_an_inverter():
    forced, response = piecewise(SYMMETRIC)

    with pytest.raises(ValueError, match="not an inverter"):
        lobes((forced, VDD - response), piecewise(SYMMETRIC))


def test_sweep_that_turns_back_fails():
    forced, response = piecewise(SYMMETRIC)
    forced = forced.copy()
    forced[300] = forced[298]

    with pytest.raises(ValueError, match="not a monotonic sweep"):
        lobes((forced, response), piecewise(SYMMETRIC))
