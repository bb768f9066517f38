import re
import sys

import pytest

from dav8t import stimulus
from dav8t.stimulus import FULL, Cycle, idle, read, write


def pwl_sources(text):
    """{pin: [(time in ns, level)]} from the PWL lines of an include."""
    sources = {}
    for pin, body in re.findall(r"^V(\w+)_src \w+ 0 PWL\((.*)\)$", text, re.M):
        words = body.split()
        sources[pin] = [(float(time.rstrip("n")), level == "{vdd}") for time, level in zip(words[::2], words[1::2])]
    return sources


def level_at(points, time):
    """Level of a PWL at time, taking a ramp as still at its old level."""
    return [high for when, high in points if when <= time][-1]


def rounded(points):
    return [(round(time, 6), high) for time, high in points]


# EDGES AND WINDOWS

def test_edges_follow_each_cycle_length():
    cycles = [idle(), idle(high_ns=3.0, low_ns=200.0), idle(), idle()]

    assert stimulus.edges(cycles) == [5.0, 15.0, 218.0, 228.0]
    assert stimulus.stop_ns(cycles) == 238.0


def test_windows_run_edge_to_edge():
    cycles = [idle(), idle(measured=True), idle(measured=True), idle(), idle(measured=True, low_ns=95.0)]

    assert stimulus.windows(cycles) == [(15.0, 35.0), (45.0, 145.0)]
    assert stimulus.windows([idle(measured=True), idle()]) == [(5.0, 15.0)]


def test_windows_of_the_benches():
    assert stimulus.windows(stimulus.sequence("access")) == [(35.0, 55.0), (65.0, 85.0)]
    assert stimulus.windows(stimulus.sequence("power")) == [(25.0, 345.0)]
    assert stimulus.windows(stimulus.sequence("macro_rw")) == []


def test_reset_cycles_come_first_and_an_idle_last():
    cycles = stimulus.sequence("access")

    assert [cycle.reset for cycle in cycles[:3]] == [True, True, False]
    assert cycles[-1] == idle()
    assert len(cycles) == 2 + 6 + 1


# MEMORY MODEL

def test_expected_reads_follow_the_latest_write():
    cycles = [write(3, 0x1234), read(3), write(3, ~0x4110), idle(), read(3, high_ns=7.0), idle()]

    reads = [(edge, tuple(round(time, 6) for time in strobes), address, word)
             for edge, strobes, address, word in stimulus.expected_reads(cycles)]

    assert reads == [(15.0, (19.9, 24.5), 3, 0x1234), (45.0, (51.9, 56.5), 3, 0xBEEF)]


def test_read_checked_only_before_next_edge_when_asked():
    cycles = [write(3, 0x1234), read(3, high_ns=1.0, low_ns=2.0, strobe_in_high=False), idle()]

    reads = [(edge, tuple(round(time, 6) for time in strobes)) for edge, strobes, _, _ in stimulus.expected_reads(cycles)]

    assert reads == [(15.0, (17.5,))]


def test_clock_sweep_reads_take_the_phases_and_one_strobe(monkeypatch):
    monkeypatch.setenv("DAV8T_HIGH_NS", "1.25")
    monkeypatch.setenv("DAV8T_LOW_NS", "2.5")
    cycles = stimulus.sequence("clock_sweep")
    reads = stimulus.expected_reads(cycles)

    swept = [cycle for cycle in cycles if cycle.high_ns == 1.25 and cycle.low_ns == 2.5]
    assert len(swept) == 40
    assert reads and all(len(strobes) == 1 for _, strobes, _, _ in reads)
    assert all(round(strobes[0] - edge, 6) == 1.25 + 2.5 - 0.5 for edge, strobes, _, _ in reads[:-1])


def test_read_before_write_fails():
    with pytest.raises(ValueError, match="cycle 1 reads word 7 before any write"):
        stimulus.expected_reads([write(6, 1), read(7)])


def test_write_during_reset_is_not_a_write():
    cycles = [Cycle(True, True, 4, 0x1111, reset=True), read(4)]

    with pytest.raises(ValueError, match="reads word 4 before any write"):
        stimulus.expected_reads(cycles)


