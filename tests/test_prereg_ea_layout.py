import re

import klayout.db as kdb
import pytest

from cowlregsizer.layout import prereg_ea as generator
from cowlregsizer.layout.floor import finger_order
from cowlregsizer.netlist import write_prereg_ea


def schematic_devices(sizes, folder):
    cell, _ = write_prereg_ea(sizes, folder)
    devices = {}
    for line in cell.read_text().splitlines():
        match = re.match(r"X(\w+) (\S+) (\S+) (\S+) (\S+) ", line)
        if match:
            name, drain, gate, source, _ = match.groups()
            devices[name] = (drain, gate, source)
    return devices


def device_order(placed, devices):
    gates, terminals = finger_order(placed.instance)
    order = []
    for index, (kind, net) in enumerate(gates):
        if kind == "dummy":
            order.append("dummy")
            continue
        sides = {terminals[index], terminals[index + 1]}
        names = [name for name, (drain, gate, source) in devices.items() if gate == net and {drain, source} == sides]
        assert len(names) == 1, f"finger {index} of {placed.name} matches {names}"
        order.append(names[0])
    return order


def centroid(order, name):
    places = [index for index, device in enumerate(order) if device == name]
    return sum(places) / len(places)


def test_pair_is_common_centroid_between_dummies(ea_floor, ea_sizes, tmp_path):
    order = device_order(ea_floor.rows["prereg_ea_pair"], schematic_devices(ea_sizes, tmp_path))
    assert order == ["dummy", "M1", "M1", "M2", "M2", "M2", "M2", "M1", "M1", "dummy"]
    assert centroid(order, "M1") == centroid(order, "M2")


def test_mirror_is_interdigitated(ea_floor, ea_sizes, tmp_path):
    order = device_order(ea_floor.rows["prereg_ea_mirror"], schematic_devices(ea_sizes, tmp_path))
    units = ea_sizes.devices["M3"].fingers // 2
    assert units >= 2
    assert order == ["dummy"] + ["M3", "M3", "M4", "M4"] * units + ["dummy"]


def test_tail_row(ea_floor, ea_sizes, tmp_path):
    order = device_order(ea_floor.rows["prereg_ea_tail"], schematic_devices(ea_sizes, tmp_path))
    assert order == ["dummy", "MT", "MT", "dummy"]


def test_fingers_follow_the_sizes(ea_floor, ea_sizes):
    gates, _ = finger_order(ea_floor.rows["prereg_ea_pair"].instance)
    active = [net for kind, net in gates if kind == "gate"]
    assert active.count("INP") == ea_sizes.devices["M1"].fingers
    assert active.count("INN") == ea_sizes.devices["M2"].fingers


def test_pair_fingers_must_form_abba_units(ea_sizes, tmp_path):
    devices = dict(ea_sizes.devices)
    for name in ("M1", "M2"):
        devices[name] = type(devices[name])(name, devices[name].type, devices[name].finger_width,
                                            devices[name].length, 6)
    sizes = type(ea_sizes)(ea_sizes.tail_current, ea_sizes.common_mode, ea_sizes.supply, devices)
    with pytest.raises(ValueError, match="M1 has 6 fingers, not a multiple of 4"):
        generator.place(sizes)


def test_ports_are_labelled_on_metal_in_the_top_cell(ea_sizes, tmp_path):
    path = generator.build(ea_sizes, tmp_path / "prereg_ea.gds")
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (info.layer, info.datatype)
    assert top.name == "prereg_ea"
    assert set(labels) == {"VDD", "VSS", "INP", "INN", "OUT", "VBN"}
    assert all(datatype == 5 and layer in (68, 69) for layer, datatype in labels.values())
