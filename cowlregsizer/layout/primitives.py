from dataclasses import dataclass

import klayout.db as kdb

DEVICES = {"nfet_01v8_lvt": "nmos", "pfet_01v8_lvt": "pmos"}
TAPS = ("ptap", "ntap")


@dataclass
class Pin:
    net: str
    layer: str
    rect: tuple
    column: int | None
    kind: str


@dataclass
class Track:
    y: int
    kinds: tuple


@dataclass
class Row:
    cell: kdb.Cell
    width: int
    height: int
    pins: list
    columns: list
    tracks: list


class _Canvas:
    def __init__(self, layout, tech, name):
        if round(layout.dbu, 6) != 0.001:
            raise ValueError(f"{name}: layout dbu is {layout.dbu} um, drawing needs 0.001 um")
        if layout.has_cell(name):
            raise ValueError(f"{name}: a cell of that name is already drawn")
        self.layout = layout
        self.layers = tech["layers"]
        self.step = int(tech["rules"]["manufacturing_grid"])
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        corners = [int(value) for value in (x0, y0, x1, y1)]
        if any(value % self.step for value in corners):
            raise ValueError(f"{self.cell.name}: {layer} box {corners} is off the {self.step} nm grid")
        number, datatype = self.layers[layer]
        self.cell.shapes(self.layout.layer(int(number), int(datatype))).insert(kdb.Box(*corners))