def test_macro_rw_words():
    reads = stimulus.expected_reads(stimulus.sequence("macro_rw"))

    assert len(reads) * stimulus.BITS == 512
    assert reads[0][2:] == (2, 0x5555)
    assert reads[1][2:] == (3, 0xAAAA)
    assert reads[13][2:] == (15, 0xAAAA)
    assert reads[14][2:] == (0, 0xAAAA)
    assert reads[15][2:] == (1, 0x5555)
    assert [word for _, _, _, word in reads[16:]] == [0xAAAA, 0x5555] * 8


def test_edge_race_words():
    reads = stimulus.expected_reads(stimulus.sequence("edge_race"))

    assert len(reads) * stimulus.BITS == 144
    assert [(address, word) for _, _, address, word in reads] == \
        [(0, 0xAAAA), (12, 0x5A5A), (3, 0xA5A5), (0, 0xAAAA), (12, 0xA5A5), (3, 0x5A5A),
         (0, 0xAAAA), (12, 0x6969), (3, 0x9696)]


def test_enables_move_at_their_own_setup_limit():
    cycles = stimulus.sequence("edge_race")
    sources = pwl_sources(stimulus.include(cycles, "edge_race"))
    edges = stimulus.edges(cycles)
    block = [index for index, cycle in enumerate(cycles) if cycle.enable_launch_ns is not None]

    assert len(block) == 7
    for index in block:
        for pin, setup in (("en", stimulus.ENABLE_SETUP_NS), ("we", stimulus.ENABLE_SETUP_NS), ("a2", stimulus.SETUP_NS)):
            moves = [time for time, _ in sources[pin] if edges[index] - setup - 0.01 < time < edges[index] - setup + 0.1]
            changed = stimulus.levels(cycles)[pin][index] != stimulus.levels(cycles)[pin][index - 1]
            assert bool(moves) == changed, (pin, index)


def test_access_reads_alternate_in_every_column():
    cycles = stimulus.sequence("access")
    reads = stimulus.expected_reads(cycles, stimulus.preloaded("access"))
    measured = {edge for edge, cycle in zip(stimulus.edges(cycles), cycles) if cycle.measured}

    for before, after in zip(reads, reads[1:]):
        if after[0] in measured:
            assert before[3] ^ after[3] == FULL
    assert len(measured) == 4


@pytest.mark.parametrize("name", stimulus.SEQUENCES)
def test_every_read_follows_a_write_or_a_preload_of_its_word(name):
    written = set(stimulus.preloaded(name) or {})
    for cycle in stimulus.sequence(name):
        if cycle.en and not cycle.reset:
            if cycle.we:
                written.add(cycle.address)
            else:
                assert cycle.address in written
    assert stimulus.expected_reads(stimulus.sequence(name), stimulus.preloaded(name))


def test_a_sequence_without_preload_reads_only_written_words():
    assert stimulus.preloaded("macro_rw") is None
    with pytest.raises(ValueError, match="reads word 0 before any write"):
        stimulus.expected_reads(stimulus.sequence("access"))


def test_access_preloads_ones_in_words_15_and_10_and_zeros_elsewhere():
    start = stimulus.preloaded("access")
    text = stimulus.include(stimulus.sequence("access"), "access")

    assert start == {word: FULL if word in (10, 15) else 0 for word in range(stimulus.WORDS)}
    assert ".ic v(xdut.xcore.xarray.xc0_xb15_q)={vdd} v(xdut.xcore.xarray.xc0_xb15_qb)=0" in text
    assert ".ic v(xdut.xcore.xarray.xc0_xb5_q)=0 v(xdut.xcore.xarray.xc0_xb5_qb)={vdd}" in text
    assert "bpreload preload 0 v = v(start)" in text
    assert "vstart start 0 PWL(0 0 34.5000n 0 34.5100n 1)" in text


# PWL SOURCES

def test_clock_points():
    points = rounded(stimulus.clock_points([idle(), idle(high_ns=2.0, low_ns=20.0)]))

    assert points == [(0.0, False), (5.0, False), (5.05, True), (10.0, True), (10.05, False),
                      (15.0, False), (15.05, True), (17.0, True), (17.05, False)]


