"""Input sequences of the whole-macro benches, written as PWL sources behind kit buffers."""

import argparse
import dataclasses
import os
import random
from pathlib import Path

WORDS = 16
BITS = 16
PERIOD_NS = 10.0      # 100 MHz
EDGE_NS = 0.05        # PWL ramp into the kit buffers
LAUNCH_NS = 0.3       # inputs change this long after the rising edge
FIRST_EDGE_NS = 5.0
RESET_CYCLES = 2
STROBE_BEFORE_NS = 0.5  # read data is checked this long before the next rising edge
HIGH_STROBE_NS = 0.1    # and this long before the falling edge of the read itself
FULL = (1 << BITS) - 1
SETUP_NS = 0.6        # input setup and hold to the rising edge at the pins
ENABLE_SETUP_NS = 1.2  # EN and WE also gate the write data path
HOLD_NS = 0.1
RESET_BEFORE_WRITE_NS = (0.3, 0.05)   # RST_N falls this long before a write's edge
RESET_AFTER_WRITE_NS = (0.1, 0.3, 1.0, 2.5)  # or this long after it
STANDBY_STOP_NS = 200.0
STANDBY_TAIL_NS = 100.0
STANDBY_GUARD_NS = 10.0


@dataclasses.dataclass
class Cycle:
    en: bool = False
    we: bool = False
    address: int = 0
    data: int = 0
    high_ns: float = PERIOD_NS / 2
    low_ns: float = PERIOD_NS / 2
    launch_ns: float = LAUNCH_NS   # after the previous rising edge
    enable_launch_ns: float = None  # EN and WE, when they move apart from the other inputs
    reset_launch_ns: float = None   # RST_N, when it moves apart from the other inputs
    measured: bool = False         # inside the window that a bench integrates
    reset: bool = False
    strobe_in_high: bool = True    # Q is also checked before this read's falling edge
    edge_timed: bool = False       # inputs launched at a setup or hold limit


def write(address, data, **options):
    return Cycle(True, True, address, data & FULL, **options)


def read(address, **options):
    return Cycle(True, False, address, **options)


def idle(**options):
    return Cycle(**options)


def checkerboard(word):
    return 0x5555 if word % 2 == 0 else 0xAAAA


# SEQUENCES

def macro_rw():
    # The function run also carries the edge cases. The checkerboard goes to
    # every word and an idle cycle at A = 0 follows the write of word 15.
    # Then each word takes the inverse and word i+2 is read, so a write
    # wordline that strays onto row i+2 writes the inverse into the word read
    # next. In the first half each write has its inputs at the setup limits
    # and each read at the hold limit, in the second half the other way
    # round. Last, every word is read in turn, each after a read of the
    # opposite value.
    setup = dict(launch_ns=PERIOD_NS - SETUP_NS, enable_launch_ns=PERIOD_NS - ENABLE_SETUP_NS, edge_timed=True)
    hold = dict(launch_ns=HOLD_NS, edge_timed=True)
    cycles = [write(word, checkerboard(word)) for word in range(WORDS)] + [idle()]
    for word in range(WORDS):
        write_timing, read_timing = (setup, hold) if word < WORDS // 2 else (hold, setup)
        cycles += [write(word, ~checkerboard(word), **write_timing), read((word + 2) % WORDS, **read_timing)]
    return cycles + [read(word) for word in range(WORDS)]


def power():
    # The inverse is preloaded (PRELOADS), so every measured write flips all
    # 16 cells of its word and toggles all 32 write bitlines.
    cycles = []
    for word in range(WORDS):
        cycles += [write(word, checkerboard(word), measured=True), read(word, measured=True)]
    return cycles


def access():
    # Each measured read follows a read of the opposite word, in the slowest
    # row of each predecoder group and in every column. Words 15 and 10 are
    # preloaded with ones and words 0 and 5 start at 0 (PRELOADS): the four
    # writes that set them were 4 of the run's 13 cycles.
    return [read(0), read(15, measured=True), read(0, measured=True),
            read(10), read(5, measured=True), read(10, measured=True)]


def standby():
    # Every cell starts at 0, and word 12 is written 0 and read, then the
    # clock stops low for 200 ns with EN low. Then every word is written 1,
    # word 3 is read and the clock stops again. The first write after a stop
    # is launched late so that EN stays low throughout.
    stop = dict(low_ns=STANDBY_STOP_NS, measured=True)
    late = dict(launch_ns=STANDBY_STOP_NS + LAUNCH_NS)
    cycles = [write(12, 0), read(12), idle(**stop)]
    cycles += [write(0, FULL, **late)] + [write(word, FULL) for word in range(1, WORDS)] + [read(3), idle(**stop)]
    return cycles


