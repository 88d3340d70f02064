import os

import klayout.db as db

OUTPUT = os.environ.get("TIA_GDS", "build/layout/tia.gds")
PITCH = 1.85

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tia")

LAYERS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0), "pSD": (14, 0),
}


def layer(name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(device, params, x, y, mirror=False):
    cell = layout.create_cell(device, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(0, mirror, x, y)))


def via(bottom, upper, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": upper, "vn_columns": columns, "vn_rows": rows}
    place("via_stack", params, x, y)

    # The stack's inner pads are under the minimum metal area, so each gets a wider one.
    names = list(LAYERS)
    for name in names[names.index(bottom) + 1:names.index(upper)]:
        rect(name, x - 0.3, y - 0.13, x + 0.3, y + 0.13)


def label(name, text, x1, y1, x2, y2):
    pin = layer(name, 2)
    top.shapes(pin).insert(db.DBox(x1, y1, x2, y2))
    top.shapes(pin).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def net_label(metal, text, x, y):
    top.shapes(layer(metal, 25)).insert(db.DText(text, db.DTrans(x, y)))


class Npn:
    """An npn13G2 with nx emitters centred on x. A mirrored one has its collector rail below."""

    def __init__(self, nx, x, y, mirror=False):
        self.span = PITCH * (nx - 1)
        self.origin = x - self.span / 2
        self.x, self.y, self.mirror = x, y, mirror
        place("npn13G2", {"Nx": nx}, self.origin, y, mirror)

    def band(self, low, high):
        if self.mirror:
            return self.y - high, self.y - low
        return self.y + low, self.y + high

    def base(self):
        return (self.origin - 0.975, self.origin + self.span + 0.975) + self.band(-1.26, -1.02)

    def collector(self):
        return (self.origin - 0.925, self.origin + self.span + 0.925) + self.band(1.02, 1.46)

    def emitter(self):
        return (self.origin - 0.925, self.origin + self.span + 0.925) + self.band(-0.785, 0.77)

    def rail_y(self, box):
        return (box[2] + box[3]) / 2

    def emitter_to_base(self):
        # The emitter strap is stretched over the base rail and dropped onto it between the
        # fingers, which ties base and emitter inside the device's own footprint.
        x1, x2, y1, y2 = self.emitter()
        by1, by2 = self.base()[2:]
        rect("Metal2", x1, min(y1, by1), x2, max(y2, by2))
        for k in range(round(self.span / PITCH)):
            x = self.origin + PITCH * (k + 0.5)
            top.shapes(layout.layer(19, 0)).insert(db.DBox(x - 0.095, by1 + 0.025, x + 0.095, by2 - 0.025))


def rppd(w, l, x, y):
    """An rppd whose body runs up from (x, y); returns the centres of its lower and upper heads."""
    place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


# input pair and neutralisation, interleaved a b b a
pair_x = [-18.375, -6.125, 6.125, 18.375]
neut_x = [-21.15, -7.05, 7.05, 21.15]
pair = [Npn(4, x, 0.0) for x in pair_x]
neut = [Npn(5, x, -6.66, mirror=True) for x in neut_x]

# tail, followers, sinks
tail = [Npn(10, x, -14.22) for x in (-11.675, 11.675)]
follower_p = Npn(8, -15.95, 8.3)
drop = Npn(4, 0.0, 8.3)
follower_n = Npn(8, 15.95, 8.3)
sink_p = Npn(8, -15.95, 15.86, mirror=True)
sink_n = Npn(8, 15.95, 15.86, mirror=True)

# pair emitters: tail
x1, x2, y1, y2 = pair[0].emitter()
rect("Metal2", -25.55, y1, 25.55, y2)
for side in (-1, 1):
    via("Metal2", "Metal3", side * 25.3, 0.0)
    rect("Metal3", side * 25.05, 0.0, side * 25.55, -13.23)
    rect("Metal3", side * 25.55, -13.23, side * 20.25, -12.73)
    via("Metal1", "Metal3", side * 20.5, tail[0].rail_y(tail[0].collector()))
x1, x2, y1, y2 = tail[0].collector()
rect("Metal1", x2, y1, -x2, y2)

# neutralisation devices: base and emitter joined
for device in neut:
    device.emitter_to_base()

# inp: outer pair bases, inner neutralisation devices
inp_y1, inp_y2 = -4.15, -3.85
rect("Metal2", -31.55, inp_y1, 18.65, inp_y2)
for device in (pair[0], pair[3]):
    y = device.rail_y(device.base())
    via("Metal1", "Metal2", device.x, y)
    rect("Metal2", device.x - 0.25, y, device.x + 0.25, inp_y1)
for device in (neut[1], neut[2]):
    rect("Metal2", device.x - 0.25, inp_y2, device.x + 0.25, device.base()[3])

# inn: inner pair bases, outer neutralisation devices
inn_y1, inn_y2 = -2.4, -2.0
rect("Metal1", -24.5, inn_y1, 29.0, inn_y2)
for device in (pair[1], pair[2]):
    rect("Metal1", device.x - 0.25, inn_y1, device.x + 0.25, device.base()[3])
for side in (-1, 1):
    rect("Metal1", side * 24.5, inn_y2, side * 24.0, neut[0].base()[2])

# colp: outer collectors, tied over the pair on Metal3
for x in (-19.3, 19.3):
    via("Metal1", "Metal3", x, pair[0].rail_y(pair[0].collector()))
    via("Metal1", "Metal3", x, neut[0].rail_y(neut[0].collector()))
    rect("Metal3", x - 0.15, neut[0].rail_y(neut[0].collector()), x + 0.15, 2.7)
rect("Metal3", -19.45, 2.4, 19.45, 2.7)
rect("Metal3", -19.45, 2.4, -19.15, follower_p.rail_y(follower_p.base()))
via("Metal1", "Metal3", -19.3, follower_p.rail_y(follower_p.base()))

# coln: inner collectors, tied at the centre on Metal1
for device in (pair[1], neut[1]):
    x1, x2, y1, y2 = device.collector()
    rect("Metal1", x2, y1, -x2, y2)
for x in (-6.1, 6.1):
    via("Metal1", "Metal3", x, pair[1].rail_y(pair[1].collector()))
    via("Metal1", "Metal3", x, neut[1].rail_y(neut[1].collector()))
    rect("Metal3", x - 0.15, neut[1].rail_y(neut[1].collector()), x + 0.15, pair[1].rail_y(pair[1].collector()))
rect("Metal1", 9.0, pair[2].collector()[3], 9.5, follower_n.base()[3])

# collector loads to vcc
vcc_y1, vcc_y2 = 5.0, 5.6
rect("Metal4", -28.0, vcc_y1, 33.25, vcc_y2)
for side in (-1, 1):
    lower, upper = rppd(1.0, 1.3, side * 27.5 - 0.5, 5.58)
    via("Metal1", "Metal4", lower[0], lower[1])
    x1, x2, y1, y2 = follower_p.base()
    rect("Metal1", side * 29.98, y1, side * 8.5, y2)

# feedback resistors, p side left and n side right
for side in (-1, 1):
    x = side * 29.75 - 0.25
    lower, upper = rppd(0.5, 4.0, x, -3.73)
    rect("Metal1", x + 0.02, upper[1] - 0.15, x + 0.48, follower_p.base()[3])
    x = side * 31.25 - 0.25
    lower, upper = rppd(0.5, 14.0, x, -3.73)
    via("Metal1", "Metal2", upper[0], upper[1])
    rect("Metal2", upper[0], upper[1] - 0.2, side * 22.85, upper[1] + 0.2)
    rect("Metal2", side * 23.35, follower_p.emitter()[3] - 0.1, side * 22.85, upper[1] + 0.2)
for x in (-29.75, -31.25):
    via("Metal1", "Metal2", x, -4.01)
rect("Metal1", 28.7, -4.16, 31.48, -3.86)
rect("Metal1", 28.7, -4.16, 29.0, inn_y2)

# efcol and the drop device
via("Metal2", "Metal3", 0.0, 8.3)
rect("Metal3", -9.25, 8.05, 9.25, 8.55)
for side in (-1, 1):
    rect("Metal3", side * 9.0 - 0.25, 8.05, side * 9.0 + 0.25, follower_p.rail_y(follower_p.collector()))
    via("Metal1", "Metal3", side * 9.0, follower_p.rail_y(follower_p.collector()))
for box in (drop.base(), drop.collector()):
    via("Metal1", "Metal4", 0.0, drop.rail_y(box))
rect("Metal4", -0.3, vcc_y1, 0.3, drop.rail_y(drop.collector()) + 0.15)

# outputs to the sinks
for follower, sink in ((follower_p, sink_p), (follower_n, sink_n)):
    y = sink.rail_y(sink.collector())
    rect("Metal2", follower.x - 0.5, follower.emitter()[3], follower.x + 0.5, y + 0.15)
    via("Metal1", "Metal2", follower.x, y, columns=3)

# sink resistors and the upper ground rail
for sink in (sink_p, sink_n):
    lower, upper = rppd(8.0, 2.0, sink.x - 4.0, 20.0)
    for dx in (-2.5, 2.5):
        rect("Metal2", sink.x + dx - 0.5, sink.emitter()[2], sink.x + dx + 0.5, lower[1] + 0.15)
        via("Metal1", "Metal2", sink.x + dx, lower[1], columns=3)
    rect("pSD", sink.x - 4.2, sink.band(-3.33, -3.2)[0], sink.x + 4.2, 19.5)
rect("Metal1", -36.0, 22.13, 36.0, 22.8)

# vbn: sink and tail bases
x1, x2, y1, y2 = sink_p.base()
rect("Metal1", -34.3, y1, -x1, y2)
x1, x2, y1, y2 = tail[0].base()
rect("Metal1", -34.3, y1, -x1, y2)
via("Metal1", "Metal4", -34.0, sink_p.rail_y(sink_p.base()))
via("Metal1", "Metal4", -34.0, tail[0].rail_y(tail[0].base()))
rect("Metal4", -34.25, tail[0].rail_y(tail[0].base()), -33.75, sink_p.rail_y(sink_p.base()))

# tail resistors and the lower ground rail
for device in tail:
    lower, upper = rppd(10.0, 2.0, device.x - 5.0, -20.36)
    for dx in (-6.0, -2.0, 2.0, 6.0):
        rect("Metal2", device.x + dx - 0.5, device.emitter()[3], device.x + dx + 0.5, upper[1] - 0.15)
        via("Metal1", "Metal2", device.x + dx, upper[1], columns=3)
    rect("pSD", device.x - 5.2, -17.9, device.x + 5.2, device.band(-3.33, -3.2)[1])
rect("Metal1", -36.0, -21.3, 36.0, -20.49)
for y in (-20.9, 22.46):
    via("Metal1", "Metal3", -35.5, y)
rect("Metal3", -35.75, -20.9, -35.25, 22.46)

# substrate ties
for x in (-30.0, -4.0, 3.0, 29.0):
    place("ptap1", {"w": "1u", "l": "1u"}, x, 22.0)
for x in (-30.0, -1.0, 22.0):
    place("ptap1", {"w": "1u", "l": "1u"}, x, -21.6)

# dummy input, centred under the pair
place("cmim", {"w": "10u", "l": "9.9u"}, -10.6, -32.9)
place("cmim", {"w": "8.1u", "l": "8.1u"}, 2.9, -31.1)
rect("TopMetal1", -1.0, -29.0, 3.6, -25.0)
via("Metal4", "TopMetal1", 0.95, -27.0)
rect("Metal4", 0.7, -27.0, 1.2, inn_y1 + 0.2)
via("Metal1", "Metal4", 0.95, (inn_y1 + inn_y2) / 2)
rect("Metal5", -13.0, -28.0, -10.6, -26.0)
via("Metal1", "Metal5", -12.5, -27.0)
rect("Metal1", -12.8, -27.0, -12.2, -20.49)
rect("Metal5", 11.0, -28.0, 33.25, -26.0)
via("Metal4", "Metal5", 32.75, -27.0)
rect("Metal4", 32.25, -27.0, 33.25, vcc_y2)

# ports
label("Metal2", "inp", -2.0, inp_y1, 2.0, inp_y2)
label("Metal1", "inn", -3.0, inn_y1, -1.0, inn_y2)
label("Metal2", "outn", follower_p.x - 0.5, 11.0, follower_p.x + 0.5, 12.0)
label("Metal2", "outp", follower_n.x - 0.5, 11.0, follower_n.x + 0.5, 12.0)
label("Metal4", "vbn", -34.25, 0.0, -33.75, 1.0)
label("Metal4", "vcc", 20.0, vcc_y1, 22.0, vcc_y2)
label("Metal1", "gnd", -33.0, -21.3, -31.0, -20.49)

# inner nets that the benches probe
net_label("Metal3", "colp", 0.0, 2.55)
net_label("Metal1", "coln", 0.0, 1.24)
net_label("Metal2", "tail", 0.0, 0.0)
net_label("Metal3", "efcol", 4.0, 8.3)
net_label("Metal2", "tailsrc1", tail[0].x - 2.0, -16.5)
net_label("Metal2", "tailsrc2", tail[1].x - 2.0, -16.5)
net_label("Metal2", "sinkp", sink_p.x - 2.5, 18.0)
net_label("Metal2", "sinkn", sink_n.x - 2.5, 18.0)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
