import numpy as np
import pytest

from dav8t.write_margin import write_margin

VDD = 1.2
WBL = np.linspace(VDD, -0.2, 351)


def cell(flip, width=0.02):
    """q and qb of a cell that changes state as WBL passes flip."""
    q = VDD / 2 * (1 + np.tanh((WBL - flip) / width))
    return q, VDD - q


def test_flip_at_known_wbl():
    q, qb = cell(0.35)

    assert write_margin(WBL, q, qb, VDD) == pytest.approx(0.35, abs=1e-9)


def test_flip_below_ground_stays_negative():
    q, qb = cell(-0.1)

    assert write_margin(WBL, q, qb, VDD) == pytest.approx(-0.1, abs=1e-9)


def test_first_crossing_is_taken():
    q, qb = cell(0.5)
    recovered = (WBL < 0.45) & (WBL > 0.3)
    q, qb = np.where(recovered, qb, q), np.where(recovered, q, qb)

    assert write_margin(WBL, q, qb, VDD) == pytest.approx(0.5, abs=1e-9)


def test_sample_flip_lies_between_its_sweep_points(samples, sample_cell):
    from dav8t.rawfile import read_raw

    vectors = read_raw(samples / "write.raw")
    margin = write_margin(vectors["v(wbl)"], vectors["v(xcell.q)"], vectors["v(xcell.qb)"], VDD)

    wbl = vectors["v(wbl)"]
    assert wbl[wbl < sample_cell.flip].max() < margin < wbl[wbl > sample_cell.flip].min()


# UNUSABLE SWEEPS

def test_cell_flipped_before_the_sweep_fails():
    q, qb = cell(0.35)

    with pytest.raises(ValueError, match="does not start at q high"):
        write_margin(WBL, qb, q, VDD)


def test_cell_only_partly_high_at_the_start_fails():
    q, qb = cell(0.35)
    q[0], qb[0] = 0.8, 0.3

    with pytest.raises(ValueError, match="does not start at q high"):
        write_margin(WBL, q, qb, VDD)


def test_cell_that_never_flips_fails():
    q, qb = cell(-0.5)

    with pytest.raises(ValueError, match="never flips"):
        write_margin(WBL, q, qb, VDD)


def test_rising_sweep_fails():
    q, qb = cell(0.35)

    with pytest.raises(ValueError, match="does not fall at every step"):
        write_margin(WBL[::-1], q[::-1], qb[::-1], VDD)


def test_sweep_with_a_repeated_point_fails():
    q, qb = cell(0.35)
    wbl = WBL.copy()
    wbl[100] = wbl[99]

    with pytest.raises(ValueError, match="does not fall at every step"):
        write_margin(wbl, q, qb, VDD)


def test_sweep_not_starting_at_vdd_fails():
    q, qb = cell(0.35)

    with pytest.raises(ValueError, match="not at VDD"):
        write_margin(WBL[20:], q[20:], qb[20:], VDD)
    with pytest.raises(ValueError, match="not at VDD"):
        write_margin(WBL, q, qb, 1.08)


def test_vectors_of_different_length_fail():
    q, qb = cell(0.35)

    with pytest.raises(ValueError, match="one length"):
        write_margin(WBL, q, qb[:-1], VDD)
