import sys

import pytest

from dav8t import function, stimulus


def test_function_run_reads_512_bits_256_of_them_at_the_limits():
    cycles = stimulus.sequence("macro_rw")
    reads = stimulus.expected_reads(cycles)
    timed = [cycle for cycle in cycles if cycle.edge_timed and cycle.en and not cycle.we]

    assert 16 * len(reads) == 512
    assert 16 * len(timed) == 256


def test_every_measured_write_of_the_second_pass_flips_its_word():
    cycles = stimulus.sequence("macro_rw")
    memory = {}
    for cycle in cycles:
        if cycle.en and cycle.we and not cycle.reset:
            if cycle.edge_timed:
                assert memory[cycle.address] ^ cycle.data == stimulus.FULL
            memory[cycle.address] = cycle.data


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["function", "macro_rw", str(tmp_path / "absent.raw"), "--vdd", "1.2"])

    with pytest.raises(SystemExit, match="function: .*absent.raw: cannot read"):
        function.main()


def test_command_fails_without_the_outputs(tmp_path, write_raw, monkeypatch):
    from tests.test_close import run

    vectors = run()
    path = write_raw(tmp_path / "macro_rw.raw", vectors)
    monkeypatch.setattr(sys, "argv", ["function", "macro_rw", str(path), "--vdd", "1.2"])

    with pytest.raises(SystemExit, match="function: the raw file has no v\\(q0\\)"):
        function.main()
