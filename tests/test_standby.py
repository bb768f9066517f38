import numpy as np
import pytest

from dav8t.standby import main

VDD = 1.2
BITS = 256
TIME = np.union1d(np.linspace(0, 4.2e-7, 43), [1.234e-7, 1.25e-7, 1.3e-7, 3.31e-7, 3.312e-7])
ONES = "ones:1.05e-7:1.95e-7"
ZEROS = "zeros:3.05e-7:3.95e-7"


def current_per_bit(time):
    """Drawn current per bit in nA, a falling line plus a triangle in the first window."""
    line = 1.3 - 2e6 * time
    triangle = 0.9 * np.clip(1 - np.abs(time - 1.3e-7) / 1e-8, 0, None)
    return line + triangle


def transient(**nodes):
    vectors = {
        "time": TIME,
        "i(vdd_macro)": -current_per_bit(TIME) * BITS * 1e-9,
        "v(xarray.xrow0.xcell0.q)": np.full(TIME.size, VDD),
        "v(xarray.xrow0.xcell0.qb)": np.zeros(TIME.size),
        "v(q0)": np.full(TIME.size, VDD),
    }
    vectors.update(nodes)
    return vectors


def run(tmp_path, write_raw, vectors, *windows, supply="i(vdd_macro)", capsys):
    path = write_raw(tmp_path / "standby.raw", vectors)
    arguments = [str(path), "--vdd", str(VDD), "--supply", supply, "--bits", str(BITS)]
    for window in windows:
        arguments += ["--window", window]
    status = main(arguments)
    output = capsys.readouterr()
    return status, output.out, output.err


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# KNOWN CURRENT

def test_mean_current_per_bit(tmp_path, write_raw, capsys):
    # Line means are 1.0 and 0.6 nA at the window centres, and the triangle
    # adds 0.9 * 1e-8 / 9e-8 = 0.1 nA to the first window.
    status, out, err = run(tmp_path, write_raw, transient(), ONES, ZEROS, capsys=capsys)

    assert status == 0, err
    assert list(figures(out)) == ["leakage_ones_na", "leakage_zeros_na", "leakage_per_bit_na"]
    assert figures(out)["leakage_ones_na"] == pytest.approx(1.1, abs=1e-6)
    assert figures(out)["leakage_zeros_na"] == pytest.approx(0.6, abs=1e-6)
    assert figures(out)["leakage_per_bit_na"] == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("windows", [
    ("zeros:1.05e-7:1.95e-7", "ones:3.05e-7:3.95e-7"),
    ("ones:3.05e-7:3.95e-7", "zeros:1.05e-7:1.95e-7"),
])
def test_worst_window_in_either_order(windows, tmp_path, write_raw, capsys):
    status, out, err = run(tmp_path, write_raw, transient(), *windows, capsys=capsys)

    assert status == 0, err
    assert list(figures(out))[:2] == [f"leakage_{window.split(':')[0]}_na" for window in windows]
    assert figures(out)["leakage_zeros_na"] == pytest.approx(1.1, abs=1e-6)
    assert figures(out)["leakage_per_bit_na"] == pytest.approx(1.1, abs=1e-6)


# RAIL GUARD

@pytest.mark.parametrize("fraction, passes", [(0.04, True), (0.06, False), (0.94, False), (0.96, True)])
def test_guard_band(fraction, passes, tmp_path, write_raw, capsys):
    # The node leaves the rail only after the first window has ended.
    level = np.where(TIME < 3e-7, 0.0, fraction * VDD)
    status, out, err = run(tmp_path, write_raw, transient(**{"v(q5)": level}), ONES, ZEROS, capsys=capsys)

    if passes:
        assert status == 0, err
        assert figures(out)["leakage_per_bit_na"] == pytest.approx(1.1, abs=1e-6)
    else:
        assert status == 1
        assert out == ""
        assert "v(q5)" in err and f"{fraction * VDD:.4f} V" in err and "window zeros" in err


def test_guard_names_the_worst_node(tmp_path, write_raw, capsys):
    nodes = {"v(q1)": np.full(TIME.size, 0.1 * VDD), "v(q2)": np.full(TIME.size, 0.45 * VDD)}
    status, out, err = run(tmp_path, write_raw, transient(**nodes), ONES, ZEROS, capsys=capsys)

    assert status == 1
    assert out == ""
    assert "v(q2)" in err and "v(q1)" not in err


def test_guard_looks_at_the_end_of_each_window(tmp_path, write_raw, capsys):
    glitch = np.where((TIME > 1.2e-7) & (TIME < 1.8e-7), 0.5 * VDD, VDD)
    status, out, err = run(tmp_path, write_raw, transient(**{"v(q3)": glitch}), ONES, ZEROS, capsys=capsys)

    assert status == 0, err


# NO FIGURE

@pytest.mark.parametrize("window, message", [
    ("late:3.9e-7:4.5e-7", "outside the run"),
    ("early:-1e-9:1e-7", "outside the run"),
    ("short:1.011e-7:1.019e-7", "holds 0 time point(s)"),
    ("late", "not NAME:T0:T1"),
    ("Ones:1e-7:2e-7", "not NAME:T0:T1"),
    ("back:2e-7:1e-7", "T0 must be before T1"),
    ("word:1e-7:soon", "must be numbers"),
])
def test_bad_window_fails(window, message, tmp_path, write_raw, capsys):
    status, out, err = run(tmp_path, write_raw, transient(), ONES, window, capsys=capsys)

    assert status == 1
    assert out == ""
    assert message in err


def test_missing_supply_fails(tmp_path, write_raw, capsys):
    status, out, err = run(tmp_path, write_raw, transient(), ONES, supply="i(vdd_core)", capsys=capsys)

    assert status == 1
    assert "i(vdd_core) is not in the raw file" in err


def test_supply_given_as_a_voltage_fails(tmp_path, write_raw, capsys):
    status, out, err = run(tmp_path, write_raw, transient(), ONES, supply="v(q0)", capsys=capsys)

    assert status == 1
    assert "a branch current is needed" in err


def test_file_without_voltages_fails(tmp_path, write_raw, capsys):
    vectors = {"time": TIME, "i(vdd_macro)": -current_per_bit(TIME) * BITS * 1e-9}
    status, out, err = run(tmp_path, write_raw, vectors, ONES, capsys=capsys)

    assert status == 1
    assert out == ""
    assert "saves no voltage" in err


@pytest.mark.parametrize("scale", [1.0, 0.0])
def test_current_into_the_supply_or_none_fails(scale, tmp_path, write_raw, capsys):
    vectors = transient(**{"i(vdd_macro)": scale * current_per_bit(TIME) * BITS * 1e-9})
    status, out, err = run(tmp_path, write_raw, vectors, ONES, ZEROS, capsys=capsys)

    assert status == 1
    assert out == ""
    assert "check the source" in err


def test_missing_file_fails(tmp_path, capsys):
    status = main([str(tmp_path / "absent.raw"), "--vdd", "1.2", "--supply", "i(vdd_macro)",
                   "--bits", "256", "--window", ONES])

    assert status == 1
    assert "absent.raw" in capsys.readouterr().err
