"""Parameters of the real-number model from block runs, and the model's read access and records in Icarus."""

import argparse
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from dav8t import stimulus
from dav8t.access import crossings
from dav8t.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("model_ctrl", "model_array", "model_column")
STANDBY_SKIP_NS = 0.3          # after the start of a run, before the standby window opens
TRIANGLE_TOP = 0.95            # share of VDD where the capacitance ramps are cut
ARRAY_WORDS = {15: 0xFFFF, 10: 0xFFFF}   # words holding ones in the array deck; the rest hold zeros
ARRAY_ROWS = (15, 10)          # rows that the array deck reads, in order
CTRL_EDGES = 6                 # rising clock edges of the controller deck
RECORD_SEED = 20261224
RECORD_CYCLES = 100000

PARAMETERS = (
    # name, unit, description
    ("VDD_V", "V", "supply"),
    ("CLK_TO_REN_NS", "ns", "CLK pin to ren at the blocks, rising"),
    ("REN_FALL_NS", "ns", "CLK pin to ren at the blocks, falling"),
    ("CLK_TO_WEN_NS", "ns", "CLK pin to wen at the decoder, rising"),
    ("WEN_FALL_NS", "ns", "CLK pin to wen at the decoder, falling"),
    ("REN_FAR_NS", "ns", "ren to its far-end return, rising"),
    ("REN_FAR_FALL_NS", "ns", "ren to its far-end return, falling"),
    ("WEN_FAR_NS", "ns", "wen to its far-end return, rising"),
    ("WEN_FAR_FALL_NS", "ns", "wen to its far-end return, falling"),
    ("REN_TO_RWL_NS", "ns", "ren to the read wordline, slowest row read"),
    ("RWL_CLOSE_NS", "ns", "ren falling to the read wordline falling"),
    ("WEN_TO_WWL_NS", "ns", "wen to the write wordline"),
    ("WWL_CLOSE_NS", "ns", "wen falling to the write wordline falling"),
    ("READ_CURRENT_UA", "uA", "read current less the keeper's, averaged over the bitline swing"),
    ("TRIP_V", "V", "DC trip point of the sense"),
    ("RBL_DEVICE_FF", "fF", "read bitline capacitance of the devices"),
    ("SENSE_OPEN_NS", "ns", "ren at the sense to Q falling as the latch opens"),
    ("TRIP_TO_Q_NS", "ns", "read bitline at the trip point to Q rising"),
    ("STANDBY_NA", "nA", "standby current of the macro"),
    ("CLOCK_ENERGY_PJ", "pJ", "energy of an idle clock cycle above leakage"),
    ("READ_ENERGY_PJ", "pJ", "energy of a read of all ones above an idle cycle"),
    ("WRITE_ENERGY_PJ", "pJ", "energy of a write of every bit above an idle cycle"),
)


class ModelError(ValueError):
    pass


# EXTRACTED ARRAY

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def rbl_wire_capacitance(text, columns=stimulus.BITS, cell="dav8t_array"):
    """fF of every capacitor on each read bitline of the extracted array, whatever its other node."""
    inside, found, totals = False, False, {column: 0.0 for column in range(columns)}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(fields) < 4:
            raise ModelError(f"line {number}: capacitor without two nodes and a value: {line.strip()!r}")
        value = spice_value(fields[3])
        if value < 0:
            raise ModelError(f"line {number}: negative capacitance {fields[3]}")
        for node in {fields[1].lower(), fields[2].lower()}:
            match = re.fullmatch(r"rbl(\d+)", node)
            if match and int(match.group(1)) in totals:
                totals[int(match.group(1))] += value * 1e15
    if not found:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    empty = [column for column, total in totals.items() if total <= 0]
    if empty:
        raise ModelError(f"no capacitor on the read bitline of columns {empty}; the array is not extracted")
    return totals


# WAVEFORMS

def edges(vectors, name, level, rising):
    if name not in vectors:
        raise ModelError(f"the raw file has no {name}")
    return [when for when, sense in crossings(vectors["time"] * 1e9, vectors[name], level) if sense == (1 if rising else -1)]


