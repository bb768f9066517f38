import numpy as np
import pytest

from dav8t import stimulus, writes

VDD = 1.2
CYCLES = stimulus.sequence("edge_race")
EDGES = stimulus.edges(CYCLES)
OPEN_NS = 0.5    # write wordline opens this long after the edge
SETTLE_NS = -1.0  # write data settles this long after the edge (before it here)
STEP_NS = 0.01


def write_indices():
    return [index for index, cycle in enumerate(CYCLES) if cycle.en and cycle.we and not cycle.reset]


def step(time, at, before, after):
    return np.where(time < at, before, after)


def run(settle_ns=SETTLE_NS, late=None, pass_through=None):
    """A run in which every write's data settles settle_ns after its edge and its cells flip 50 ps after the wordline opens.

    late maps (write index, line) to its own settle time; pass_through names a
    (write index, bit) whose cell first flips to the other value and back.
    """
    late, time = late or {}, np.arange(0.0, stimulus.stop_ns(CYCLES) + 1.0, STEP_NS)
    vectors = {"time": time * 1e-9}
    lines = {f"{kind}{bit}": np.zeros(time.size) for kind in ("wbl", "wblb") for bit in range(stimulus.BITS)}
    cells = {(bit, row): np.zeros(time.size) for bit in range(stimulus.BITS) for row in range(stimulus.WORDS)}
    for row in range(stimulus.WORDS):
        vectors[f"v(xdut.xcore.wwl{row})"] = np.zeros(time.size)
    for bit in range(stimulus.BITS):
        lines[f"wblb{bit}"][:] = VDD

    for index in write_indices():
        cycle, edge = CYCLES[index], EDGES[index]
        wordline = vectors[f"v(xdut.xcore.wwl{cycle.address})"]
        wordline[(time >= edge + OPEN_NS) & (time <= edge + cycle.high_ns + OPEN_NS)] = VDD
        for bit in range(stimulus.BITS):
            one = bool(cycle.data >> bit & 1)
            for line, high in ((f"wbl{bit}", one), (f"wblb{bit}", not one)):
                at = edge + late.get((index, line), settle_ns)
                lines[line] = step(time, at, lines[line], VDD if high else 0.0)
            cell, flip = cells[(bit, cycle.address)], edge + OPEN_NS + 0.05
            if pass_through == (index, bit):
                cell[:] = step(time, flip, cell, VDD - cell[np.searchsorted(time, flip)])
                flip += 0.3
            cells[(bit, cycle.address)] = step(time, flip, cell, VDD if one else 0.0)

    vectors |= {f"v(xdut.xcore.{name})": values for name, values in lines.items()}
    vectors |= {f"v({stimulus.storage_node(bit, row)})": values for (bit, row), values in cells.items()}
    return vectors


def lead(vectors):
    return writes.data_lead(vectors, CYCLES, VDD)


def passing(vectors):
    return writes.passing_cells(vectors, CYCLES, VDD, stimulus.storage_node)


# DATA LEAD

def test_lead_of_known_value():
    ns, _ = lead(run())

    assert ns == pytest.approx(OPEN_NS - SETTLE_NS, abs=2 * STEP_NS)


def test_late_data_gives_a_negative_lead():
    index = write_indices()[1]  # 0xAAAA then 0x3C3C moves bit 2
    ns, where = lead(run(late={(index, "wblb2"): 0.9}))

    assert ns == pytest.approx(OPEN_NS - 0.9, abs=2 * STEP_NS)
    assert "wblb2" in where


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_smallest_lead_is_taken_in_either_order(first, second):
    indices = write_indices()
    ns, _ = lead(run(late={(indices[2], "wbl0"): first, (indices[4], "wbl0"): second}))

    assert ns == pytest.approx(OPEN_NS - 0.4, abs=2 * STEP_NS)


def test_line_that_ends_on_the_wrong_data_fails():
    vectors = run()
    index = write_indices()[-1]
    name = "v(xdut.xcore.wbl1)"
    vectors[name] = np.full(vectors[name].size, VDD if not CYCLES[index].data >> 1 & 1 else 0.0)

    with pytest.raises(ValueError, match="wbl1"):
        lead(vectors)


def test_missing_bitline_fails():
    vectors = run()
    del vectors["v(xdut.xcore.wblb7)"]

    with pytest.raises(ValueError, match=r"no v\(xdut.xcore.wblb7\)"):
        lead(vectors)


def test_wordline_that_never_opens_fails():
    vectors = run()
    vectors["v(xdut.xcore.wwl15)"][:] = 0.0

    with pytest.raises(ValueError, match="word 15"):
        lead(vectors)


# CELLS THAT PASS THROUGH OTHER DATA

def test_clean_writes_have_no_passing_cell():
    assert passing(run()) == []


def test_cell_that_flips_and_back_is_found():
    index = write_indices()[-2]
    found = passing(run(pass_through=(index, 9)))

    assert len(found) == 1
    assert f"word {CYCLES[index].address} bit 9 in cycle {index}" in found[0]


def test_cell_of_another_row_that_moves_is_found():
    vectors = run()
    index = write_indices()[1]  # word 3, while word 0 was written one cycle before
    name = f"v({stimulus.storage_node(4, 0)})"
    time, edge = vectors["time"] * 1e9, EDGES[index]
    vectors[name] = np.where((time > edge + 0.6) & (time < edge + 0.9), VDD - vectors[name], vectors[name])

    found = passing(vectors)

    assert len(found) == 1
    assert f"word 0 bit 4 in cycle {index}" in found[0] and "2 times, 0 expected" in found[0]


def test_missing_storage_node_fails():
    vectors = run()
    del vectors[f"v({stimulus.storage_node(3, 12)})"]

    with pytest.raises(ValueError, match="xb12"):
        passing(vectors)
