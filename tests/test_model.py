import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from dav8t import model, stimulus
from dav8t.rawfile import RawFileError

VDD = 1.2
TRIP = 0.66


def pwl(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def ramp(start, low, high, rising=True, width=0.1):
    """Points of one edge whose 50% crossing is at start."""
    first, last = (low, high) if rising else (high, low)
    return [(start - width / 2, first), (start + width / 2, last)]


def pulse_current(time, standby_a, pulses):
    """Standby current plus triangles 0.2 ns wide, each drawing the given pJ at VDD, as ngspice prints it (negative)."""
    drawn = np.full(time.size, standby_a)
    for centre, energy in pulses:
        height = 2 * energy * 1e-12 / VDD / 0.2e-9
        drawn += height * np.clip(1 - np.abs(time - centre) / 0.1, 0, None)
    return -drawn


# CONTROLLER DECK

CLOCK_PJ, WRITE_PJ, READ_PJ, CTRL_STANDBY_NA = 0.5, 2.0, 1.0, 10.0


def ctrl_vectors(ren_ns=0.26, ren_fall_ns=0.18, wen_ns=0.15, wen_fall_ns=0.11):
    time = np.union1d(np.arange(0, 39.0001, 0.01), [])
    rises = [3.0 + 6 * cycle for cycle in range(6)]
    clock = [(0.0, 0.0)]
    for rise in rises:
        clock += ramp(rise, 0, VDD) + ramp(rise + 3, 0, VDD, False)
    ren_rise, ren_fall = 33 + ren_ns, 36 + ren_fall_ns
    wen_rise, wen_fall = 21 + wen_ns, 24 + wen_fall_ns
    pulses = [(rise + 0.05, CLOCK_PJ) for rise in rises] + [(wen_rise + 0.2, WRITE_PJ), (ren_rise + 0.2, READ_PJ)]
    return {
        "time": time * 1e-9,
        "v(clk)": pwl(clock, time),
        "v(ren)": pwl([(0, 0)] + ramp(ren_rise, 0, VDD) + ramp(ren_fall, 0, VDD, False) + [(39, 0)], time),
        "v(wen)": pwl([(0, 0)] + ramp(wen_rise, 0, VDD) + ramp(wen_fall, 0, VDD, False) + [(39, 0)], time),
        "v(ren_far)": pwl([(0, 0)] + ramp(ren_rise + 0.3, 0, VDD) + ramp(ren_fall + 0.6, 0, VDD, False) + [(39, 0)], time),
        "v(wen_far)": pwl([(0, 0)] + ramp(wen_rise + 0.31, 0, VDD) + ramp(wen_fall + 0.62, 0, VDD, False) + [(39, 0)], time),
        "i(vctrl)": pulse_current(time, CTRL_STANDBY_NA * 1e-9, pulses),
    }


def test_controller_delays_each_edge():
    figures = model.measure_ctrl(ctrl_vectors(), VDD)
    assert figures["CLK_TO_REN_NS"] == pytest.approx(0.26, abs=1e-3)
    assert figures["REN_FALL_NS"] == pytest.approx(0.18, abs=1e-3)
    assert figures["CLK_TO_WEN_NS"] == pytest.approx(0.15, abs=1e-3)
    assert figures["WEN_FALL_NS"] == pytest.approx(0.11, abs=1e-3)
    assert figures["REN_FAR_NS"] == pytest.approx(0.30, abs=1e-3)
    assert figures["REN_FAR_FALL_NS"] == pytest.approx(0.60, abs=1e-3)
    assert figures["WEN_FAR_NS"] == pytest.approx(0.31, abs=1e-3)
    assert figures["WEN_FAR_FALL_NS"] == pytest.approx(0.62, abs=1e-3)


def test_controller_energy_and_standby():
    figures = model.measure_ctrl(ctrl_vectors(), VDD)
    assert figures["ctrl_standby_na"] == pytest.approx(CTRL_STANDBY_NA, rel=1e-3)
    assert figures["ctrl_clock_pj"] == pytest.approx(CLOCK_PJ, rel=1e-2)
    assert figures["ctrl_write_pj"] == pytest.approx(WRITE_PJ, rel=1e-2)
    assert figures["ctrl_read_pj"] == pytest.approx(READ_PJ, rel=1e-2)


def test_controller_deck_without_its_read_fails():
    vectors = ctrl_vectors()
    vectors["v(ren)"] = np.zeros_like(vectors["time"])
    with pytest.raises(model.ModelError, match="ren"):
        model.measure_ctrl(vectors, VDD)


def test_missing_supply_fails():
    vectors = ctrl_vectors()
    del vectors["i(vctrl)"]
    with pytest.raises(model.ModelError, match="i\\(vctrl\\)"):
        model.measure_ctrl(vectors, VDD)


# ARRAY DECK

ARRAY_STANDBY_NA, ARRAY_WRITE_PJ, ARRAY_READ_PJ = 20.0, 1.5, 2.5


def array_vectors(row_delays=(0.20, 0.25), slow_bit=9):
    time = np.arange(0, 7.8001, 0.005)
    ren_rises, ren_falls, wen_rise, wen_fall = (0.96, 5.36), (1.96, 6.36), 3.1, 4.1
    ren = [(0, 0)] + ramp(0.96, 0, VDD) + ramp(1.96, 0, VDD, False) + ramp(5.36, 0, VDD) + ramp(6.36, 0, VDD, False) + [(7.8, 0)]
    vectors = {
        "time": time * 1e-9,
        "v(ren)": pwl(ren, time),
        "v(wen)": pwl([(0, 0)] + ramp(wen_rise, 0, VDD) + ramp(wen_fall, 0, VDD, False) + [(7.8, 0)], time),
        "v(wwl5)": pwl([(0, 0)] + ramp(wen_rise + 0.21, 0, VDD) + ramp(wen_fall + 0.47, 0, VDD, False) + [(7.8, 0)], time),
        "i(vdd)": pulse_current(time, ARRAY_STANDBY_NA * 1e-9, [(3.3, ARRAY_WRITE_PJ), (5.6, ARRAY_READ_PJ)]),
    }
    for row, delay, rise, fall, close in zip(model.ARRAY_ROWS, row_delays, ren_rises, ren_falls, (0.48, 0.50)):
        vectors[f"v(rwl{row})"] = pwl([(0, 0)] + ramp(rise + delay, 0, VDD) + ramp(fall + close, 0, VDD, False) + [(7.8, 0)], time)
    for bit in range(stimulus.BITS):
        settle = 0.5 if bit == slow_bit else 0.45
        points = [(0, 0)] + ramp(1.4, 0, VDD) + ramp(5.36 + 0.2, 0, VDD, False) + ramp(5.36 + settle, 0, VDD) + [(7.8, VDD)]
        vectors[f"v(q{bit})"] = pwl(points, time)
    return vectors


@pytest.mark.parametrize("delays", [(0.20, 0.25), (0.25, 0.20)])
def test_slowest_read_wordline_in_either_order(delays):
    figures = model.measure_array(array_vectors(delays), VDD)
    assert figures["REN_TO_RWL_NS"] == pytest.approx(0.25, abs=1e-3)
    assert figures["RWL_CLOSE_NS"] == pytest.approx(0.50, abs=1e-3)
    assert figures["WEN_TO_WWL_NS"] == pytest.approx(0.21, abs=1e-3)
    assert figures["WWL_CLOSE_NS"] == pytest.approx(0.47, abs=1e-3)


@pytest.mark.parametrize("slow_bit", [0, 15])
def test_last_q_of_the_array_read(slow_bit):
    assert model.measure_array(array_vectors(slow_bit=slow_bit), VDD)["ren_to_q_check_ns"] == pytest.approx(0.5, abs=1e-3)


def test_array_energy_and_standby():
    figures = model.measure_array(array_vectors(), VDD)
    assert figures["array_standby_na"] == pytest.approx(ARRAY_STANDBY_NA, rel=1e-3)
    assert figures["array_write_pj"] == pytest.approx(ARRAY_WRITE_PJ, rel=1e-2)
    assert figures["array_read_pj"] == pytest.approx(ARRAY_READ_PJ, rel=1e-2)


def test_array_run_cut_short_fails():
    vectors = array_vectors()
    keep = vectors["time"] < 6.5e-9
    with pytest.raises(model.ModelError):
        model.measure_array({name: values[keep] for name, values in vectors.items()}, VDD)


# COLUMN DECK

CAPACITANCE_FF = 20.0
SLOPE_V_NS = 0.6 * VDD  # both capacitance ramps


def read_current(line):
    return 40e-6 + 60e-6 * line / VDD


def keeper(line):
    return -2e-6 * line / VDD


def column_vectors(capacitance_ff=CAPACITANCE_FF, open_ns=0.26, trip_to_q_ns=0.14):
    time = np.union1d(np.arange(0, 6.0001, 0.002), [0.2, 1.2, 2.2])
    levels = [VDD] + [fraction * VDD for fraction in np.arange(0.95, 0.39, -0.05)]
    forced = [(0, VDD), (0.2, VDD), (1.2, 0.4 * VDD), (2.2, VDD), (2.98, VDD)]
    for index, level in enumerate(levels[1:]):
        forced += [(3.0 + 0.2 * index, level), (3.18 + 0.2 * index, level)]
    line = pwl(forced, time)
    slope = np.gradient(line, time)
    opened = time >= 2.45
    delivered = capacitance_ff * 1e-15 * slope * 1e9 + np.where(opened, read_current(line), keeper(line))
    tripped = 4.78 + 0.12
    rbls = [(0, VDD), (0.78, VDD), (0.90, TRIP), (1.1, 0), (1.7, 0), (1.8, VDD), (4.78, VDD), (tripped, TRIP),
            (5.1, 0), (5.7, 0), (5.8, VDD), (6.0, VDD)]
    qs = [(0, 0)] + ramp(1.05, 0, VDD) + ramp(2.65 + open_ns, 0, VDD, False) + ramp(tripped + trip_to_q_ns, 0, VDD) + [(6, VDD)]
    rens, rws0 = [(0, 0)], [(0, 0)]
    for rise in (0.65, 2.65, 4.65):
        rens += ramp(rise, 0, VDD) + ramp(rise + 1, 0, VDD, False)
    for rise in (0.78, 4.78):
        rws0 += ramp(rise, 0, VDD) + ramp(rise + 1, 0, VDD, False)
    tran = {
        "time": time * 1e-9,
        "v(rblm)": line,
        "v(rwlm)": pwl([(0, 0)] + ramp(2.425, 0, VDD) + [(6, VDD)], time),
        "i(vforce)": -delivered,
        "v(rens)": pwl(rens + [(6, 0)], time),
        "v(rws0)": pwl(rws0 + [(6, 0)], time),
        "v(rbls)": pwl(rbls, time),
        "v(qs)": pwl(qs, time),
    }
    sweep_in = np.arange(0, 1.4001, 0.001)
    sweep = {"v(v-sweep)": sweep_in, "v(tin)": sweep_in, "v(xst.s)": np.clip(TRIP + 20 * (TRIP - sweep_in), 0, VDD)}
    return tran, sweep


def effective_current_ua():
    # I = a + b V, so the integral of dV/I is log((a + b VDD) / (a + b TRIP)) / b.
    a, b = 40e-6, 60e-6 / VDD
    return (VDD - TRIP) / (math.log((a + b * VDD) / (a + b * TRIP)) / b) * 1e6


def test_column_figures():
    figures = model.measure_column(*column_vectors(), VDD)
    assert figures["TRIP_V"] == pytest.approx(TRIP, abs=1e-3)
    assert figures["RBL_DEVICE_FF"] == pytest.approx(CAPACITANCE_FF, rel=0.01)
    assert figures["READ_CURRENT_UA"] == pytest.approx(effective_current_ua(), rel=0.01)
    assert figures["SENSE_OPEN_NS"] == pytest.approx(0.26, abs=1e-3)
    assert figures["TRIP_TO_Q_NS"] == pytest.approx(0.14, abs=1e-3)
    assert figures["rbl_fall_check_ns"] == pytest.approx(0.12, abs=1e-3)


def test_capacitance_scales():
    figures = model.measure_column(*column_vectors(capacitance_ff=2 * CAPACITANCE_FF), VDD)
    assert figures["RBL_DEVICE_FF"] == pytest.approx(2 * CAPACITANCE_FF, rel=0.01)


@pytest.mark.parametrize("open_ns, trip_to_q_ns", [(0.26, 0.14), (0.14, 0.26)])
def test_sense_delays_are_not_swapped(open_ns, trip_to_q_ns):
    figures = model.measure_column(*column_vectors(open_ns=open_ns, trip_to_q_ns=trip_to_q_ns), VDD)
    assert figures["SENSE_OPEN_NS"] == pytest.approx(open_ns, abs=1e-3)
    assert figures["TRIP_TO_Q_NS"] == pytest.approx(trip_to_q_ns, abs=1e-3)


def test_trip_sweep_with_a_dead_sense_fails():
    tran, sweep = column_vectors()
    sweep["v(xst.s)"] = np.zeros_like(sweep["v(tin)"])
    with pytest.raises(model.ModelError, match="end of its sweep"):
        model.measure_column(tran, sweep, VDD)


def test_trip_sweep_with_two_crossings_fails():
    tran, sweep = column_vectors()
    sweep["v(xst.s)"] = np.where(sweep["v(tin)"] > 1.0, VDD, sweep["v(xst.s)"])
    with pytest.raises(model.ModelError, match="crosses its input 3 times"):
        model.measure_column(tran, sweep, VDD)


def test_plateaus_that_stop_above_the_trip_point_fail():
    tran, sweep = column_vectors()
    keep = tran["time"] < 4.3e-9
    with pytest.raises(model.ModelError, match="plateaus"):
        model.measure_column({name: values[keep] for name, values in tran.items()}, sweep, VDD)


# EXTRACTED NETLIST

def netlist(columns=16, extra=""):
    lines = [".subckt dav8t_array " + " ".join(f"RBL{column}" for column in range(columns)) + " VSS"]
    for column in range(columns):
        lines.append(f"Cw{column}a RBL{column} VSS {4 + column * 0.1:.3f}f")
        lines.append(f"Cw{column}b RBL{column} RWL3 1.5e-16")
    lines.append("Cx RBL0 RBL1 0.5f")
    lines.append("X1 RBL0 RWL0 n1 VSS sg13_lv_nmos w=0.5u l=0.13u")
    lines.append(extra)
    lines.append(".ends dav8t_array")
    lines.append(".subckt other RBL0 VSS\nC1 RBL0 VSS 100f\n.ends other")
    return "\n".join(lines)


def test_wire_capacitance_sums_each_bitline():
    wires = model.rbl_wire_capacitance(netlist())
    assert wires[0] == pytest.approx(4.0 + 0.15 + 0.5)
    assert wires[1] == pytest.approx(4.1 + 0.15 + 0.5)
    assert wires[15] == pytest.approx(5.5 + 0.15)


def test_wire_capacitance_needs_every_column():
    with pytest.raises(model.ModelError, match="columns \\[14, 15\\]"):
        model.rbl_wire_capacitance(netlist(columns=14))


def test_garbled_capacitor_fails():
    with pytest.raises(model.ModelError, match="not a SPICE number"):
        model.rbl_wire_capacitance(netlist(extra="Cbad RBL3 VSS twelve"))


def test_netlist_without_the_array_fails():
    with pytest.raises(model.ModelError, match="no subcircuit"):
        model.rbl_wire_capacitance(".subckt other A B\n.ends other\n")


def test_spice_values():
    assert model.spice_value("1.5f") == pytest.approx(1.5e-15)
    assert model.spice_value("2meg") == pytest.approx(2e6)
    assert model.spice_value("3.3e-16") == pytest.approx(3.3e-16)


# RUNS AND PARAMETERS

def test_ngspice_log_with_an_error_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(model.ModelError, match="missing"):
        model.run_deck("model_ctrl", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "model_ctrl.raw"
    path.write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(RawFileError):
        model.measure_ctrl(model.read_raw(path), VDD)


def test_parameters_need_every_value():
    ctrl, array = model.measure_ctrl(ctrl_vectors(), VDD), model.measure_array(array_vectors(), VDD)
    column = model.measure_column(*column_vectors(), VDD)
    del column["TRIP_V"]
    with pytest.raises(model.ModelError, match="TRIP_V"):
        model.parameters(ctrl, array, column, {column: 8.0 for column in range(16)}, VDD)


@pytest.mark.parametrize("reads", [[(7, 15, 0.70), (11, 10, 0.73)], [(7, 15, 0.73), (11, 10, 0.70)]])
def test_slowest_read_in_either_order(reads):
    assert model.slowest_read(reads)[2] == pytest.approx(0.73)


def test_testbench_output_without_summary_fails():
    with pytest.raises(model.ModelError, match="did not finish"):
        model.parse_model_output("read 7 f 0.7330\ncycles = 13\n")


def test_garbled_testbench_line_fails():
    with pytest.raises(model.ModelError, match="garbled"):
        model.parse_model_output("read 7 f fast\ncycles = 13\nreads = 6\nfailures = 0\nenergy_pj = 1\ntime_ns = 1\n")


def test_records_without_parameters_fail(tmp_path, capsys):
    assert model.main(["records", str(tmp_path / "none.svh"), str(tmp_path / "out")]) == 1
    assert "missing" in capsys.readouterr().err


# MODEL IN ICARUS

SYNTHETIC = {
    "VDD_V": VDD, "CLK_TO_REN_NS": 0.30, "REN_FALL_NS": 0.18, "CLK_TO_WEN_NS": 0.15, "WEN_FALL_NS": 0.11,
    "REN_FAR_NS": 0.30, "REN_FAR_FALL_NS": 0.60, "WEN_FAR_NS": 0.31, "WEN_FAR_FALL_NS": 0.61,
    "REN_TO_RWL_NS": 0.20, "RWL_CLOSE_NS": 0.48, "WEN_TO_WWL_NS": 0.21, "WWL_CLOSE_NS": 0.47,
    "READ_CURRENT_UA": 60.0, "TRIP_V": 0.60, "RBL_DEVICE_FF": 10.0, "SENSE_OPEN_NS": 0.25, "TRIP_TO_Q_NS": 0.15,
    "STANDBY_NA": 50.0, "CLOCK_ENERGY_PJ": 0.7, "READ_ENERGY_PJ": 2.0, "WRITE_ENERGY_PJ": 2.1,
    # column 7 carries 2 fF more wire, so its bitline takes 20 fF * 0.6 V / 60 uA = 0.2 ns
    "wires": {column: 10.0 if column == 7 else 8.0 for column in range(16)},
}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not installed")


def run_synthetic(tmp_path, sequence, period_ns=stimulus.PERIOD_NS, **changes):
    params = model.write_params(SYNTHETIC | changes, tmp_path / "params.svh", "test")
    vectors = tmp_path / "sequence.vec"
    vectors.write_text(model.vector_lines(sequence))
    return model.parse_model_output(model.run_model(model.compile_model(params, tmp_path / "icarus"), vectors, period_ns))


@needs_icarus
def test_model_access_follows_its_equation(tmp_path):
    figures, reads, errors = run_synthetic(tmp_path, model.access_sequence())
    assert errors == []
    assert model.slowest_read(reads)[2] == pytest.approx(0.30 + 0.20 + 0.20 + 0.15, abs=0.002)
    zeros = [access for _, address, access in reads if address in (0, 5)]
    assert zeros == pytest.approx([0.30 + 0.25] * 2, abs=0.002)


@needs_icarus
def test_model_access_moves_with_the_read_current(tmp_path):
    _, reads, _ = run_synthetic(tmp_path, model.access_sequence(), READ_CURRENT_UA=120.0)
    assert model.slowest_read(reads)[2] == pytest.approx(0.30 + 0.20 + 0.10 + 0.15, abs=0.002)


@needs_icarus
def test_model_energy(tmp_path):
    figures, _, _ = run_synthetic(tmp_path, model.access_sequence())
    cycles = model.access_sequence()
    accesses = [cycle for cycle in cycles if cycle.en and not cycle.reset]
    expected = (len(cycles) * 0.7 + sum(2.1 if cycle.we else 2.0 for cycle in accesses)
                + 50.0 * VDD * figures["time_ns"] * 1e-6)
    assert figures["energy_pj"] == pytest.approx(expected, rel=0.01)


@needs_icarus
def test_model_passes_the_march(tmp_path):
    figures, _, errors = run_synthetic(tmp_path, model.march_sequence())
    assert errors == []
    assert figures["reads"] == 16 * 5 + 32


@needs_icarus
def test_model_fails_a_high_phase_shorter_than_its_access(tmp_path):
    # At 1.4 ns the high phase ends 0.7 ns after the edge, before a bit reading 1 trips.
    _, _, errors = run_synthetic(tmp_path, model.access_sequence(), period_ns=1.4)
    assert errors
