import pathlib
import sys

import gdstk
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import floorplan  # noqa: E402

PER_UM = (12.37 * 0.4 + 2 * 40.99) / 1000


def cell_gds(path, name, width, height, pins):
    """A cell with its boundary from -width/2 to +width/2 and met3 labels at (net, x, y)."""
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((-width / 2, 0), (width / 2, height), layer=235, datatype=4))
    for net, x, y in pins:
        cell.add(gdstk.Label(net, (x, y), layer=70, texttype=5))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)
    return path


def blocks(tmp_path, core_pins, cmfb_pins, trim_ports=()):
    core = floorplan.read_cell(cell_gds(tmp_path / "core.gds", "ota_core", 40, 30, core_pins))
    cmfb = floorplan.read_cell(cell_gds(tmp_path / "cmfb.gds", "ota_cmfb", 40, 20, cmfb_pins))
    trim = floorplan.Block("trim", 10, 30, drawn=False)
    floorplan.place(core, cmfb, trim, len(floorplan.channel_nets(core, list(trim_ports))))
    return core, cmfb, trim


def lengths(wires):
    total = {}
    for wire in wires:
        total[wire.net] = total.get(wire.net, 0.0) + wire.length
    return total


def test_straight_wire_between_facing_pins(tmp_path):
    core, cmfb, trim = blocks(tmp_path, [("outp", -14, 29.5)], [("outp", -14, 0.5)])
    wires = floorplan.route(core, cmfb, trim, [])
    ground, coupling = floorplan.loads(wires)
    assert lengths(wires) == {"outp": pytest.approx(4.0)}
    assert ground["outp"] == pytest.approx(4 * PER_UM, rel=1e-6)
    assert coupling == {}


def test_coupling_of_neighbours_in_either_order(tmp_path):
    pins = [("outp", -14, 29.5), ("cmo", -10, 29.5)]
    core, cmfb, trim = blocks(tmp_path, pins, [(net, x, 0.5) for net, x, _ in pins])
    forward = floorplan.loads(floorplan.route(core, cmfb, trim, []))[1]
    core, cmfb, trim = blocks(tmp_path, pins[::-1], [(net, x, 0.5) for net, x, _ in pins[::-1]])
    backward = floorplan.loads(floorplan.route(core, cmfb, trim, []))[1]
    expected = 74.0 / (4.0 - 0.4 + 0.4) * 4.0 / 1000
    assert forward == backward == {("cmo", "outp"): pytest.approx(expected, rel=1e-6)}


def test_only_nearest_neighbour_couples(tmp_path):
    pins = [("outp", -14, 29.5), ("cmo", -10, 29.5), ("cm1", 0, 29.5)]
    core, cmfb, trim = blocks(tmp_path, pins, [(net, x, 0.5) for net, x, _ in pins])
    coupling = floorplan.loads(floorplan.route(core, cmfb, trim, []))[1]
    assert ("cm1", "outp") not in coupling
    assert set(coupling) == {("cmo", "outp"), ("cm1", "cmo")}


def test_bottom_pins_to_trim_and_out(tmp_path):
    ports = ["dp", "vdd"]
    core, cmfb, trim = blocks(tmp_path, [("dp", -6, 0.5), ("inp", -18, 0.5)], [("ck1", 0, 19.5)], ports)
    assert core.y == pytest.approx(5.0)
    assert floorplan.spice_lines(*floorplan.loads(floorplan.route(core, cmfb, trim, ports)), [])[3].startswith("cw_dp")
    assert trim.x + trim.width / 2 == pytest.approx(-24.0)
    wires = lengths(floorplan.route(core, cmfb, trim, ports))
    assert wires["dp"] == pytest.approx(2.0 + 18.0)
    assert wires["inp"] == pytest.approx(5.0)