def standby_windows():
    """STANDBY_TAIL_NS of each stopped clock, ending STANDBY_GUARD_NS before the inputs move again; zeros first, then ones."""
    return [(name, end - STANDBY_GUARD_NS - STANDBY_TAIL_NS, end - STANDBY_GUARD_NS)
            for name, (start, end) in zip(("zeros", "ones"), windows(sequence("standby")))]


def edge_race():
    # Each block is run with its inputs launched just after the rising edge,
    # at the setup limits and at the hold limit. A write of word 15 is
    # followed by an idle cycle at A = 0, where a stray write wordline at the
    # falling edge would copy word 15 into word 0. An idle then a write, and a
    # read then a write, move EN and WE in front of the write data path.
    cycles = [write(0, 0xAAAA), write(3, 0x3C3C)]
    blocks = ((LAUNCH_NS, None, 0x5A5A), (PERIOD_NS - SETUP_NS, PERIOD_NS - ENABLE_SETUP_NS, 0xA5A5),
              (HOLD_NS, None, 0x6969))
    for launch, enable_launch, data in blocks:
        timing = dict(launch_ns=launch, enable_launch_ns=enable_launch)
        cycles += [write(15, 0x5555, **timing), idle(**timing), write(12, data, **timing), read(0, **timing),
                   write(3, ~data, **timing), read(12, **timing), read(3, **timing)]
    return cycles


def clock_sweep(count=40, seed=7):
    # Random reads and writes over eight words in both predecoder groups, at
    # the high and low phase given by DAV8T_HIGH_NS and DAV8T_LOW_NS. The
    # reset and the first writes run at the nominal clock. Q is checked only
    # before the next rising edge, where a processor takes it, because a
    # short high phase ends before the access time and the output latch still
    # resolves after ren falls.
    timing = dict(high_ns=float(os.environ.get("DAV8T_HIGH_NS", PERIOD_NS / 2)),
                  low_ns=float(os.environ.get("DAV8T_LOW_NS", PERIOD_NS / 2)), strobe_in_high=False)
    generator, words = random.Random(seed), [0, 3, 5, 6, 9, 10, 12, 15]
    cycles = [write(word, generator.getrandbits(BITS)) for word in words[:4]]
    for _ in range(count):
        word = generator.choice(words)
        written = {cycle.address for cycle in cycles if cycle.we}
        if word in written and generator.random() < 0.5:
            cycles.append(read(word, **timing))
        else:
            cycles.append(write(word, generator.getrandbits(BITS), **timing))
    return cycles


def reset_write():
    # RST_N falls just before the edge of a write of word 5 and at four
    # points inside its high phase, which cuts its write wordline. Words 0,
    # 10 and 15 must keep their data, and a write and read of word 5 after
    # the reset must work. Word 5 itself is undefined after the cut, so it is
    # written again before it is read.
    cycles = [write(0, 0x3C3C), write(5, 0x5555), write(10, 0xC3C3), write(15, 0x0F0F)]
    for before_ns in RESET_BEFORE_WRITE_NS:
        cut = write(5, 0xAAAA, reset=True, reset_launch_ns=PERIOD_NS - before_ns)
        cycles += [cut, idle(reset=True), read(0), read(10), read(15), write(5, 0x5555), read(5)]
    for after_ns in RESET_AFTER_WRITE_NS:
        cycles += [write(5, 0xAAAA), idle(reset=True, reset_launch_ns=after_ns),
                   read(0), read(10), read(15), write(5, 0x5555), read(5)]
    return cycles


SEQUENCES = {"macro_rw": macro_rw, "power": power, "access": access, "standby": standby,
             "edge_race": edge_race, "clock_sweep": clock_sweep, "reset_write": reset_write}

# Words that a bench takes from initial conditions instead of writes. Every
# other cell starts at 0.
PRELOADS = {"power": lambda: {word: ~checkerboard(word) & FULL for word in range(WORDS)},
            "access": lambda: {15: FULL, 10: FULL}}


def preloaded(name):
    """Every word as the bench named starts it, or None if the bench writes each word before reading it."""
    if name not in PRELOADS:
        return None
    words = PRELOADS[name]()
    return {word: words.get(word, 0) for word in range(WORDS)}


# TIMING

def with_reset(cycles):
    return [idle(reset=True) for _ in range(RESET_CYCLES)] + list(cycles) + [idle()]


def edges(cycles):
    """Rising-edge times in ns."""
    times, now = [], FIRST_EDGE_NS
    for cycle in cycles:
        times.append(now)
        now += cycle.high_ns + cycle.low_ns
    return times


def stop_ns(cycles):
    return edges(cycles)[-1] + cycles[-1].high_ns + cycles[-1].low_ns


