import pytest

from dav8t import spef_caps

SPEF = """*SPEF "ieee 1481-1999"
*DESIGN "small"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 A[0]
*2 clock_net\\[1\\]
*3 Y

*PORTS
A[0] I

*D_NET *1 0.0020
*CONN
*I *1 I
*END

*D_NET *2 0.0150
*CONN
*END

*D_NET *3 0.0005
*END
"""

CDL = """.SUBCKT small A[0] Y VDD VSS
Xbuf clock_net\\[1\\] A[0] VDD VSS sg13g2_buf_1
Xinv Y clock_net\\[1\\] VDD VSS sg13g2_inv_1
.ENDS small
"""


def test_caps_in_farads_by_name():
    caps = spef_caps.wire_caps(SPEF)
    assert caps == pytest.approx({"A[0]": 2e-15, "clock_net\\[1\\]": 15e-15, "Y": 0.5e-15})


def test_femtofarad_unit():
    caps = spef_caps.wire_caps(SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
    assert caps["clock_net\\[1\\]"] == pytest.approx(0.015e-15)


def test_annotate_adds_one_capacitor_a_net_inside_the_subcircuit():
    text = spef_caps.annotate(CDL, spef_caps.wire_caps(SPEF))
    body = text[:text.index(".ENDS")]
    assert "Cwire1 Y VSS 5e-16" in body
    assert "clock_net\\[1\\] VSS 1.5e-14" in body
    assert body.count("\nCwire") == 3
    assert text.rstrip().endswith(".ENDS small")


def test_net_missing_from_netlist_fails():
    with pytest.raises(spef_caps.SpefError, match="not in the netlist"):
        spef_caps.annotate(CDL.replace("clock_net\\[1\\]", "other"), spef_caps.wire_caps(SPEF))


def test_unmapped_index_fails():
    with pytest.raises(spef_caps.SpefError, match="name map"):
        spef_caps.wire_caps(SPEF.replace("*D_NET *3 0.0005", "*D_NET *9 0.0005"))


@pytest.mark.parametrize("broken", ["*D_NET *1 0.0020 extra", "*D_NET *1 lots"])
def test_garbled_d_net_fails(broken):
    with pytest.raises(spef_caps.SpefError, match="not understood"):
        spef_caps.wire_caps(SPEF.replace("*D_NET *1 0.0020", broken))


def test_missing_unit_fails():
    with pytest.raises(spef_caps.SpefError):
        spef_caps.wire_caps(SPEF.replace("*C_UNIT 1 PF\n", ""))


def test_empty_spef_fails():
    with pytest.raises(spef_caps.SpefError, match="no D_NET"):
        spef_caps.wire_caps("*SPEF\n*C_UNIT 1 PF\n")


def test_main_fails_on_missing_file(tmp_path):
    assert spef_caps.main([str(tmp_path / "none.spef"), str(tmp_path / "none.spice")]) == 1


def test_main_annotates_in_place(tmp_path):
    (tmp_path / "a.spef").write_text(SPEF)
    (tmp_path / "a.spice").write_text(CDL)
    assert spef_caps.main([str(tmp_path / "a.spef"), str(tmp_path / "a.spice")]) == 0
    assert "Cwire0" in (tmp_path / "a.spice").read_text()
