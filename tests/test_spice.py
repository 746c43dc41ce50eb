import pytest

from glace import spice


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_ports_in_order_with_continuation(tmp_path):
    path = write(tmp_path, "* title\n.subckt cell A A_N\n+ PC Y Y_N VDD VSS w=1\nXM1 Y A PC VSS sg13_lv_nmos w=1u l=0.13u\n.ends cell\n")
    assert spice.ports(path, "cell") == ["A", "A_N", "PC", "Y", "Y_N", "VDD", "VSS"]


def test_two_subcircuits(tmp_path):
    path = write(tmp_path, ".subckt one A Y\n.ends\n.SUBCKT two B Z\n.ENDS two\n")
    assert spice.subcircuits(path) == {"one": ["A", "Y"], "two": ["B", "Z"]}


@pytest.mark.parametrize("text, message", [
    (".subckt cell A Y\n", "cell has no .ends"),
    (".subckt cell A Y\n.ends other\n", ".ends other closes cell"),
    (".ends\n", ".ends without .subckt"),
    (".subckt cell A Y\n.subckt inner B\n.ends\n.ends\n", ".subckt inside cell"),
    (".subckt cell A Y A\n.ends\n", "names a port twice"),
    ("+ A Y\n.subckt cell A\n.ends\n", "continues nothing"),
    (".subckt\n.ends\n", "without a name"),
])
def test_garbled_schematic_fails(tmp_path, text, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.subcircuits(write(tmp_path, text))


def test_missing_schematic(tmp_path):
    with pytest.raises(spice.SpiceError, match="no schematic at"):
        spice.ports(tmp_path / "absent.spice", "cell")


def test_cell_not_in_schematic(tmp_path):
    with pytest.raises(spice.SpiceError, match="has no .subckt nokit_cell"):
        spice.ports(write(tmp_path, ".subckt cell A\n.ends\n"), "nokit_cell")


def test_subckt_parameters(tmp_path):
    path = write(tmp_path, ".subckt cell A Y w_in=0.5u w_out=1u\nXM1 Y A 0 0 sg13_lv_nmos w={w_in} l=0.13u\n.ends\n")
    assert spice.parameters(path, "cell") == {"w_in": "0.5u", "w_out": "1u"}
    assert spice.ports(path, "cell") == ["A", "Y"]
    with pytest.raises(spice.SpiceError, match="has no .subckt other"):
        spice.parameters(path, "other")