def windows(cycles):
    """Start and end in ns of each run of measured cycles, edge to edge."""
    found, times = [], edges(cycles) + [stop_ns(cycles)]
    for index, cycle in enumerate(cycles):
        if cycle.measured and (index == 0 or not cycles[index - 1].measured):
            found.append([times[index], None])
        if cycle.measured and (index + 1 == len(cycles) or not cycles[index + 1].measured):
            found[-1][1] = times[index + 1]
    return [tuple(window) for window in found]


def expected_reads(cycles, start=None):
    """(edge, strobe times, address, word) for every read, from a plain memory model that holds start
    (a word for every address, as from preloaded) before the first cycle, or nothing."""
    memory, times, reads = dict(start or {}), edges(cycles) + [stop_ns(cycles)], []
    for index, cycle in enumerate(cycles):
        if cycle.reset or not cycle.en:
            continue
        if cycle.we:
            memory[cycle.address] = cycle.data
            continue
        if cycle.address not in memory:
            raise ValueError(f"cycle {index} reads word {cycle.address} before any write")
        strobes = (times[index + 1] - STROBE_BEFORE_NS,)
        if cycle.strobe_in_high:
            strobes = (times[index] + cycle.high_ns - HIGH_STROBE_NS,) + strobes
        reads.append((times[index], strobes, cycle.address, memory[cycle.address]))
    return reads


def levels(cycles):
    """Per input pin, the level that each cycle's inputs carry (reset cycles drive RST_N low)."""
    pins = {"rst_n": [], "en": [], "we": []}
    pins |= {f"a{bit}": [] for bit in range(4)} | {f"d{bit}": [] for bit in range(BITS)}
    for cycle in cycles:
        pins["rst_n"].append(not cycle.reset)
        pins["en"].append(cycle.en)
        pins["we"].append(cycle.we)
        for bit in range(4):
            pins[f"a{bit}"].append(bool(cycle.address >> bit & 1))
        for bit in range(BITS):
            pins[f"d{bit}"].append(bool(cycle.data >> bit & 1))
    return pins


# PWL

def _pwl(points):
    words = []
    for time, high in points:
        words.append(f"{time:.4f}n {'{vdd}' if high else '0'}")
    return " ".join(words)


def clock_points(cycles):
    points = [(0.0, False)]
    for edge, cycle in zip(edges(cycles), cycles):
        points += [(edge, False), (edge + EDGE_NS, True), (edge + cycle.high_ns, True), (edge + cycle.high_ns + EDGE_NS, False)]
    return points


def input_points(cycles, values, enable=False, reset=False):
    """Each cycle's value is launched after the previous rising edge; the first holds from time zero."""
    times, points = edges(cycles), [(0.0, values[0])]
    for index in range(1, len(cycles)):
        if values[index] != values[index - 1]:
            launch = cycles[index].enable_launch_ns if enable else cycles[index].reset_launch_ns if reset else None
            start = times[index - 1] + (cycles[index].launch_ns if launch is None else launch)
            points += [(start, values[index - 1]), (start + EDGE_NS, values[index])]
    return points


def storage_node(column, row, node="q", extracted=True):
    """A storage node inside the macro. signoff renames the nets of the extracted array, flat, by their schematic path."""
    if extracted:
        return f"xdut.xcore.xarray.xc{column}_xb{row}_{node}"
    return f"xdut.xcore.xarray.xc{column}.xb{row}.{node}"


def storage_nodes(extracted=True):
    return [storage_node(column, row, node, extracted) for column in range(BITS) for row in range(WORDS)
            for node in ("q", "qb")]


def written_nodes(cycles, extracted=True):
    rows = sorted({cycle.address for cycle in cycles if cycle.en and cycle.we and not cycle.reset})
    return [storage_node(column, row, extracted=extracted) for row in rows for column in range(BITS)]


