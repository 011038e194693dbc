from pathlib import Path

from cowlregsizer.layout import export, technology as technology_module
from cowlregsizer.layout.floor import Floor

TAP_TRACKS = 2


def nanometres(value):
    return int(round(value * 1000))


def units(device, count):
    if device.fingers % count:
        raise ValueError(f"prereg_ea: {device.name} has {device.fingers} fingers, not a multiple of {count}")
    return device.fingers // 2


def common_centroid(first, second, count):
    """Two-finger units in ABBA order, repeated."""
    return [first, second, second, first] * (count // 2)


def interdigitated(first, second, count):
    """Two-finger units in ABAB order."""
    return [first, second] * count


def fingers(unit_order, source, drains, gate_nets):
    """Gates and shared diffusions of a row of two-finger units whose outer diffusions are the source."""
    gates, terminals = [], [source]
    for device in unit_order:
        gates += [gate_nets[device]] * 2
        terminals += [drains[device], source]
    return gates, terminals


def place(sizes, technology=None):
    technology = technology or technology_module.load()
    devices = sizes.devices
    pair, mirror, tail = devices["M1"], devices["M3"], devices["MT"]
    pair_units = units(devices["M1"], 4)
    mirror_units = units(devices["M3"], 2)
    floor = Floor("prereg_ea", technology)
    templates = floor.templates

    # rows
    gates, terminals = fingers(["MT"] * units(tail, 2), "VSS", {"MT": "tail"}, {"MT": "VBN"})
    tail_row = templates.mos_row("prereg_ea_tail", tail.type, nanometres(tail.finger_width),
                                 nanometres(tail.length), gates, terminals, "VSS", gate_tracks=1, diff_tracks=1)

    order = common_centroid("M1", "M2", pair_units)
    gates, terminals = fingers(order, "tail", {"M1": "mir", "M2": "OUT"}, {"M1": "INP", "M2": "INN"})
    pair_row = templates.mos_row("prereg_ea_pair", pair.type, nanometres(pair.finger_width),
                                 nanometres(pair.length), gates, terminals, "tail", gate_tracks=2, diff_tracks=3)

    order = interdigitated("M3", "M4", mirror_units)
    gates, terminals = fingers(order, "VDD", {"M3": "mir", "M4": "OUT"}, {"M3": "mir", "M4": "mir"})
    mirror_row = templates.mos_row("prereg_ea_mirror", devices["M3"].type, nanometres(mirror.finger_width),
                                   nanometres(devices["M3"].length), gates, terminals, "VDD",
                                   gate_tracks=1, diff_tracks=1)

    columns = max(templates.rows[row.cellname].width for row in (tail_row, pair_row, mirror_row))
    columns //= floor.column_pitch
    ptap = templates.tap_row("prereg_ea_ptap", "ptap", columns, "VSS", TAP_TRACKS)
    ntap = templates.tap_row("prereg_ea_ntap", "ntap", columns, "VDD", TAP_TRACKS)

    # placement, the tail's drain under the pair's middle source
    pair_column = floor.centred(pair_row, columns)
    pair_tails = [pin.column for pin in templates.rows[pair_row.cellname].pins
                  if pin.net == "tail" and pin.kind == "terminal"]
    tail_drains = [pin.column for pin in templates.rows[tail_row.cellname].pins if pin.net == "tail"]
    middle = pair_tails[len(pair_tails) // 2] + pair_column
    tail_column = middle - tail_drains[len(tail_drains) // 2]

    bottom = floor.stack(ptap)
    tail_placed = floor.stack(tail_row, tail_column)
    pair_placed = floor.stack(pair_row, pair_column)
    mirror_placed = floor.stack(mirror_row, floor.centred(mirror_row, columns))
    top = floor.stack(ntap)

    # rails
    floor.drop(tail_placed, "VSS", bottom)
    floor.drop(mirror_placed, "VDD", top)

    # tail
    floor.track(tail_placed, 0, "tail")
    floor.join("tail", middle, tail_placed, pair_placed)
    floor.track(pair_placed, 0, "tail")
    vbn = floor.track(tail_placed, 1, "VBN")

    # inputs
    inp = floor.track(pair_placed, 3, "INP")
    inn = floor.track(pair_placed, 4, "INN")

    # mirror node and output, each up a free column
    lower = {"mir": pair_placed.track + pair_placed.local_track(1, floor.pitch),
             "OUT": pair_placed.track + pair_placed.local_track(2, floor.pitch)}
    upper = {"mir": mirror_placed.track + mirror_placed.local_track(1, floor.pitch),
             "OUT": mirror_placed.track + mirror_placed.local_track(0, floor.pitch)}
    risers = {}
    for net in ("mir", "OUT"):
        stubs = floor.covering(pair_placed, net, pair_placed.local_track(1 if net == "mir" else 2, floor.pitch))
        near = stubs[len(stubs) // 2]
        risers[net] = floor.free_column(near, lower[net], upper[net], exclude=risers.values())
    floor.track(pair_placed, 1, "mir", extra=[risers["mir"]])
    floor.track(pair_placed, 2, "OUT", extra=[risers["OUT"]])
    floor.track(mirror_placed, 1, "mir", extra=[risers["mir"]])
    out = floor.track(mirror_placed, 0, "OUT", extra=[risers["OUT"]])
    for net in ("mir", "OUT"):
        floor.riser(net, risers[net], lower[net], upper[net])

    # ports
    for net, track, placed in (("VBN", vbn, tail_placed), ("INP", inp, pair_placed), ("INN", inn, pair_placed),
                               ("OUT", out, mirror_placed)):
        span = floor.covering(placed, net, track - placed.track)
        floor.port(net, span[0], span[-1], track)
    floor.rail_port("VSS", bottom)
    floor.rail_port("VDD", top)
    return floor


def build(sizes, path, technology=None):
    floor = place(sizes, technology)
    return export.write_gds(floor.design, floor.templates, Path(path))
