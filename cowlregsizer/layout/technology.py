from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Pin
from laygo2.object.template import NativeInstanceTemplate

from cowlregsizer import InputError, kit, read_mapping
from cowlregsizer.layout import primitives

TECHNOLOGY = Path(__file__).with_name("tech.yaml")
LIBRARY = "cowlregsizer"


class Technology:
    def __init__(self, data, path):
        self.data = data
        self.path = Path(path)
        self.grid = data["grid"]
        self.layers = data["layers"]

    def field(self, dotted):
        value = self.data
        for key in dotted.split("."):
            if not isinstance(value, dict) or key not in value:
                raise InputError(f"{self.path.name}: {dotted}: missing")
            value = value[key]
        return value

    def check_size(self, device, finger_width, length):
        sizes = self.field(f"templates.{device}")
        if finger_width not in sizes["finger_widths"]:
            raise InputError(f"{self.path.name}: templates.{device}.finger_widths: no template of {finger_width} nm")
        if length not in sizes["lengths"]:
            raise InputError(f"{self.path.name}: templates.{device}.lengths: no template of {length} nm")


def load(path=TECHNOLOGY):
    path = Path(path)
    data = read_mapping(path, ("kit", "grid", "layers", "rules", "templates"))
    kit.resolve(data["kit"], f"{path.name}: kit")
    return Technology(data, path)


def _mapping(value):
    return CircularMapping([value], dtype=object)


def load_grids(technology):
    column = technology.field("grid.column_pitch")
    track = technology.field("grid.track_pitch")
    via = NativeInstanceTemplate(libname=LIBRARY, cellname="via1")

    placement = PlacementGrid(
        name="placement",
        vgrid=OneDimGrid(name="placement_x", scope=[0, column], elements=[0]),
        hgrid=OneDimGrid(name="placement_y", scope=[0, track], elements=[0]),
    )

    vertical = technology.field("grid.met1_width")
    horizontal = technology.field("grid.met2_width")
    end = technology.field("rules.via1_size") // 2 + technology.field("rules.met1_via1_enclosure_end")
    routing = RoutingGrid(
        name="met1_met2",
        vgrid=OneDimGrid(name="columns", scope=[0, column], elements=[column // 2]),
        hgrid=OneDimGrid(name="tracks", scope=[0, track], elements=[track // 2]),
        vwidth=CircularMapping([vertical]),
        hwidth=CircularMapping([horizontal]),
        vextension=CircularMapping([end]),
        hextension=CircularMapping([end]),
        vextension0=CircularMapping([end]),
        hextension0=CircularMapping([end]),
        vlayer=_mapping(["met1", "drawing"]),
        hlayer=_mapping(["met2", "drawing"]),
        pin_vlayer=_mapping(["met1", "pin"]),
        pin_hlayer=_mapping(["met2", "pin"]),
        viamap=CircularMappingArray(elements=[[via]], dtype=object),
        primary_grid="horizontal",
        xcolor=_mapping(None),
        ycolor=_mapping(None),
    )
    return {"placement": placement, "routing": routing}


def on_grid(grid, xy):
    """Abstract coordinates of a physical point, refusing a point between grid lines."""
    mn = grid.mn(np.asarray(xy, dtype=int))
    if any(value is None for value in mn):
        raise InputError(f"point ({xy[0]}, {xy[1]}) nm is off the {grid.name} grid")
    return np.array([int(value) for value in mn])


class Templates:
    """Drawn cells in one klayout.db layout, each wrapped as a laygo2 template."""

    def __init__(self, technology):
        self.technology = technology
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.rows = {}
        self.via_cell = primitives.draw_via1(self.layout, technology.data)

    def _wrap(self, name, row):
        pins = {}
        for index, pin in enumerate(row.pins):
            x0, y0, x1, y1 = (int(value) for value in pin.rect)
            pins[f"{pin.net}_{pin.kind}_{index}"] = Pin(
                xy=[[x0, y0], [x1, y1]], layer=[pin.layer, "drawing"], netname=pin.net)
        self.rows[name] = row
        return NativeInstanceTemplate(libname=LIBRARY, cellname=name,
                                      bbox=[[0, 0], [int(row.width), int(row.height)]], pins=pins)

    def mos_row(self, name, device, finger_width, length, gates, terminals, rail, gate_tracks, diff_tracks):
        self.technology.check_size(device, finger_width, length)
        row = primitives.draw_mos_row(self.layout, self.technology.data, name, device, finger_width, length,
                                      gates, terminals, rail, gate_tracks, diff_tracks)
        return self._wrap(name, row)

    def tap_row(self, name, kind, columns, net, tracks):
        row = primitives.draw_tap_row(self.layout, self.technology.data, name, kind, columns, net, tracks)
        return self._wrap(name, row)


def load_templates(technology):
    return Templates(technology)


def new_design(name):
    return Design(name=name, libname=LIBRARY)