def include(cycles, name, extracted=True):
    lines = [f"* Generated by python3 -m dav8t.stimulus {name}; edit dav8t/stimulus.py, not this file.",
             f"* {len(cycles)} cycles, {stop_ns(cycles):.1f} ns", ""]
    sources = {"clk": clock_points(cycles)} | {pin: input_points(cycles, values, pin in ("en", "we"), pin == "rst_n")
                                                    for pin, values in levels(cycles).items()}
    for pin, points in sources.items():
        lines.append(f"V{pin}_src {pin}_src 0 PWL({_pwl(points)})")
        lines.append(f"XB{pin} {pin} {pin}_src vtb 0 sg13g2_buf_4")
    lines.append(f".param tstop={stop_ns(cycles):.4f}n")

    # The operating point leaves cells that are never written near their
    # metastable point, and their flip during reset stopped the step control
    # at ss. A nodeset did not hold them, so every cell starts from q = 0 by
    # an initial condition.
    preload = preloaded(name) or {}
    for column in range(BITS):
        for row in range(WORDS):
            one = bool(preload.get(row, 0) >> column & 1)
            lines.append(f".ic v({storage_node(column, row, 'q', extracted)})={'{vdd}' if one else 0} "
                         f"v({storage_node(column, row, 'qb', extracted)})={0 if one else '{vdd}'}")
    if preload:
        # The check rests on the first window's start, where the preloaded
        # words are first written.
        lines += preload_check(preload, lambda column, row, node: storage_node(column, row, node, extracted))
        lines.append(f"vstart start 0 PWL(0 0 {windows(cycles)[0][0] - 0.5:.4f}n 0 {windows(cycles)[0][0] - 0.49:.4f}n 1)")
    for number, (start, end) in enumerate(windows(cycles)):
        lines.append(f".param window{number}_start={start:.4f}n window{number}_end={end:.4f}n")
    if name == "standby":
        lines += [f".save v({node})" for node in storage_nodes(extracted)]
    if name in ("edge_race", "macro_rw"):
        lines += [f".save v(xdut.xcore.{line}{bit})" for line in ("wbl", "wblb") for bit in range(BITS)]
        lines += [f".save v({node})" for node in written_nodes(cycles, extracted)]
    return "\n".join(lines) + "\n"


# PRELOAD CHECK

def preload_check(words, node, band=0.05):
    """One source a word that counts its storage nodes more than band of VDD from their rail, for the data
    in words (every other word at 0), and their sum at v(preload) once v(start) is high."""
    lines = []
    for row in range(WORDS):
        terms = []
        for column in range(BITS):
            q, qb = f"v({node(column, row, 'q')})", f"v({node(column, row, 'qb')})"
            low, high = f"{{{band}*vdd}}", f"{{{1 - band}*vdd}}"
            one = bool(words.get(row, 0) >> column & 1)
            terms += [f"({q} < {high})", f"({qb} > {low})"] if one else [f"({q} > {low})", f"({qb} < {high})"]
        lines.append(f"bword{row} off{row} 0 v = " + " + ".join(terms[:4]))
        lines += ["+ + " + " + ".join(terms[index:index + 4]) for index in range(4, len(terms), 4)]
    lines.append("bpreload preload 0 v = v(start) * (" + " + ".join(f"v(off{row})" for row in range(WORDS)) + " < 0.5)")
    return lines


def keeper_preload():
    """The keeper bench's stored data: word 0 at 0 and every other word at 1, by .ic, and its check. Schematic
    names, which signoff maps onto the extracted array."""
    words = {row: FULL for row in range(1, WORDS)}

    def node(column, row, name):
        return f"xarray.xc{column}.xb{row}.{name}"

    lines = ["* Generated by python3 -m dav8t.stimulus keeper_hold; edit dav8t/stimulus.py, not this file.", ""]
    for column in range(BITS):
        settings = []
        for row in range(WORDS):
            one = bool(words.get(row, 0) >> column & 1)
            settings += [f"v({node(column, row, 'q')})={'{vdd}' if one else 0}",
                         f"v({node(column, row, 'qb')})={0 if one else '{vdd}'}"]
        lines += [(".ic " if index == 0 else "+ ") + " ".join(settings[index:index + 8])
                  for index in range(0, len(settings), 8)]
    return "\n".join(lines + preload_check(words, node)) + "\n"


def sequence(name):
    if name not in SEQUENCES:
        raise SystemExit(f"no sequence {name!r}; there are: {', '.join(SEQUENCES)}")
    return with_reset(SEQUENCES[name]())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help=", ".join(list(SEQUENCES) + ["keeper_hold"]))
    parser.add_argument("out", type=Path, nargs="?")
    parser.add_argument("--windows", action="store_true", help="print the standby windows as arguments of dav8t.standby")
    parser.add_argument("--schematic", action="store_true", help="name storage nodes for runs with signoff sim --schematic")
    args = parser.parse_args()
    if args.bench == "keeper_hold":
        if args.out is None:
            parser.error("the output file is needed")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(keeper_preload())
        return
    if args.windows:
        if args.bench != "standby":
            raise SystemExit("--windows serves the standby bench only")
        print(" ".join(f"--window {name}:{start * 1e-9:.6e}:{end * 1e-9:.6e}" for name, start, end in standby_windows()))
        return
    if args.out is None:
        parser.error("the output file is needed")
    cycles = sequence(args.bench)
    expected_reads(cycles, preloaded(args.bench))
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(include(cycles, args.bench, extracted=not args.schematic))


if __name__ == "__main__":
    main()
