import pytest

from dav8t.logic_counts import main

END = "tb/dav8t_tb.sv:330: $finish called at 45455000 (1ps)\n"


def write_log(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def bench_log(folder, name, failures, unknown):
    table = "read data      checked   1882  failed      0\n"
    return write_log(folder, name, f"{table}failures = {failures}\nunknown_outputs = {unknown}\n{END}")


def reset_log(folder, name, unknown):
    return write_log(folder, name, f"unknown_outputs = {unknown}\n{END}")


def run(capsys, *counts):
    arguments = []
    for name, logs in counts:
        arguments += ["--count", name, *logs]
    status = main(arguments)
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return status, figures, output.err


# KNOWN COUNTS

def test_sums_over_every_log(tmp_path, capsys):
    rtl = bench_log(tmp_path, "bench_rtl.log", 3, 0)
    gates = bench_log(tmp_path, "bench_gates.log", 4, 2)
    reset_rtl = reset_log(tmp_path, "reset_rtl.log", 1)
    reset_gates = reset_log(tmp_path, "reset_gates.log", 0)

    status, figures, err = run(capsys, ("failures", [rtl, gates]),
                               ("unknown_outputs", [reset_rtl, reset_gates, rtl, gates]))

    assert status == 0, err
    assert figures == {"failures": 7, "unknown_outputs": 3}


@pytest.mark.parametrize("order", [(5, 0), (0, 5)])
def test_either_order(tmp_path, capsys, order):
    logs = [bench_log(tmp_path, f"bench_{index}.log", count, 0) for index, count in enumerate(order)]

    status, figures, err = run(capsys, ("failures", logs))

    assert status == 0, err
    assert figures == {"failures": 5}


def test_lines_other_than_the_sums_carry_no_figure(tmp_path, capsys):
    rtl = bench_log(tmp_path, "bench_rtl.log", 1, 0)

    main(["--count", "failures", rtl])
    out = capsys.readouterr().out

    assert [line for line in out.splitlines() if "=" in line] == ["failures = 1"]


# BAD LOGS

@pytest.mark.parametrize("text", [
    f"unknown_outputs = 0\n{END}",                         # no failures line
    f"failures = x\nunknown_outputs = 0\n{END}",           # garbled value
    f"failures = 1.5\nunknown_outputs = 0\n{END}",         # not a count
    f"failures = -1\nunknown_outputs = 0\n{END}",          # negative
    f"failures = 0\nfailures = 0\nunknown_outputs = 0\n{END}",  # printed twice
    "failures = 0\nunknown_outputs = 0\n",                # bench stopped early
    "",                                                   # empty log
])
def test_bad_log_fails(tmp_path, capsys, text):
    good = bench_log(tmp_path, "bench_rtl.log", 0, 0)
    bad = write_log(tmp_path, "bench_gates.log", text)

    status, figures, err = run(capsys, ("failures", [good, bad]))

    assert status != 0
    assert figures == {}
    assert "bench_gates.log" in err


def test_missing_log_fails(tmp_path, capsys):
    good = bench_log(tmp_path, "bench_rtl.log", 0, 0)

    status, figures, err = run(capsys, ("failures", [good, str(tmp_path / "bench_gates.log")]))

    assert status != 0
    assert figures == {}


def test_figure_without_logs_fails(tmp_path, capsys):
    status, figures, err = run(capsys, ("failures", []))

    assert status != 0
    assert figures == {}
