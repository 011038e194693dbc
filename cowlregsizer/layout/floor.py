from dataclasses import dataclass

from laygo2.object.physical import Pin

from cowlregsizer.layout import technology as technology_module


@dataclass
class Metal:
    net: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int


@dataclass
class Placed:
    name: str
    row: object
    column: int
    track: int
    instance: object

    def pins(self, net=None):
        return [pin for pin in self.row.pins if net is None or pin.net == net]

    def column_of(self, pin):
        return self.column + pin.column

    def local_track(self, number, pitch):
        return (int(self.row.tracks[number].y) - pitch // 2) // pitch


class Floor:
    """Rows stacked bottom to top on the placement grid, joined by met2 tracks and met1 risers."""

    def __init__(self, name, technology):
        self.technology = technology
        self.templates = technology_module.load_templates(technology)
        grids = technology_module.load_grids(technology)
        self.placement = grids["placement"]
        self.routing = grids["routing"]
        self.design = technology_module.new_design(name)
        self.pitch = technology.field("grid.track_pitch")
        self.column_pitch = technology.field("grid.column_pitch")
        self.met1_half = technology.field("grid.met1_width") // 2
        self.met2_half = technology.field("grid.met2_width") // 2
        self.end = technology.field("rules.via1_size") // 2 + technology.field("rules.met1_via1_enclosure_end")
        # met2 shares met1's spacing of 0.14 um
        self.space = technology.field("rules.met1_space")
        self.rows = {}
        self.top = 0
        self.width = 0
        self.metals = []

    # placement

    def stack(self, template, column=0):
        """Place a drawn row on top of the stack, its left edge at a column."""
        name = template.cellname
        row = self.templates.rows[name]
        if row.height % self.pitch or row.width % self.column_pitch:
            raise ValueError(f"{name}: {row.width} by {row.height} nm is not a whole number of grid pitches")
        instance = template.generate(name=f"I_{name}")
        self.design.place(inst=instance, grid=self.placement, mn=[column, self.top])
        placed = Placed(name, row, column, self.top, instance)
        self.rows[name] = placed
        for pin in row.pins:
            x0, y0, x1, y1 = (int(value) for value in pin.rect)
            self.metals.append(Metal(pin.net, pin.layer, x0 + column * self.column_pitch, y0 + self.top * self.pitch,
                                     x1 + column * self.column_pitch, y1 + self.top * self.pitch))
        self.top += row.height // self.pitch
        self.width = max(self.width, column + row.width // self.column_pitch)
        return placed

    def centred(self, template, width_columns):
        """Column offset that centres a template in a stack of a given width."""
        columns = self.templates.rows[template.cellname].width // self.column_pitch
        return (width_columns - columns) // 2

    # geometry bookkeeping

    def x(self, column):
        return column * self.column_pitch + self.column_pitch // 2

    def y(self, track):
        return track * self.pitch + self.pitch // 2

    def _claim(self, metal):
        for other in self.metals:
            if other.layer != metal.layer or other.net == metal.net:
                continue
            apart_x = metal.x0 >= other.x1 + self.space or other.x0 >= metal.x1 + self.space
            apart_y = metal.y0 >= other.y1 + self.space or other.y0 >= metal.y1 + self.space
            if not (apart_x or apart_y):
                raise ValueError(f"{self.design.name}: {metal.layer} of {metal.net} at "
                                 f"({metal.x0}, {metal.y0}, {metal.x1}, {metal.y1}) meets {other.net}")
        self.metals.append(metal)

    def _via(self, net, column, track):
        x, y = self.x(column), self.y(track)
        self._claim(Metal(net, "met1", x - self.met1_half, y - self.end, x + self.met1_half, y + self.end))
        self._claim(Metal(net, "met2", x - self.end, y - self.met2_half, x + self.end, y + self.met2_half))
        self.design.via(grid=self.routing, mn=[column, track])

    def covering(self, placed, net, local_track):
        """Columns whose stubs of a net in a row reach a track of that row."""
        y = self.y(local_track)
        return sorted(placed.column_of(pin) for pin in placed.pins(net) if pin.rect[1] <= y <= pin.rect[3])

    # routing

    def track(self, placed, number, net, extra=()):
        """A met2 wire on a row's numbered track, with a via on every stub of the net that reaches it."""
        local = placed.local_track(number, self.pitch)
        columns = self.covering(placed, net, local)
        if not columns:
            raise ValueError(f"{placed.name}: no stub of {net} reaches track {number}")
        track = placed.track + local
        span = sorted(set(columns) | set(extra))
        x0, x1 = self.x(span[0]) - self.end, self.x(span[-1]) + self.end
        self._claim(Metal(net, "met2", x0, self.y(track) - self.met2_half, x1, self.y(track) + self.met2_half))
        if span[0] != span[-1]:
            self.design.route(grid=self.routing, mn=[[span[0], track], [span[-1], track]])
        for column in columns:
            self._via(net, column, track)
        return track

    def riser(self, net, column, bottom, top, vias=(True, True)):
        """A met1 wire up one column between two absolute tracks, with a via at each end asked for."""
        x = self.x(column)
        self._claim(Metal(net, "met1", x - self.met1_half, self.y(bottom) - self.end,
                          x + self.met1_half, self.y(top) + self.end))
        self.design.route(grid=self.routing, mn=[[column, bottom], [column, top]])
        for track, via in zip((bottom, top), vias):
            if via:
                self._via(net, column, track)

    def free_column(self, near, bottom, top, exclude=()):
        """The column nearest to a given one where a met1 riser between two tracks meets no other metal."""
        y0, y1 = self.y(bottom) - self.end - self.space, self.y(top) + self.end + self.space
        for step in range(self.width + 1):
            for column in (near - step, near + step):
                if column < 0 or column >= self.width or column in exclude:
                    continue
                x = self.x(column)
                if not any(metal.layer == "met1" and metal.x0 < x + self.met1_half + self.space
                           and metal.x1 > x - self.met1_half - self.space and metal.y0 < y1 and metal.y1 > y0
                           for metal in self.metals):
                    return column
        raise ValueError(f"{self.design.name}: no free column for a riser from track {bottom} to {top}")

    def drop(self, placed, net, rail):
        """Every diffusion stub of a net in a row joined in met1 to a tap row's rail in the same column."""
        below = rail.track < placed.track
        rail_track = rail.track + rail.row.height // self.pitch - 1 if below else rail.track
        for pin in placed.pins(net):
            if pin.kind == "gate":
                continue
            stub = self.bottom_track(placed, pin) if below else self.top_track(placed, pin)
            self.riser(net, placed.column_of(pin), min(rail_track, stub), max(rail_track, stub), vias=(False, False))

    def bottom_track(self, placed, pin):
        return placed.track + -(-(int(pin.rect[1]) - self.pitch // 2) // self.pitch)

    def top_track(self, placed, pin):
        return placed.track + (int(pin.rect[3]) - self.pitch // 2) // self.pitch

    def join(self, net, column, lower, upper):
        """A met1 wire between a stub of a lower row and the stub above it in the same column."""
        low = [pin for pin in lower.pins(net) if lower.column_of(pin) == column]
        high = [pin for pin in upper.pins(net) if upper.column_of(pin) == column]
        if not low or not high:
            raise ValueError(f"{self.design.name}: {net} has no stub in column {column} of both "
                             f"{lower.name} and {upper.name}")
        self.riser(net, column, self.top_track(lower, low[0]), self.bottom_track(upper, high[0]),
                   vias=(False, False))

    # ports

    def port(self, net, column0, column1, track):
        """A met2 pin with its label over part of a routed track."""
        self.design.pin(name=net, grid=self.routing, mn=[[column0, track], [column1, track]], netname=net)

    def rail_port(self, net, placed):
        """A met1 pin with its label over a tap row's rail."""
        pin = placed.pins(net)[0]
        x0, y0, x1, y1 = (int(value) for value in pin.rect)
        dx, dy = placed.column * self.column_pitch, placed.track * self.pitch
        self.design.append(Pin(xy=[[x0 + dx, y0 + dy], [x1 + dx, y1 + dy]], layer=["met1", "pin"],
                               netname=net, name=net))


def finger_order(instance):
    """Gates as (kind, net) and diffusion nets of a placed row, left to right, read from the instance's pins."""
    pins = sorted(instance.pins.items(), key=lambda item: (item[1].xy[0][0] + item[1].xy[1][0]) / 2)
    gates, terminals = [], []
    for name, pin in pins:
        kind = name.split("_")[-2]
        if kind in ("gate", "dummy"):
            gates.append((kind, pin.netname))
        else:
            terminals.append(pin.netname)
    return gates, terminals
