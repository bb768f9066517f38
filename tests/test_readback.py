import sys

import numpy as np
import pytest

from dav8t import readback, stimulus

VDD = 1.2
ACCESS_NS = 1.5


def run_of(name, step_ns=0.5):
    """A Q for every bit that takes each read's word ACCESS_NS after its edge and holds it."""
    cycles = stimulus.sequence(name)
    reads = stimulus.expected_reads(cycles, stimulus.preloaded(name))
    changes = [edge + ACCESS_NS for edge, _, _, _ in reads]
    time = np.union1d(np.arange(0.0, stimulus.stop_ns(cycles) + step_ns / 2, step_ns), changes)
    vectors = {"time": time * 1e-9}
    for bit in range(stimulus.BITS):
        levels = [0.0] + [VDD * (word >> bit & 1) for _, _, _, word in reads]
        vectors[f"v(q{bit})"] = np.array(levels)[np.searchsorted(changes, time, side="right")]
    return vectors, reads


def test_right_run_gets_every_bit():
    vectors, reads = run_of("macro_rw")

    right, checked, wrong = readback.check(vectors, reads, VDD)

    assert (right, checked, wrong) == (512, 512, [])


@pytest.mark.parametrize("strobes", [(0,), (1,), (0, 1)])
def test_one_wrong_bit_costs_one_bit(strobes):
    vectors, reads = run_of("macro_rw")
    edge, times, address, word = reads[5]
    for strobe in strobes:
        near = np.abs(vectors["time"] * 1e9 - times[strobe]) <= 0.5
        vectors["v(q9)"][near] = VDD - vectors["v(q9)"][near]

    right, checked, wrong = readback.check(vectors, reads, VDD)

    assert (right, checked) == (511, 512)
    assert len(wrong) == 1
    assert wrong[0].startswith(f"word {address} bit 9 at {edge:.1f} ns")


@pytest.mark.parametrize("offset, passes", [(0.08, True), (0.12, False)])
def test_tolerance_around_each_rail(offset, passes):
    vectors, reads = run_of("edge_race")
    for bit in (2, 13):
        high = vectors[f"v(q{bit})"] > VDD / 2
        vectors[f"v(q{bit})"] = np.where(high, VDD - offset * VDD, offset * VDD)

    right, checked, _ = readback.check(vectors, reads, VDD)

    assert checked == 144
    assert right == (144 if passes else 144 - 2 * len(reads))


def test_bit_wrong_at_the_high_strobe_alone_is_wrong():
    vectors, reads = run_of("access")
    edge, times, _, word = reads[2]
    assert word == 0
    late = (vectors["time"] * 1e9 > times[0] - 1.0) & (vectors["time"] * 1e9 < times[0] + 1.0)
    vectors["v(q0)"][late] = VDD

    right, checked, wrong = readback.check(vectors, reads, VDD)

    assert (right, checked) == (95, 96)
    assert "1.200, 0.000 V, expected 0.00 V" in wrong[0]


# NO FIGURE

def test_missing_q_fails():
    vectors, reads = run_of("macro_rw")
    del vectors["v(q15)"]

    with pytest.raises(ValueError, match=r"no v\(q15\)"):
        readback.check(vectors, reads, VDD)


def test_missing_time_fails():
    vectors, reads = run_of("macro_rw")
    del vectors["time"]

    with pytest.raises(ValueError, match="no time vector"):
        readback.check(vectors, reads, VDD)


def test_run_shorter_than_the_sequence_fails():
    vectors, reads = run_of("macro_rw")
    kept = vectors["time"] < 600e-9
    vectors = {name: values[kept] for name, values in vectors.items()}

    with pytest.raises(ValueError, match="strobed outside the run"):
        readback.check(vectors, reads, VDD)


# COMMAND LINE

def run_main(monkeypatch, capsys, *arguments):
    monkeypatch.setattr(sys, "argv", ["readback", *arguments])
    readback.main()
    return capsys.readouterr().out


def test_command_prints_the_counts(tmp_path, write_raw, monkeypatch, capsys):
    vectors, reads = run_of("edge_race")
    vectors["v(q4)"][np.abs(vectors["time"] * 1e9 - reads[7][1][1]) <= 0.5] = VDD / 2
    path = write_raw(tmp_path / "edge_race.raw", vectors)

    out = run_main(monkeypatch, capsys, "edge_race", str(path), "--vdd", str(VDD))

    assert out == "bits_correct = 143\nbits_checked = 144\nq_errors = 1\n"


def test_command_fails_on_a_garbled_file(tmp_path, write_raw, monkeypatch, capsys):
    path = write_raw(tmp_path / "q.raw", run_of("macro_rw")[0])
    path.write_text(path.read_text().replace("No. Points:", "No. Points: 7 #"))

    with pytest.raises(SystemExit, match="readback: .*q.raw"):
        run_main(monkeypatch, capsys, "macro_rw", str(path), "--vdd", str(VDD))
    assert capsys.readouterr().out == ""



# HOLD OF Q

def hold_run(holds, step_ns=0.01):
    """CLK at the stimulus edges, and a Q per bit that leaves 1 holds[bit] ns after each read's edge and returns."""
    cycles = stimulus.sequence("macro_rw")
    edges = stimulus.edges(cycles)
    reads = [edge for edge, cycle in zip(edges, cycles) if cycle.en and not cycle.we and not cycle.reset]
    time = np.arange(0.0, stimulus.stop_ns(cycles), step_ns)
    clock = np.zeros_like(time)
    for edge in edges:
        pulse = np.interp(time, [edge, edge + 0.05, edge + 5.0, edge + 5.05], [0.0, VDD, VDD, 0.0], left=0.0, right=0.0)
        clock = np.maximum(clock, pulse)
    vectors = {"time": time * 1e-9, "v(clk)": clock}
    for bit in range(stimulus.BITS):
        q = np.full_like(time, VDD)
        for edge in reads:
            dip = np.interp(time, [edge + holds[bit], edge + holds[bit] + 0.1, edge + 2.0, edge + 2.1],
                            [VDD, 0.0, 0.0, VDD], left=VDD, right=VDD)
            q = np.minimum(q, dip)
        vectors[f"v(q{bit})"] = q
    return vectors, cycles


# The clock crosses 50% 25 ps after the edge and Q crosses 90% 10 ps after it
# starts to fall, so the hold reads 15 ps short of the offset.
@pytest.mark.parametrize("first, second", [(0.4, 0.7), (0.7, 0.4)])
def test_hold_is_the_earliest_bit(first, second):
    holds = [1.0] * stimulus.BITS
    holds[3], holds[12] = first, second

    hold = readback.output_hold(*hold_run(holds), VDD)

    assert hold == pytest.approx(0.4 - 0.015, abs=2e-3)


def test_hold_follows_a_slower_output():
    hold = readback.output_hold(*hold_run([0.8] * stimulus.BITS), VDD)

    assert hold == pytest.approx(0.8 - 0.015, abs=2e-3)


def test_hold_without_a_clock_fails():
    vectors, cycles = hold_run([0.5] * stimulus.BITS)
    del vectors["v(clk)"]

    with pytest.raises(ValueError, match=r"no v\(clk\)"):
        readback.output_hold(vectors, cycles, VDD)


def test_hold_with_q_never_high_fails():
    vectors, cycles = hold_run([0.5] * stimulus.BITS)
    for bit in range(stimulus.BITS):
        vectors[f"v(q{bit})"] = np.zeros_like(vectors["time"])

    with pytest.raises(ValueError, match="no Q held 1"):
        readback.output_hold(vectors, cycles, VDD)