def expect(times, count, what):
    if len(times) != count:
        raise ModelError(f"{what}: {len(times)} edges, {count} expected")
    return times


def after(times, start, what):
    for when in times:
        if when >= start:
            return when
    raise ModelError(f"{what}: no edge after {start:.3f} ns")


def before(times, stop, what):
    earlier = [when for when in times if when <= stop]
    if not earlier:
        raise ModelError(f"{what}: no edge before {stop:.3f} ns")
    return earlier[-1]


def supply_energy_pj(vectors, supply, vdd, start, stop):
    """Energy drawn from a supply source between start and stop in ns (ngspice gives a drawn current as negative)."""
    if supply not in vectors:
        raise ModelError(f"the raw file has no {supply}")
    time = vectors["time"] * 1e9
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ModelError(f"energy window {start:.3f} to {stop:.3f} ns lies outside the run ({time[0]:.3f} to {time[-1]:.3f} ns)")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    drawn = -np.interp(grid, time, vectors[supply])
    return float(np.trapezoid(drawn, grid)) * vdd * 1e3


def standby_na(vectors, supply, vdd, stop):
    energy = supply_energy_pj(vectors, supply, vdd, STANDBY_SKIP_NS, stop)
    return energy / (vdd * (stop - STANDBY_SKIP_NS)) * 1e6


# BLOCK RUNS

def measure_ctrl(vectors, vdd):
    """Controller delays and energy from the controller deck."""
    half = vdd / 2
    rises = expect(edges(vectors, "v(clk)", half, True), CTRL_EDGES, "v(clk) rising")
    falls = edges(vectors, "v(clk)", half, False)
    ren_rise = expect(edges(vectors, "v(ren)", half, True), 1, "v(ren) rising")[0]
    ren_fall = expect(edges(vectors, "v(ren)", half, False), 1, "v(ren) falling")[0]
    wen_rise = expect(edges(vectors, "v(wen)", half, True), 1, "v(wen) rising")[0]
    wen_fall = expect(edges(vectors, "v(wen)", half, False), 1, "v(wen) falling")[0]
    if not wen_rise < ren_rise:
        raise ModelError("the write must come before the read in the controller deck")
    figures = {
        "CLK_TO_REN_NS": ren_rise - before(rises, ren_rise, "clock before ren"),
        "REN_FALL_NS": ren_fall - before(falls, ren_fall, "clock before ren falls"),
        "CLK_TO_WEN_NS": wen_rise - before(rises, wen_rise, "clock before wen"),
        "WEN_FALL_NS": wen_fall - before(falls, wen_fall, "clock before wen falls"),
        "REN_FAR_NS": after(edges(vectors, "v(ren_far)", half, True), ren_rise, "ren_far rising") - ren_rise,
        "REN_FAR_FALL_NS": after(edges(vectors, "v(ren_far)", half, False), ren_fall, "ren_far falling") - ren_fall,
        "WEN_FAR_NS": after(edges(vectors, "v(wen_far)", half, True), wen_rise, "wen_far rising") - wen_rise,
        "WEN_FAR_FALL_NS": after(edges(vectors, "v(wen_far)", half, False), wen_fall, "wen_far falling") - wen_fall,
    }

    # ENERGY
    # Windows start 0.5 ns before a rising edge. The idle cycle after reset
    # has no input moving, and each access window holds the idle cycle in
    # which its inputs are launched, the access and the close of its enable.
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    read_index = rises.index(before(rises, ren_rise, "clock before ren"))
    write_index = rises.index(before(rises, wen_rise, "clock before wen"))
    idle_index = 1
    if not idle_index + 1 < write_index < read_index - 1:
        raise ModelError("the controller deck needs an idle cycle, then an idle cycle ahead of each access")
    if rises[read_index] + period - 0.5 > vectors["time"][-1] * 1e9:
        raise ModelError("the controller deck ends before the read's enable has closed")

    def window(index, cycles):
        start = rises[index] - 0.5
        return supply_energy_pj(vectors, "i(vctrl)", vdd, start, start + cycles * period)

    standby = standby_na(vectors, "i(vctrl)", vdd, rises[0] - 0.3)
    idle = window(idle_index, 1)
    figures |= {
        "ctrl_standby_na": standby,
        "ctrl_clock_pj": idle - standby * vdd * period * 1e-6,
        "ctrl_read_pj": window(read_index - 1, 2) - 2 * idle,
        "ctrl_write_pj": window(write_index - 1, 2) - 2 * idle,
    }
    return figures


