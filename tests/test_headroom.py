# -----------------------------------------------------------------------------
# test_headroom.py    device walk, roles and margin rows
# -----------------------------------------------------------------------------

from pathlib import Path

import pytest

from isebuf import headroom

CASES = Path(__file__).parent / "cases/headroom"
TOP = "xdut vdd 0 inp out top\n"


def walk(text, cell="core"):
    subckts, top = headroom.parse([("bench", TOP), ("buffer.spice", text)])
    return headroom.devices(subckts, top, cell)


def device(drain="d", gate="g", source="s"):
    return headroom.Device(("xdut", "xm1"), "sg13_lv_nmos", drain, gate, source, "0", "xm1")


def row(margin_mv, name="xleg.Mn", level=0.05, role="analog"):
    return headroom.Row(level, name, "nmos", role, 1.0, 0.2 + margin_mv / 1000, 0.2)


# -----------------------------------------------------------------------------
# Netlist walk
# -----------------------------------------------------------------------------

def test_known_netlist():
    found = {item.name: item for item in walk((CASES / "buffer.spice").read_text())}
    assert sorted(found) == ["xleg.XMd", "xleg.XMn", "xleg.XMp", "xleg.XMt"]
    assert found["xleg.XMn"].gate == "out" and found["xleg.XMn"].drain == "out"
    assert found["xleg.XMp"].gate == "inp" and found["xleg.XMp"].source == "vdd"
    assert found["xleg.XMt"].drain == "xdut.xcore.xleg.tail"
    assert found["xleg.XMd"].bulk == "0"
    assert found["xleg.XMp"].spice == "n.xdut.xcore.xleg.xmp.nsg13_lv_pmos"
    assert headroom.display("xleg.XMp") == "xleg.Mp"


def test_devices_outside_the_cell_are_left_out():
    assert len(walk((CASES / "buffer.spice").read_text(), cell="leg")) == 4
    with pytest.raises(headroom.HeadroomError, match="no MOS device"):
        walk((CASES / "buffer.spice").read_text(), cell="missing")


@pytest.mark.parametrize("line", [".include other.spice", "M1 d g s b nch w=1u l=1u",
                                  "XMh d g s b sg13_hv_nmos w=1u l=1u"])
def test_unexpected_line_fails(line):
    text = (CASES / "buffer.spice").read_text().replace(".ends leg", f"{line}\n.ends leg")
    with pytest.raises(headroom.HeadroomError):
        walk(text)


def test_missing_ends_fails():
    text = (CASES / "buffer.spice").read_text().replace(".ends top", "")
    with pytest.raises(headroom.HeadroomError, match="no .ends"):
        walk(text)


def test_port_count_mismatch_fails():
    text = (CASES / "buffer.spice").read_text().replace("out out core", "out core")
    with pytest.raises(headroom.HeadroomError, match="ports"):
        walk(text)


# -----------------------------------------------------------------------------
# Roles
# -----------------------------------------------------------------------------

def test_roles():
    assert headroom.role(device(drain="g"), 1e-6, False, 0.5, 1.2) == "diode"
    assert headroom.role(device(source="g"), 1e-6, True, 0.5, 1.2) == "diode"
    assert headroom.role(device(source="g"), 1e-6, False, 0.5, 1.2) == "analog"
    assert headroom.role(device(), 1e-6, False, 1.19, 1.2) == "switch"
    assert headroom.role(device(), 1e-6, False, 0.01, 1.2) == "switch"
    assert headroom.role(device(), 1e-10, False, 0.5, 1.2) == "off"
    assert headroom.role(device(), 2e-9, False, 0.5, 1.2) == "analog"


def test_diode_comes_before_switch_and_off():
    assert headroom.role(device(drain="g"), 0.0, False, 0.0, 1.2) == "diode"
    assert headroom.role(device(), 0.0, False, 1.2, 1.2) == "switch"


# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------

def test_known_rows():
    rows = headroom.read_rows(CASES / "rows.csv")
    assert [item.device for item in rows] == ["xleg.Mp", "xleg.Mn", "xleg.Md", "xleg.Mn"]
    assert rows[0].margin_mv == pytest.approx(-50) and rows[0].type == "pmos"
    assert [item.device for item in headroom.out_of_saturation(rows)] == ["xleg.Mp"]


def test_rows_round_trip(tmp_path):
    rows = headroom.read_rows(CASES / "rows.csv")
    headroom.write_rows(tmp_path / "rows.csv", rows)
    assert headroom.read_rows(tmp_path / "rows.csv") == rows


def test_missing_rows_fail(tmp_path):
    with pytest.raises(headroom.HeadroomError, match="missing"):
        headroom.read_rows(tmp_path / "rows.csv")


@pytest.mark.parametrize("old, new", [("0.1,0.15,-50.000", "0.1,,-50.000"), ("20.5,0.1", "nan,0.1"),
                                      ("0.1,0.15,-50.000", "0.1x,0.15,-50.000"), (",-50.000", ",-40.000"),
                                      ("analog,20.5", "amplifier,20.5"), ("0.1,0.15,-50.000", "0.1,0.15"),
                                      ("margin_mv", "margin")])
def test_garbled_rows_fail(tmp_path, old, new):
    (tmp_path / "rows.csv").write_text((CASES / "rows.csv").read_text().replace(old, new, 1))
    with pytest.raises(headroom.HeadroomError):
        headroom.read_rows(tmp_path / "rows.csv")


def test_empty_rows_fail(tmp_path):
    (tmp_path / "rows.csv").write_text((CASES / "rows.csv").read_text().splitlines()[0] + "\n")
    with pytest.raises(headroom.HeadroomError, match="no device"):
        headroom.read_rows(tmp_path / "rows.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_first_in_either_order(order):
    rows = [row(-30, "xa.M1"), row(-5, "xa.M2"), row(0, "xa.M3"), row(12, "xa.M4"), row(40, "xa.M5")]
    assert [item.device for item in headroom.worst_first(rows[::order])] == ["xa.M1", "xa.M2", "xa.M3", "xa.M4",
                                                                              "xa.M5"]


def test_only_analog_devices_count_as_out_of_saturation():
    rows = [row(-80, "xa.Msw", role="switch"), row(-10, "xa.Md", role="diode"), row(-1, "xa.Moff", role="off"),
            row(-3, "xa.Mb"), row(5, "xa.Mc"), row(-20, "xa.Ma")]
    assert [item.device for item in headroom.out_of_saturation(rows)] == ["xa.Ma", "xa.Mb"]
