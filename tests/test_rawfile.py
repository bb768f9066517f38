import numpy as np
import pytest

from dav8t.rawfile import RawFileError, read_raw, read_raw_with_types


def test_sample_is_read_in_order(samples, sample_cell):
    vectors = read_raw(samples / "write.raw")

    assert list(vectors) == ["v(v-sweep)", "v(wbl)", "v(xcell.q)", "v(xcell.qb)"]
    assert all(vector.shape == (351,) for vector in vectors.values())
    assert vectors["v(wbl)"][0] == pytest.approx(1.2)
    assert vectors["v(wbl)"][-1] == pytest.approx(-0.2)
    for name, vector in sample_cell.write.items():
        np.testing.assert_allclose(vectors[name], vector, rtol=1e-14, atol=0)


def test_names_are_lower_case_and_types_kept(tmp_path, write_raw):
    path = write_raw(tmp_path / "run.raw", {"time": [0.0, 1e-9], "I(VDD_MACRO)": [-1e-9, -2e-9], "V(Q0)": [0.0, 1.2]})

    vectors, types = read_raw_with_types(path)

    assert types == {"time": "time", "i(vdd_macro)": "current", "v(q0)": "voltage"}
    np.testing.assert_array_equal(vectors["i(vdd_macro)"], [-1e-9, -2e-9])


# GARBLED FILES

def _edit(samples, tmp_path, change):
    text = (samples / "read_fwd.raw").read_text()
    path = tmp_path / "read_fwd.raw"
    path.write_text(change(text))
    return path


def _change_line(text, point, offset, change):
    lines = text.splitlines(keepends=True)
    start = next(number for number, line in enumerate(lines) if line.startswith(f" {point}\t"))
    lines[start + offset] = change(lines[start + offset])
    return "".join(lines)


GARBLED = {
    "empty": (lambda text: "", "empty"),
    "no flags": (lambda text: text.replace("Flags: real\n", ""), "'flags' is missing"),
    "no points field": (lambda text: text.replace("No. Points: 301\n", ""), "'no. points' is missing"),
    "point count": (lambda text: text.replace("No. Points: 301", "No. Points: 302"), "301 points read, header says 302"),
    "truncated": (lambda text: "".join(text.splitlines(keepends=True)[:-3]), "point 300 holds 1 of 3 values"),
    "value missing": (lambda text: _change_line(text, 5, 2, lambda line: ""), "point 5 holds 2 of 3 values"),
    "text in a number": (lambda text: _change_line(text, 0, 2, lambda line: line.replace(".", ".ll", 1)), "is not a number"),
    "not finite": (lambda text: _change_line(text, 0, 2, lambda line: "\tnan\n"), "not finite"),
    "complex": (lambda text: text.replace("Flags: real", "Flags: complex"), "only real data"),
    "binary": (lambda text: text.split("Values:")[0] + "Binary:\n\x00\x13\xf0\x3f", "binary data"),
    "no values": (lambda text: text.split("Values:")[0], "no Values: line"),
    "bad variable list": (lambda text: text.replace("\t1\tv(xcell.q)", "\t7\tv(xcell.q)"), "variable 1 expected"),
}


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_file_fails_with_name_and_cause(case, samples, tmp_path):
    change, message = GARBLED[case]
    path = _edit(samples, tmp_path, change)

    with pytest.raises(RawFileError) as error:
        read_raw(path)

    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="absent.raw: cannot read"):
        read_raw(tmp_path / "absent.raw")