def measure_array(vectors, vdd):
    """Wordline delays and energy of the decoder, array and periphery from the array deck."""
    half = vdd / 2
    ren_rises = expect(edges(vectors, "v(ren)", half, True), len(ARRAY_ROWS), "v(ren) rising")
    ren_falls = expect(edges(vectors, "v(ren)", half, False), len(ARRAY_ROWS), "v(ren) falling")
    wen_rise = expect(edges(vectors, "v(wen)", half, True), 1, "v(wen) rising")[0]
    wen_fall = expect(edges(vectors, "v(wen)", half, False), 1, "v(wen) falling")[0]

    opening, closing = [], []
    for row, rise, fall in zip(ARRAY_ROWS, ren_rises, ren_falls):
        opening.append(after(edges(vectors, f"v(rwl{row})", half, True), rise, f"rwl{row} rising") - rise)
        closing.append(after(edges(vectors, f"v(rwl{row})", half, False), fall, f"rwl{row} falling") - fall)
    write_row = 5
    figures = {
        "REN_TO_RWL_NS": max(opening),
        "RWL_CLOSE_NS": max(closing),
        "WEN_TO_WWL_NS": after(edges(vectors, f"v(wwl{write_row})", half, True), wen_rise, "wwl rising") - wen_rise,
        "WWL_CLOSE_NS": after(edges(vectors, f"v(wwl{write_row})", half, False), wen_fall, "wwl falling") - wen_fall,
    }

    # ENERGY
    # Each window opens 1.1 ns before its enable, ahead of the address and
    # data that move for it; the last read runs to the end.
    time = vectors["time"] * 1e9
    last = ren_rises[-1]
    if not ren_rises[0] < wen_rise < last:
        raise ModelError("the array deck must read, write, then read")
    if time[-1] < ren_falls[-1] + 1.2:
        raise ModelError(f"the array deck ends at {time[-1]:.2f} ns, before the bitlines of the last read are restored")
    standby = standby_na(vectors, "i(vdd)", vdd, ren_rises[0] - 0.2)
    write_start, read_start = wen_rise - 1.1, last - 1.1
    write = supply_energy_pj(vectors, "i(vdd)", vdd, write_start, read_start)
    read = supply_energy_pj(vectors, "i(vdd)", vdd, read_start, float(time[-1]))
    figures |= {
        "array_standby_na": standby,
        "array_write_pj": write - standby * vdd * (read_start - write_start) * 1e-6,
        "array_read_pj": read - standby * vdd * (time[-1] - read_start) * 1e-6,
    }

    # TRANSISTOR CHECK
    # ren to the last Q of the last read, for comparison with the model.
    qs = [after(edges(vectors, f"v(q{bit})", half, True), last, f"q{bit} rising") for bit in range(stimulus.BITS)]
    figures["ren_to_q_check_ns"] = max(qs) - last
    return figures


def trip_point(sweep):
    for name in ("v(tin)", "v(xst.s)"):
        if name not in sweep:
            raise ModelError(f"the trip sweep has no {name}")
    found = crossings(sweep["v(tin)"], sweep["v(xst.s)"] - sweep["v(tin)"], 0.0)
    if len(found) != 1:
        raise ModelError(f"the sense output crosses its input {len(found)} times in the trip sweep, once is expected")
    trip = float(found[0][0])
    if not 0.1 < trip < sweep["v(tin)"].max() - 0.1:
        raise ModelError(f"the sense trips at {trip:.3f} V, at the end of its sweep")
    return trip