def test_inputs_are_launched_after_the_previous_edge():
    cycles = [idle(), write(2, 0x8001), read(2, launch_ns=9.4), idle(launch_ns=0.15), idle()]
    pins = stimulus.levels(cycles)

    assert rounded(stimulus.input_points(cycles, pins["en"])) == [(0.0, False), (5.3, False), (5.35, True), (25.15, True), (25.2, False)]
    assert rounded(stimulus.input_points(cycles, pins["we"])) == [(0.0, False), (5.3, False), (5.35, True), (24.4, True), (24.45, False)]
    assert rounded(stimulus.input_points(cycles, pins["d15"])) == [(0.0, False), (5.3, False), (5.35, True), (24.4, True), (24.45, False)]
    assert rounded(stimulus.input_points(cycles, pins["a1"])) == [(0.0, False), (5.3, False), (5.35, True), (25.15, True), (25.2, False)]
    assert rounded(stimulus.input_points(cycles, pins["a0"])) == [(0.0, False)]


def test_reset_releases_after_the_last_reset_edge():
    cycles = stimulus.sequence("macro_rw")

    assert rounded(stimulus.input_points(cycles, stimulus.levels(cycles)["rst_n"])) == [(0.0, False), (15.3, False), (15.35, True)]


@pytest.mark.parametrize("name", stimulus.SEQUENCES)
def test_include_sources_rise_in_time_and_stop_at_tstop(name):
    cycles = stimulus.sequence(name)
    text = stimulus.include(cycles, name)
    sources = pwl_sources(text)

    assert set(sources) == {"clk", "rst_n", "en", "we"} | {f"a{bit}" for bit in range(4)} | {f"d{bit}" for bit in range(16)}
    assert text.count("sg13g2_buf_4") == len(sources)
    for points in sources.values():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        assert times[-1] < stimulus.stop_ns(cycles)
    assert f".param tstop={stimulus.stop_ns(cycles):.4f}n" in text


@pytest.mark.parametrize("name", stimulus.SEQUENCES)
def test_every_input_is_steady_from_the_edge_to_the_hold_limit(name):
    cycles = stimulus.sequence(name)
    sources = pwl_sources(stimulus.include(cycles, name))

    for pin, values in stimulus.levels(cycles).items():
        for edge, value in zip(stimulus.edges(cycles), values):
            assert level_at(sources[pin], edge) == value, (pin, edge)
            assert level_at(sources[pin], edge + stimulus.HOLD_NS) == value, (pin, edge)


# STANDBY

def test_standby_windows():
    assert stimulus.standby_windows() == [("zeros", 140.0, 240.0), ("ones", 515.0, 615.0)]


def test_standby_words_and_clock():
    cycles = stimulus.sequence("standby")
    clock = stimulus.clock_points(cycles)

    assert [(address, word) for _, _, address, word in stimulus.expected_reads(cycles)] == [(12, 0), (3, FULL)]
    for _, start, end in stimulus.standby_windows():
        assert not level_at(clock, start)
        assert not any(high for time, high in clock if start <= time < end)


def test_standby_inputs_are_still_inside_the_windows():
    sources = pwl_sources(stimulus.include(stimulus.sequence("standby"), "standby"))

    for name, start, end in stimulus.standby_windows():
        for pin, points in sources.items():
            if pin != "clk":
                assert not [time for time, _ in points if start <= time <= end], (name, pin)


def test_standby_include_saves_the_storage_nodes():
    text = stimulus.include(stimulus.sequence("standby"), "standby")

    assert text.count(".save v(xdut.xcore.xarray.") == 2 * 16 * 16
    assert ".save v(xdut.xcore.xarray.xc15_xb15_qb)" in text
    schematic = stimulus.include(stimulus.sequence("standby"), "standby", extracted=False)
    assert ".save v(xdut.xcore.xarray.xc15.xb15.qb)" in schematic


def test_windows_option(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["stimulus", "standby", "--windows"])
    stimulus.main()

    assert capsys.readouterr().out == "--window zeros:1.400000e-07:2.400000e-07 --window ones:5.150000e-07:6.150000e-07\n"


def test_include_is_written(monkeypatch, tmp_path):
    out = tmp_path / "stim" / "access.inc"
    monkeypatch.setattr(sys, "argv", ["stimulus", "access", str(out)])
    stimulus.main()

    assert out.read_text().startswith("* Generated by python3 -m dav8t.stimulus access")