def test_channel_tracks_couple_over_their_overlap(tmp_path):
    ports = ["dn", "dp"]
    core, cmfb, trim = blocks(tmp_path, [("dn", 6, 0.5), ("dp", -6, 0.5)], [("ck1", 0, 19.5)], ports)
    assert floorplan.channel_nets(core, ports) == ["dp", "dn"]
    wires = floorplan.route(core, cmfb, trim, ports)
    assert lengths(wires) == {"dp": pytest.approx(2.0 + 18.0), "dn": pytest.approx(4.0 + 30.0),
                              "vss": pytest.approx(18.0)}
    coupling = floorplan.loads(wires)[1]
    shield = 74.0 / 1.0 * 18.0 / 1000
    assert coupling == {("dp", "vss"): pytest.approx(shield, rel=1e-6),
                        ("dn", "vss"): pytest.approx(shield, rel=1e-6),
                        ("dn", "dp"): pytest.approx(74.0 / 12.0 * 2.0 / 1000, rel=1e-6)}


def test_jog_between_offset_pins(tmp_path):
    core, cmfb, trim = blocks(tmp_path, [("o1p", -5, 29.5)], [("o1p", -7, 0.5)])
    assert lengths(floorplan.route(core, cmfb, trim, [])) == {"o1p": pytest.approx(6.0)}


def test_pin_on_one_facing_edge_only_fails(tmp_path):
    core, cmfb, trim = blocks(tmp_path, [("cm1", 0, 29.5)], [("ck1", 0, 19.5)])
    with pytest.raises(floorplan.FloorplanError, match="cm1"):
        floorplan.route(core, cmfb, trim, [])


def test_trim_port_not_on_bottom_edge_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="bottom edge"):
        blocks(tmp_path, [("dp", -20, 15)], [("ck1", 0, 19.5)], ["dp"])


def test_pin_inside_the_cell_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="inside"):
        floorplan.read_cell(cell_gds(tmp_path / "inner.gds", "inner", 40, 30, [("dp", 0, 15)]))


def test_missing_or_bare_gds_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError, match="no such GDS"):
        floorplan.read_cell(tmp_path / "absent.gds")
    with pytest.raises(floorplan.FloorplanError, match="no met3 pin"):
        floorplan.read_cell(cell_gds(tmp_path / "bare.gds", "bare", 10, 10, []))


def test_footprint_counts_devices():
    text = """.subckt block a b
xc a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xr a b b sky130_fd_pr__res_high_po w=0.35 l=100
.ends block
"""
    expected = ((12 * 12) + 0.85 * 104.5) * 1.5
    assert floorplan.footprint(text, "block") == pytest.approx(expected)
    with pytest.raises(floorplan.FloorplanError):
        floorplan.footprint(".subckt empty a\n.ends empty\n", "empty")


def test_loads_written_then_read_back(tmp_path):
    spice = tmp_path / "ota.spice"
    wrapper = ".subckt ota a b vss\nxcore a b vss core\nxwires a b vss ota_wires\n.ends ota\n"
    spice.write_text(wrapper)
    assert floorplan.current(spice) is None
    lines = floorplan.spice_lines({"a": 0.35, "b": 0.1}, {("a", "b"): 0.074}, [floorplan.Wire("a", 0, 0, 0, 4)])
    assert lines[2] == ".subckt ota_wires a b vss"
    floorplan.update(spice, lines)
    assert floorplan.current(spice) == lines
    floorplan.update(spice, lines)
    assert spice.read_text().count(floorplan.MARKER) == 1
    assert spice.read_text().startswith(wrapper)
    other = floorplan.spice_lines({"a": 0.36, "b": 0.1}, {}, [floorplan.Wire("a", 0, 0, 0, 4)])
    assert floorplan.current(spice) != other


def test_wrapper_on_other_ports_fails(tmp_path):
    spice = tmp_path / "ota.spice"
    spice.write_text(".subckt ota a b vss\nxwires a vss ota_wires\n.ends ota\n")
    floorplan.update(spice, floorplan.spice_lines({"a": 0.35, "b": 0.1}, {}, []))
    with pytest.raises(floorplan.FloorplanError, match="does not instantiate"):
        floorplan.current(spice)
    spice.write_text(spice.read_text().replace(".ends ota_wires\n", ""))
    with pytest.raises(floorplan.FloorplanError, match="not whole"):
        floorplan.current(spice)