def charge(time, current, start, stop):
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def device_capacitance_ff(vectors, vdd, trip, opened):
    """fF of the forced bitline from a falling and a rising ramp between the trip point and TRIANGLE_TOP of VDD.

    The source delivers C dV/dt plus the same static current on both ramps, so
    the difference of the two charges is twice C times the swing.
    """
    time, line, delivered = vectors["time"] * 1e9, vectors["v(rblm)"], -vectors["i(vforce)"]
    top = TRIANGLE_TOP * vdd
    marks = [(when, sense) for when, sense in crossings(time, line, top) + crossings(time, line, trip) if when < opened]
    marks.sort()
    senses = [sense for _, sense in marks]
    if senses != [-1, -1, 1, 1]:
        raise ModelError(f"the capacitance ramps cross the trip point and {TRIANGLE_TOP} VDD as {senses}, "
                         "once down and once up before the wordline opens is expected")
    falling = charge(time, delivered, marks[0][0], marks[1][0])
    rising = charge(time, delivered, marks[2][0], marks[3][0])
    capacitance = (rising - falling) * 1e-9 / (2 * (top - trip)) * 1e15
    if capacitance <= 0:
        raise ModelError(f"the ramps give {capacitance:.3g} fF, a positive capacitance is expected")
    return capacitance


def read_current_ua(vectors, vdd, trip, opened):
    """uA of read current, less the keeper's, from the plateaus after the wordline opens.

    The bitline falls as dV/dt = I(V)/C, so the current that gives the same
    time over the swing is the swing over the integral of dV/I(V).
    """
    time, line, delivered = vectors["time"] * 1e9, vectors["v(rblm)"], -vectors["i(vforce)"]
    runs, first = [], None
    for index in np.flatnonzero(time >= opened + 0.05):
        if first is None or abs(line[index] - line[first]) > 1e-3:
            runs.append([index, index])
            first = index
        runs[-1][1] = index
    # The median of the last 60 ps of each plateau keeps a sample at a ramp's
    # corner out of the figure.
    settled = []
    for first, last in runs:
        if time[last] - time[first] >= 0.1:
            tail = slice(first + int(np.searchsorted(time[first:last + 1], time[last] - 0.06)), last + 1)
            settled.append((float(np.median(line[tail])), float(np.median(delivered[tail]))))
    levels, currents = [level for level, _ in settled], [current for _, current in settled]
    if len(levels) < 2 or min(levels) > trip or max(levels) < 0.99 * vdd:
        raise ModelError(f"the plateaus span {min(levels, default=0):.3f} to {max(levels, default=0):.3f} V, "
                         f"the trip point {trip:.3f} V to VDD is needed")
    order = np.argsort(levels)
    levels, currents = np.array(levels)[order], np.array(currents)[order]
    if np.any(currents <= 0):
        raise ModelError(f"the read current is not positive at {levels[currents <= 0][0]:.3f} V")
    grid = np.linspace(trip, vdd, 400)
    return float((vdd - trip) / np.trapezoid(1 / np.interp(grid, levels, currents), grid) * 1e6)


def measure_column(vectors, sweep, vdd):
    """Read current, device capacitance, trip point and sense delays from the column deck."""
    half = vdd / 2
    trip = trip_point(sweep)
    opened = expect(edges(vectors, "v(rwlm)", half, True), 1, "v(rwlm) rising")[0]
    figures = {
        "TRIP_V": trip,
        "RBL_DEVICE_FF": device_capacitance_ff(vectors, vdd, trip, opened),
        "READ_CURRENT_UA": read_current_ua(vectors, vdd, trip, opened),
    }

    # SENSE DELAYS
    # Word 0 (1), word 1 (0) and word 0 again: the second read opens the latch
    # onto a 0, the third reads a 1 after it.
    ren_rises = expect(edges(vectors, "v(rens)", half, True), 3, "v(rens) rising")
    ren_falls = expect(edges(vectors, "v(rens)", half, False), 3, "v(rens) falling")
    fall = after(edges(vectors, "v(qs)", half, False), ren_rises[1], "qs falling")
    if fall > ren_falls[1]:
        raise ModelError("Q does not fall while the latch is open in the read of 0")
    tripped = after(edges(vectors, "v(rbls)", trip, False), ren_rises[2], "rbls at the trip point")
    rise = after(edges(vectors, "v(qs)", half, True), tripped, "qs rising")
    wordline = before(edges(vectors, "v(rws0)", half, True), tripped, "rws0 rising")
    if wordline < ren_rises[2]:
        raise ModelError("the read bitline trips before the last read's wordline opens")
    figures |= {
        "SENSE_OPEN_NS": fall - ren_rises[1],
        "TRIP_TO_Q_NS": rise - tripped,
        "rbl_fall_check_ns": tripped - wordline,
    }
    return figures