def test_unknown_sequence_fails():
    with pytest.raises(SystemExit, match="no sequence 'acess'"):
        stimulus.sequence("acess")


@pytest.mark.parametrize("name", stimulus.SEQUENCES)
def test_every_cell_starts_from_an_initial_condition(name):
    text = stimulus.include(stimulus.sequence(name), name)

    assert text.count(".ic ") == stimulus.WORDS * stimulus.BITS
    assert ".ic v(xdut.xcore.xarray.xc15_xb13_q)=0 v(xdut.xcore.xarray.xc15_xb13_qb)={vdd}" in text


# RESET DURING A WRITE

def rst_n_falls(cycles):
    points = stimulus.input_points(cycles, stimulus.levels(cycles)["rst_n"], reset=True)
    return [time for (time, high), (_, after) in zip(points, points[1:]) if high and not after]


def test_reset_write_falls_before_and_after_the_edges_of_writes_of_word_5():
    cycles = stimulus.sequence("reset_write")
    times = stimulus.edges(cycles)
    writes = [time for time, cycle in zip(times, cycles) if cycle.en and cycle.we and cycle.address == 5]
    offsets = []
    for fall in rst_n_falls(cycles):
        nearest = min(writes, key=lambda edge: abs(edge - fall))
        offsets.append(round(fall - nearest, 3))

    assert offsets == [-0.3, -0.05, 0.1, 0.3, 1.0, 2.5]


def test_reset_launch_moves_rst_n_alone():
    cycles = [idle(), write(2, 0x8001), write(3, 0x0001, reset=True, reset_launch_ns=9.7), idle()]
    pins = stimulus.levels(cycles)

    assert rounded(stimulus.input_points(cycles, pins["rst_n"], reset=True)) == [(0.0, True), (24.7, True), (24.75, False), (25.3, False), (25.35, True)]
    assert rounded(stimulus.input_points(cycles, pins["a0"])) == [(0.0, False), (15.3, False), (15.35, True), (25.3, True), (25.35, False)]


def test_reset_write_reads_the_other_words_and_word_5_rewritten():
    reads = stimulus.expected_reads(stimulus.sequence("reset_write"))

    assert [(address, word) for _, _, address, word in reads] == [(0, 0x3C3C), (10, 0xC3C3), (15, 0x0F0F), (5, 0x5555)] * 6


def test_keeper_preload_sets_every_node_once_word_0_low():
    text = stimulus.keeper_preload()
    settings = re.findall(r"v\((xarray\.xc\d+\.xb\d+\.qb?)\)=(\S+)", text)

    assert len(settings) == 512
    assert len({node for node, _ in settings}) == 512
    assert dict(settings)["xarray.xc7.xb0.q"] == "0"
    assert dict(settings)["xarray.xc7.xb0.qb"] == "{vdd}"
    assert dict(settings)["xarray.xc7.xb9.q"] == "{vdd}"
    assert len(re.findall(r"^bword\d+ off\d+ 0 v = ", text, re.M)) == 16
    assert text.count("> {0.05*vdd}") == text.count("< {0.95*vdd}") == 256


def test_power_preloads_the_inverse_and_checks_it():
    text = stimulus.include(stimulus.sequence("power"), "power")

    assert ".ic v(xdut.xcore.xarray.xc0_xb0_q)=0 v(xdut.xcore.xarray.xc0_xb0_qb)={vdd}" in text
    assert ".ic v(xdut.xcore.xarray.xc1_xb0_q)={vdd} v(xdut.xcore.xarray.xc1_xb0_qb)=0" in text
    assert ".ic v(xdut.xcore.xarray.xc0_xb1_q)={vdd}" in text
    assert "(v(xdut.xcore.xarray.xc1_xb0_q) < {0.95*vdd})" in text
    assert "(v(xdut.xcore.xarray.xc0_xb0_q) > {0.05*vdd})" in text
    assert "vstart start 0 PWL(0 0 24.5000n 0 24.5100n 1)" in text
    for word in range(16):
        write = next(cycle for cycle in stimulus.sequence("power") if cycle.we and cycle.address == word)
        assert write.data ^ stimulus.PRELOADS["power"]()[word] == FULL