class _Grid:
    def __init__(self, tech):
        grid = tech["grid"]
        rules = tech["rules"]
        self.step = int(rules["manufacturing_grid"])
        self.column_pitch = int(grid["column_pitch"])
        self.track_pitch = int(grid["track_pitch"])
        self.met1_width = int(grid["met1_width"])
        self.met2_width = int(grid["met2_width"])

        # how far a stub must run past a track line to hold a via1 there
        self.reach = int(rules["via1_size"]) // 2 + int(rules["met1_via1_enclosure_end"])
        self.clearance = int(rules["met1_space"])

    def x(self, column):
        return self.column_pitch // 2 + column * self.column_pitch

    def y(self, track):
        return self.track_pitch // 2 + track * self.track_pitch

    def up(self, value):
        return -(-int(value) // self.step) * self.step

    def down(self, value):
        return int(value) // self.step * self.step

    def first_track_above(self, floor):
        track = 0
        while self.y(track) < floor:
            track += 1
        return track


def _cuts(low, high, size, space, step):
    if high - low < size:
        return []
    count = (high - low - size) // (size + space) + 1
    span = count * size + (count - 1) * space
    start = low + (high - low - span) // 2 // step * step
    return [start + index * (size + space) for index in range(count)]


def draw_via1(layout, tech, name="via1"):
    if layout.has_cell(name):
        return layout.cell(name)
    rules = tech["rules"]
    grid = _Grid(tech)
    canvas = _Canvas(layout, tech, name)
    half = int(rules["via1_size"]) // 2

    canvas.box("via", -half, -half, half, half)

    met1_x = max(half + int(rules["met1_via1_enclosure"]), grid.met1_width // 2)
    met1_y = half + int(rules["met1_via1_enclosure_end"])
    canvas.box("met1", -met1_x, -met1_y, met1_x, met1_y)

    met2_x = half + int(rules["met2_via1_enclosure_end"])
    met2_y = max(half + int(rules["met2_via1_enclosure"]), grid.met2_width // 2)
    canvas.box("met2", -met2_x, -met2_y, met2_x, met2_y)
    return canvas.cell


def draw_mos_row(layout, tech, name, device, finger_width, length, gates, terminals, rail,
                 gate_tracks, diff_tracks):
    if device not in DEVICES:
        raise ValueError(f"{name}: {device} has no drawn template (only {', '.join(DEVICES)})")
    polarity = DEVICES[device]
    rules = {key: int(value) for key, value in tech["rules"].items()}
    grid = _Grid(tech)
    finger_width = int(finger_width)
    length = int(length)
    gate_tracks = int(gate_tracks)
    diff_tracks = int(diff_tracks)
    gates = list(gates)
    terminals = list(terminals)

    # arguments
    if not gates or len(terminals) != len(gates) + 1:
        raise ValueError(f"{name}: {len(gates)} gates need {len(gates) + 1} terminals, got {len(terminals)}")
    if length < rules["pfet_length_min"]:
        raise ValueError(f"{name}: L of {length} nm is under {rules['pfet_length_min']} nm")
    if finger_width < rules["mos_width_min"]:
        raise ValueError(f"{name}: finger width of {finger_width} nm is under {rules['mos_width_min']} nm")
    if length % grid.step or finger_width % grid.step:
        raise ValueError(f"{name}: W {finger_width} nm and L {length} nm must be on the {grid.step} nm grid")
    if gate_tracks < 1 or diff_tracks < 1:
        raise ValueError(f"{name}: needs at least one gate track and one diffusion track")

    licon = rules["licon_size"]
    licon_half = licon // 2

    # finger pitch
    poly_left = grid.down(length / 2)
    poly_right = length - poly_left
    contact_reach = licon_half + rules["licon_poly_space"]
    half_pitch_columns = 1
    while half_pitch_columns * grid.column_pitch < poly_right + contact_reach:
        half_pitch_columns += 1
    fingers = len(gates) + 2

    # columns, with one empty column at each side
    diff_columns = [1 + 2 * half_pitch_columns * index for index in range(fingers + 1)]
    gate_columns = [column + half_pitch_columns for column in diff_columns[:-1]]
    diff_nets = [rail] + terminals + [rail]
    diff_kinds = ["rail"] + ["terminal"] * len(terminals) + ["rail"]
    gate_nets = [rail] + gates + [rail]
    gate_kinds = ["dummy"] + ["gate"] * len(gates) + ["dummy"]
    width = (diff_columns[-1] + 2) * grid.column_pitch

    # diffusion tracks
    via_half = rules["via1_size"] // 2
    first = grid.first_track_above(grid.clearance + grid.reach)
    diff_ys = [grid.y(first + index) for index in range(diff_tracks)]
    bottom = grid.up(max(rules["nwell_ndiff_space"], rules["nwell_pdiff_enclosure"], rules["lvtn_gate_enclosure"],
                         rules["diff_tap_space"] / 2, rules["poly_space"] / 2 + rules["poly_endcap"]))
    centred = grid.down((diff_ys[0] + diff_ys[-1] - finger_width) / 2)
    diff_y0 = min(max(centred, bottom), diff_ys[0] - via_half)
    diff_y1 = diff_y0 + finger_width
    if diff_y0 < bottom or diff_y1 < diff_ys[-1] + via_half:
        raise ValueError(f"{name}: finger width of {finger_width} nm cannot hold {diff_tracks} diffusion tracks")

    # gate heads
    head_space = max(rules["licon_diff_space"], rules["npc_gate_space"] + rules["npc_licon_enclosure"])
    if polarity == "pmos":
        head_space = max(head_space, rules["licon_pdiff_space"],
                         rules["psdm_diff_enclosure"] + rules["psdm_licon_space"])
    head = max(grid.first_track_above(diff_y1 + head_space + licon_half), first + diff_tracks)
    gate_ys = [grid.y(head + index) for index in range(gate_tracks)]
    head_y = gate_ys[0]
    stub_top = gate_ys[-1] + grid.reach
    height = -(-(stub_top + grid.clearance) // grid.track_pitch) * grid.track_pitch

    canvas = _Canvas(layout, tech, name)
    pins = []
    stub_half = grid.met1_width // 2
    li_end = rules["li_licon_enclosure_end"]
    mcon = rules["mcon_size"]

    # implants and well
    canvas.box("lvtn", 0, 0, width, height)
    if polarity == "nmos":
        canvas.box("nsdm", 0, 0, width, height)
    else:
        canvas.box("psdm", 0, 0, width, diff_y1 + rules["psdm_diff_enclosure"])
        canvas.box("nwell", 0, 0, width, height)

    # diffusion
    diff_margin = licon_half + rules["diff_licon_enclosure"]
    canvas.box("diff", grid.x(diff_columns[0]) - diff_margin, diff_y0,
               grid.x(diff_columns[-1]) + diff_margin, diff_y1)

    # source and drain columns
    licon_ys = _cuts(diff_y0 + rules["diff_licon_enclosure"], diff_y1 - rules["diff_licon_enclosure"],
                     licon, rules["licon_space"], grid.step)
    li_y0 = licon_ys[0] - li_end
    li_y1 = licon_ys[-1] + licon + li_end
    stub_y0 = diff_ys[0] - grid.reach
    mcon_ys = _cuts(max(li_y0, stub_y0 + rules["met1_mcon_enclosure_end"]),
                    min(li_y1, stub_top - rules["met1_mcon_enclosure_end"]), mcon, rules["mcon_space"], grid.step)
    if not mcon_ys:
        raise ValueError(f"{name}: no room for an mcon between the diffusion contacts and the stubs")
    for column, net, kind in zip(diff_columns, diff_nets, diff_kinds):
        x = grid.x(column)
        for y in licon_ys:
            canvas.box("licon", x - licon_half, y, x + licon_half, y + licon)
        canvas.box("li1", x - licon_half, li_y0, x + licon_half, li_y1)
        for y in mcon_ys:
            canvas.box("mcon", x - licon_half, y, x + licon_half, y + mcon)
        rect = (x - stub_half, stub_y0, x + stub_half, stub_top)
        canvas.box("met1", *rect)
        pins.append(Pin(net, "met1", rect, column, kind))

    # gate fingers and heads
    poly_bottom = diff_y0 - rules["poly_endcap"]
    poly_top = head_y + licon_half + rules["poly_licon_enclosure_end"]
    for column, net, kind in zip(gate_columns, gate_nets, gate_kinds):
        x = grid.x(column)
        canvas.box("poly", x - poly_left, poly_bottom, x + poly_right, poly_top)
        canvas.box("licon", x - licon_half, head_y - licon_half, x + licon_half, head_y + licon_half)
        canvas.box("li1", x - licon_half, head_y - licon_half - li_end, x + licon_half, head_y + licon_half + li_end)
        canvas.box("mcon", x - licon_half, head_y - licon_half, x + licon_half, head_y + licon_half)
        rect = (x - stub_half, stub_y0 if kind == "dummy" else gate_ys[0] - grid.reach, x + stub_half, stub_top)
        canvas.box("met1", *rect)
        pins.append(Pin(net, "met1", rect, column, kind))

    npc_margin = licon_half + rules["npc_licon_enclosure"]
    canvas.box("npc", grid.x(gate_columns[0]) - npc_margin, head_y - npc_margin,
               grid.x(gate_columns[-1]) + npc_margin, head_y + npc_margin)

    # dummy ties in li, so the met1 columns stay free for routing
    for outer, dummy in ((diff_columns[0], gate_columns[0]), (diff_columns[-1], gate_columns[-1])):
        x_outer = grid.x(outer)
        x_dummy = grid.x(dummy)
        canvas.box("li1", x_outer - licon_half, li_y0, x_outer + licon_half, head_y + licon_half)
        canvas.box("li1", min(x_outer, x_dummy) - licon_half, head_y - licon_half,
                   max(x_outer, x_dummy) + licon_half, head_y + licon_half)

    pins.sort(key=lambda pin: pin.column)
    tracks = [Track(y, ("terminal", "dummy", "rail")) for y in diff_ys]
    tracks += [Track(y, ("terminal", "gate", "dummy", "rail")) for y in gate_ys]
    return Row(canvas.cell, width, height, pins, [grid.x(pin.column) for pin in pins], tracks)


def draw_tap_row(layout, tech, name, kind, columns, net, tracks):
    if kind not in TAPS:
        raise ValueError(f"{name}: tap kind {kind} is neither ptap nor ntap")
    rules = {key: int(value) for key, value in tech["rules"].items()}
    grid = _Grid(tech)
    columns = int(columns)
    tracks = int(tracks)
    width = columns * grid.column_pitch
    height = tracks * grid.track_pitch
    licon = rules["licon_size"]

    # the strip keeps clear of every edge, as the well may stop there
    margin = grid.up(max(rules["nwell_tap_enclosure"], rules["nwell_ptap_space"], rules["diff_tap_space"] / 2))
    tap = (margin, margin, width - margin, height - margin)
    licon_xs = _cuts(tap[0] + rules["tap_licon_enclosure_end"], tap[2] - rules["tap_licon_enclosure_end"],
                     licon, rules["licon_space"], grid.step)
    licon_ys = _cuts(tap[1] + rules["tap_licon_enclosure"], tap[3] - rules["tap_licon_enclosure"],
                     licon, rules["licon_space"], grid.step)
    if not licon_xs or not licon_ys:
        raise ValueError(f"{name}: {columns} columns by {tracks} tracks is too small for a contacted tap")

    canvas = _Canvas(layout, tech, name)

    # implant and well
    canvas.box("psdm" if kind == "ptap" else "nsdm", 0, 0, width, height)
    if kind == "ntap":
        canvas.box("nwell", 0, 0, width, height)

    # tap and contacts
    canvas.box("tap", *tap)
    for x in licon_xs:
        for y in licon_ys:
            canvas.box("licon", x, y, x + licon, y + licon)
    li = (licon_xs[0] - rules["li_licon_enclosure_end"], licon_ys[0],
          licon_xs[-1] + licon + rules["li_licon_enclosure_end"], licon_ys[-1] + licon)
    canvas.box("li1", *li)

    # rail
    via_half = rules["via1_size"] // 2
    rail = (grid.x(0) - grid.met1_width // 2, grid.y(0) - via_half - rules["met1_via1_enclosure"],
            grid.x(columns - 1) + grid.met1_width // 2, grid.y(tracks - 1) + via_half + rules["met1_via1_enclosure"])
    canvas.box("met1", *rail)
    mcon = rules["mcon_size"]
    mcon_xs = _cuts(max(li[0], rail[0] + rules["met1_mcon_enclosure_end"]),
                    min(li[2], rail[2] - rules["met1_mcon_enclosure_end"]), mcon, rules["mcon_space"], grid.step)
    mcon_ys = _cuts(max(li[1], rail[1] + rules["met1_mcon_enclosure"]),
                    min(li[3], rail[3] - rules["met1_mcon_enclosure"]), mcon, rules["mcon_space"], grid.step)
    for x in mcon_xs:
        for y in mcon_ys:
            canvas.box("mcon", x, y, x + mcon, y + mcon)

    pins = [Pin(net, "met1", rail, None, "rail")]
    track_list = [Track(grid.y(index), ("rail",)) for index in range(tracks)]
    return Row(canvas.cell, width, height, pins, [grid.x(index) for index in range(columns)], track_list)