def parameters(ctrl, array, column, wires, vdd):
    values = {"VDD_V": vdd}
    for source in (ctrl, array, column):
        values |= {name: value for name, value in source.items() if name.isupper()}
    values["STANDBY_NA"] = ctrl["ctrl_standby_na"] + array["array_standby_na"]
    values["CLOCK_ENERGY_PJ"] = ctrl["ctrl_clock_pj"]
    values["READ_ENERGY_PJ"] = ctrl["ctrl_read_pj"] + array["array_read_pj"]
    values["WRITE_ENERGY_PJ"] = ctrl["ctrl_write_pj"] + array["array_write_pj"]
    missing = [name for name, _, _ in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"parameters not measured: {', '.join(missing)}")
    for name, value in values.items():
        if not np.isfinite(value):
            raise ModelError(f"{name} is {value}")
        if name.endswith(("_NS", "_FF", "_UA", "_V")) and value <= 0:
            raise ModelError(f"{name} is {value:.4g}, a positive value is expected")
    values["wires"] = dict(wires)
    return values


def rbl_fall_ns(values, column):
    """The model's own equation, for the printed figures."""
    capacitance = values["RBL_DEVICE_FF"] + values["wires"][column]
    return capacitance * (values["VDD_V"] - values["TRIP_V"]) / values["READ_CURRENT_UA"]


def write_params(values, path, corner):
    lines = [f"// Generated by python3 -m dav8t.model from the block runs at {corner}; edit dav8t/model.py, not this file."]
    for name, unit, about in PARAMETERS:
        lines.append(f"localparam real {name} = {values[name]:.6g};   // {unit}, {about}")
    lines += ["", "// fF of wire on each read bitline, from the extracted array",
              "function automatic real rbl_wire_ff(input integer column);", "  case (column)"]
    wires = values["wires"]
    lines += [f"    {column}: rbl_wire_ff = {wires[column]:.6g};" for column in sorted(wires)]
    lines += ["    default: rbl_wire_ff = 0.0 / 0.0;", "  endcase", "endfunction", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


# DECKS

def array_conditions(words=ARRAY_WORDS, instance="xarray"):
    lines = []
    for column in range(stimulus.BITS):
        pairs = []
        for row in range(stimulus.WORDS):
            one = words.get(row, 0) >> column & 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            pairs.append(f"v({instance}.xc{column}_xb{row}_q)={q} v({instance}.xc{column}_xb{row}_qb)={qb}")
        lines.append(".ic " + " ".join(pairs))
    return lines


def spiceinit():
    models = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = models / f"{name}.osdi"
        if not path.is_file():
            raise ModelError(f"the kit's compiled model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run_deck(name, folder, header, netlist, extra=()):
    """Run bench/NAME.sp in folder behind the corner's header and cells; the deck's raw files stay there."""
    deck = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    stdcells = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    for path in (header, netlist, stdcells):
        if not Path(path).is_file():
            raise ModelError(f"{path} is missing")
    lines = [deck[0], f".include {header}", f".include {netlist}", f".include {stdcells}"]
    lines += [f".include {ROOT / 'build/ctrl/dav8t_ctrl.spice'}"] if name == "model_ctrl" else []
    lines += list(extra) + deck[1:]
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    run = folder / f"{name}.run.sp"
    run.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    failed = re.search(r"^(Error|.*simulation interrupted|.*doAnalyses: TRAN:  Timestep too small|.*no simulations run)",
                       text, re.IGNORECASE | re.MULTILINE)
    if status != 0 or failed:
        raise ModelError(f"ngspice failed on {name} (exit {status}): {failed.group(0).strip() if failed else 'see ' + str(log)}")
    return log


# MODEL IN ICARUS

def vector_lines(cycles):
    """One line a cycle for the model's testbench: reset en we address data check expected measured."""
    memory, lines = {}, []
    for cycle in cycles:
        check, expected = 0, 0
        if not cycle.reset and cycle.en:
            if cycle.we:
                memory[cycle.address] = cycle.data
            elif cycle.address in memory:
                check, expected = 1, memory[cycle.address]
            else:
                raise ModelError(f"word {cycle.address} is read before any write")
        lines.append(f"{int(cycle.reset)} {int(cycle.en)} {int(cycle.we)} {cycle.address:x} {cycle.data:04x} "
                     f"{check} {expected:04x} {int(cycle.measured)}")
    return "\n".join(lines) + "\n"


def compile_model(params, folder, gates=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = Path(params)
    if not params.is_file():
        raise ModelError(f"parameter file {params} is missing")
    include = folder / "include"
    include.mkdir(exist_ok=True)
    (include / "dav8t_params.svh").write_text(params.read_text())
    sources = [ROOT / "tb/dav8t_model_tb.sv", ROOT / "model/dav8t.sv"]
    if gates:
        cells = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
        sources += [ROOT / "build/ctrl/dav8t_ctrl.v", cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    else:
        sources.append(ROOT / "rtl/dav8t_ctrl.sv")
    program = folder / "model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-s", "dav8t_model_tb", "-o", str(program)]
                            + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed:\n{result.stderr[-3000:]}")
    return program


def run_model(program, vectors, period_ns=stimulus.PERIOD_NS):
    result = subprocess.run(["vvp", "-n", str(program), f"+vectors={vectors}", f"+period={period_ns}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp failed (exit {result.returncode}):\n{(result.stdout + result.stderr)[-3000:]}")
    return result.stdout


def parse_model_output(text):
    """Figures and measured reads of a testbench run; a missing or garbled summary fails."""
    figures, reads, errors = {}, [], []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "read" and len(fields) == 4:
            try:
                reads.append((int(fields[1]), int(fields[2], 16), float(fields[3])))
            except ValueError:
                raise ModelError(f"garbled read line: {line!r}")
        elif fields[0] == "error":
            errors.append(line)
        elif len(fields) == 3 and fields[1] == "=":
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise ModelError(f"garbled figure: {line!r}")
    for name in ("cycles", "reads", "failures", "energy_pj", "time_ns"):
        if name not in figures:
            raise ModelError(f"the testbench printed no {name}; it did not finish")
    if figures["failures"] != len(errors):
        raise ModelError(f"the testbench counts {figures['failures']:.0f} failures but printed {len(errors)}")
    return figures, reads, errors


def slowest_read(reads):
    """(cycle, address, ns) of the slowest measured read."""
    if not reads:
        raise ModelError("the testbench measured no read")
    for cycle, address, access in reads:
        if not np.isfinite(access) or access <= 0:
            raise ModelError(f"read of word {address} in cycle {cycle} has access {access}")
    return max(reads, key=lambda read: read[2])


def access_sequence():
    """The access bench's reads, after writes of the words that its deck preloads (the model starts unknown)."""
    start = stimulus.preloaded("access")
    writes = [stimulus.write(word, start[word]) for word in (0, 15, 5, 10)]
    return stimulus.with_reset(writes + stimulus.access())


def random_sequence(count=RECORD_CYCLES, seed=RECORD_SEED):
    """Random reads, writes and idle cycles over every word, after a write of every word."""
    generator = random.Random(seed)
    cycles = [stimulus.write(word, generator.getrandbits(stimulus.BITS)) for word in range(stimulus.WORDS)]
    for _ in range(count):
        choice = generator.random()
        word = generator.randrange(stimulus.WORDS)
        if choice < 0.45:
            cycles.append(stimulus.read(word))
        elif choice < 0.9:
            cycles.append(stimulus.write(word, generator.getrandbits(stimulus.BITS)))
        else:
            cycles.append(stimulus.idle())
    return stimulus.with_reset(cycles)


def march_sequence():
    """March C- with all-zero and all-one words, then both checkerboards written and read back."""
    words, zero, one = range(stimulus.WORDS), 0, stimulus.FULL
    up, down = list(words), list(reversed(words))
    cycles = [stimulus.write(word, zero) for word in up]
    for order, written in ((up, one), (up, zero), (down, one), (down, zero)):
        for word in order:
            cycles += [stimulus.read(word), stimulus.write(word, written)]
    cycles += [stimulus.read(word) for word in down]
    for board in (0, 1):
        pattern = [stimulus.checkerboard(word + board) for word in words]
        cycles += [stimulus.write(word, pattern[word]) for word in up]
        cycles += [stimulus.read(word) for word in up]
    return stimulus.with_reset(cycles)


# BENCH

def bench(folder, corner, vdd, header, netlist):
    folder = Path(folder)
    wires = rbl_wire_capacitance(Path(netlist).read_text(errors="replace"))
    slowest = max(wires, key=wires.get)

    run_deck("model_ctrl", folder, header, netlist)
    ctrl = measure_ctrl(read_raw(folder / "model_ctrl.raw"), vdd)
    run_deck("model_array", folder, header, netlist, array_conditions())
    array = measure_array(read_raw(folder / "model_array.raw"), vdd)
    run_deck("model_column", folder, header, netlist, [f".param rbl_wire={wires[slowest]:.6g}f"])
    column = measure_column(read_raw(folder / "model_column.raw"), read_raw(folder / "model_trip.raw"), vdd)

    values = parameters(ctrl, array, column, wires, vdd)
    params = write_params(values, folder / "dav8t_params.svh", corner)
    (folder / "access.vec").write_text(vector_lines(access_sequence()))
    output = run_model(compile_model(params, folder / "icarus"), folder / "access.vec")
    (folder / "model_access.log").write_text(output)
    figures, reads, errors = parse_model_output(output)
    if errors:
        raise ModelError(f"the model read wrong data in the access sequence: {errors[0]}")
    cycle, address, access = slowest_read(reads)

    printed = {"access_ns": access, "access_word": address}
    printed |= {name.lower(): values[name] for name, _, _ in PARAMETERS}
    printed |= {"rbl_wire_ff_max": wires[slowest], "rbl_wire_column": slowest,
                "rbl_fall_ns": rbl_fall_ns(values, slowest), "rbl_fall_check_ns": column["rbl_fall_check_ns"],
                "ren_to_q_check_ns": array["ren_to_q_check_ns"],
                "ren_to_q_model_ns": values["REN_TO_RWL_NS"] + rbl_fall_ns(values, slowest) + values["TRIP_TO_Q_NS"]}
    printed |= {name: value for name, value in (ctrl | array).items() if name.startswith(("ctrl_", "array_"))}
    return printed


def records(params, folder, gates=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = compile_model(params, folder / "icarus", gates)
    results = {}
    sequences = (("random", random_sequence()), ("march", march_sequence()), ("power", stimulus.sequence("power")))
    for name, cycles in sequences:
        vectors = folder / f"{name}.vec"
        vectors.write_text(vector_lines(cycles))
        output = run_model(program, vectors)
        (folder / f"{name}.log").write_text(output)
        figures, reads, errors = parse_model_output(output)
        results[name] = (figures, errors)
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block runs at the corner that signoff sets, then the model's read access")
    record = commands.add_parser("records", help="long random sequence and march test on the model")
    record.add_argument("params", type=Path)
    record.add_argument("out", type=Path)
    record.add_argument("--gates", action="store_true", help="the controller's gate netlist with the kit's Verilog")
    args = parser.parse_args(arguments)

    try:
        if args.command == "bench":
            missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                       if not os.environ.get(name)]
            if missing:
                raise ModelError(f"{', '.join(missing)} not set; the bench runs under signoff")
            figures = bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                            os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0

        failed = False
        for name, (figures, errors) in records(args.params, args.out, args.gates).items():
            power = figures["energy_pj"] / figures["time_ns"] * 1e3
            print(f"{name}: cycles = {figures['cycles']:.0f}, reads = {figures['reads']:.0f}, "
                  f"failures = {figures['failures']:.0f}, average power = {power:.1f} uW")
            for line in errors[:10]:
                print(f"  {line}")
            failed |= bool(errors)
        return 1 if failed else 0
    except (ModelError, RawFileError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
