import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[0:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

output = globals().get("output", "build/layout/slice.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("slice")

layers = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "psd": (14, 0),
    "m1": (8, 0), "m1_pin": (8, 2), "m1_text": (8, 25), "via1": (19, 0),
    "m2": (10, 0), "m2_pin": (10, 2), "m2_text": (10, 25), "via2": (29, 0),
    "m3": (30, 0),
}

# vertical plan of the 10 um pitch
height = 10.0
nmos_bottom = 1.50
pmos_top = 8.45
nwell_bottom = 6.30
lower = {1: 1.65, 2: 2.10, 3: 2.55}
channel = {3: 2.97, 4: 3.39, 5: 3.81, 6: 4.23, 7: 4.65, 8: 5.07, 9: 5.49, 10: 5.91, 11: 6.33, 12: 6.75}
upper = {1: 7.60, 2: 8.30}
gap = 0.45


def layer(name):
    return layout.layer(*layers[name])


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, y, x1, x2, end=0.145):
    rect(name, min(x1, x2) - end, y - 0.1, max(x1, x2) + end, y + 0.1)


def vwire(name, x, y1, y2, end=0.145, width=0.2):
    rect(name, x - width / 2, min(y1, y2) - end, x + width / 2, max(y1, y2) + end)


def via1(x, y):
    # the metal1 pad alone meets the minimum area, for short strips
    rect("m1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def via2(x, y):
    rect("m2", x - 0.145, y - 0.1, x + 0.145, y + 0.1)
    rect("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect("m3", x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def jog(spine, strip, y):
    # metal3 spine down to a strip; a short landing is widened to the metal2 minimum area
    via2(spine, y)
    via1(strip, y)
    hwire("m2", y, spine, strip)
    if abs(spine - strip) < 0.4:
        middle = round((spine + strip) / 2 / 0.005) * 0.005
        rect("m2", middle - 0.31, y - 0.12, middle + 0.31, y + 0.12)


def label(name, text, x, y, pin=None):
    top.shapes(layer(name + "_text")).insert(pya.DText(text, pya.DTrans(x, y)))
    if pin:
        rect(name + "_pin", *pin)


def device(kind, w, l, x, ng=1, flip=False):
    # strips come back in the PCell's order, source first; flip mirrors the device left to right
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    active = cell.dbbox_per_layer(layer("activ"))
    strips = sorted({round((s.dbox.left + s.dbox.right) / 2, 3) for s in cell.shapes(layer("m1")).each()})
    gates = sorted({(s.dbox.left, s.dbox.right) for s in cell.shapes(layer("poly")).each()})
    centre = (active.left + active.right) / 2
    dy = nmos_bottom - active.bottom if kind == "nmos" else pmos_top - active.top
    if flip:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, x + centre, dy)))
        def place(u):
            return x + centre - u
    else:
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - centre, dy)))
        def place(u):
            return x - centre + u
    return {
        "kind": kind, "x": x, "strips": [place(u) for u in strips],
        "gates": [sorted((place(a), place(b))) for a, b in gates],
        "bottom": active.bottom + dy, "top": active.top + dy,
    }


def gate(dev, x=None):
    # poly bar over the finger ends, 0.3 um pad, contact 0.25 um off the active
    side = 1 if dev["kind"] == "nmos" else -1
    edge = dev["top"] if side > 0 else dev["bottom"]
    centre = edge + side * 0.33
    x = dev["x"] if x is None else x
    left = min([a for a, b in dev["gates"]] + [x - 0.15])
    right = max([b for a, b in dev["gates"]] + [x + 0.15])
    rect("poly", left, edge + side * 0.1, right, centre)
    rect("poly", x - 0.15, centre - 0.15, x + 0.15, centre + 0.15)
    rect("cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    rect("m1", x - 0.145, edge + side * 0.2, x + 0.145, edge + side * 0.52)
    return centre


def link(nmos=None, pmos=None, track=None, x=None):
    # gate riser on metal1 between the two pads, or from one pad to a channel track
    x = (nmos or pmos)["x"] if x is None else x
    ends = [gate(dev, x) for dev in (nmos, pmos) if dev]
    if track:
        ends.append(channel[track])
    vwire("m1", x, min(ends), max(ends), end=0.12, width=0.29)
    if track:
        via1(x, channel[track])
    return x


def supply(dev, *indices):
    for index in indices:
        x = dev["strips"][index]
        if dev["kind"] == "nmos":
            rect("m1", x - 0.08, 0.5, x + 0.08, dev["bottom"] + 0.1)
        else:
            rect("m1", x - 0.08, dev["top"] - 0.1, x + 0.08, height - 0.5)


def bridge(a, b, y1, y2):
    rect("m1", min(a, b) - 0.08, y1, max(a, b) + 0.08, y2)


def spine(x, y1, y2):
    via1(x, y1)
    via2(x, y1)
    rect("m2", x - 0.145, y1 - 0.25, x + 0.145, y1 + 0.25)
    vwire("m3", x, y1, y2)


class Row:
    def __init__(self, x):
        self.x = x

    def column(self, width, space=gap):
        centre = self.x + width / 2
        self.x += width + space
        return centre


row = Row(0.6)

# clock gate
x = row.column(0.87)
nand_clk = device("nmos", 0.5, 0.13, x)
nand_pclk = device("pmos", 0.2, 0.13, x)
x = row.column(0.81)
nand_en = device("nmos", 1.0, 0.13, x)
nand_pen = device("pmos", 0.3, 0.13, x, flip=True)
x = row.column(1.32)
drive_n = device("nmos", 0.8, 0.13, x)
drive_p = device("pmos", 2.5, 0.13, x, ng=2)

# comparator, mirrored about its axis: S+ S- R+ R- | clocked pair and latch | R+ R- S+ S-
# with a dummy at both ends of each group of four
row.x += 0.3
group_a = [device("nmos", 1.1, 0.22, row.column(0.9)) for _ in range(6)]
clock_p = device("nmos", 3, 0.17, row.column(1.4), ng=2)
# the gap between the latch halves leaves room for the equaliser above
latch_np = device("nmos", 3, 0.27, row.column(1.6, space=1.51), ng=2)
latch_nn = device("nmos", 3, 0.27, row.column(1.6), ng=2, flip=True)
clock_n = device("nmos", 3, 0.17, row.column(1.4), ng=2, flip=True)
group_b = [device("nmos", 1.1, 0.22, row.column(0.9), flip=True) for _ in range(6)]
axis = (latch_np["x"] + latch_nn["x"]) / 2
dummies = [group_a.pop(0), group_a.pop(), group_b.pop(0), group_b.pop()]
inputs = group_a + group_b
latch_pp = device("pmos", 3, 0.17, latch_np["x"], ng=2)
latch_pn = device("pmos", 3, 0.17, latch_nn["x"], ng=2, flip=True)
reset_n = device("pmos", 0.5, 0.13, clock_p["x"])
reset_p = device("pmos", 0.5, 0.13, clock_n["x"], flip=True)
equalise = device("pmos", 0.3, 0.13, axis)

# output latch columns: sense nands, set and reset, keepers, output inverters
row.x += 0.3
plan = {
    "a": (0.8, True, 0.4, False), "b": (0.8, True, 0.4, True),
    "c": (0.8, True, 0.4, False), "d": (0.8, True, 0.4, True),
    "e": (1.0, False, None, None), "f": (1.0, False, None, None),
    "g": (0.3, True, 0.3, True), "h": (0.3, True, 0.3, True),
    "j": (0.6, True, 1.2, True), "i": (0.6, True, 1.2, True),
}
columns = {}
for name, (wn, flip_n, wp, flip_p) in plan.items():
    x = row.column(0.81)
    columns[name] = (device("nmos", wn, 0.13, x, flip=flip_n),
                     device("pmos", wp, 0.13, x, flip=flip_p) if wp else None)
width = round(row.x - gap + 0.6, 2)

# wells, taps and rails
rect("nwell", 0, nwell_bottom, width, height)
rect("psd", 0.3, pmos_top - 1.8, width - 0.3, pmos_top + 0.3)
tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{width - 0.6:.2f}u", "l": "0.78u"})
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(0.3, 0.25)))
tap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{width - 0.6:.2f}u", "l": "0.78u"})
top.insert(pya.DCellInstArray(tap.cell_index(), pya.DTrans(0.3, 8.98)))
rect("m1", 0, 0, width, 1.0)
rect("m1", 0, height - 1.0, width, height)

# clock gate wiring
x_clk = link(nand_clk, nand_pclk, track=8)
rect("m2", 0, channel[8] - 0.1, x_clk, channel[8] + 0.1)
x_en = link(nand_en, nand_pen)
via1(x_en, upper[1])
supply(nand_clk, 0)
bridge(nand_clk["strips"][1], nand_en["strips"][0], nmos_bottom + 0.05, nmos_bottom + 0.3)
supply(nand_pclk, 0)
supply(nand_pen, 0)
bridge(nand_pclk["strips"][1], nand_pen["strips"][1], pmos_top - 0.28, pmos_top - 0.05)
clkb = nand_en["strips"][1]
spine(clkb, lower[1], upper[2])
jog(clkb, nand_pen["strips"][1], upper[2])
x_clkb = link(drive_n, drive_p, track=7)
via2(clkb, channel[7])
hwire("m2", channel[7], clkb, x_clkb)
supply(drive_n, 0)
supply(drive_p, 0, 2)
clkc = drive_n["strips"][1]
spine(clkc, lower[1], upper[2])
jog(clkc, drive_p["strips"][1], upper[2])
via2(clkc, channel[10])

# input pairs: sources to vss, drains on the two lower tracks, gates on four channel tracks
order = ["inp", "inn", "refp", "refn", "refp", "refn", "inp", "inn"]
drain_net = {"inp": "drainp", "refn": "drainp", "inn": "drainn", "refp": "drainn"}
gate_track = {"inp": 4, "refp": 5, "refn": 6, "inn": 7}


def drain_track(net, x):
    # the drain tracks change places at the axis, so that each is the mirror image of the other
    return lower[1] if (net == "drainp") == (x < axis) else lower[2]


for dev, net in zip(inputs, order):
    supply(dev, 0)
    strip = dev["strips"][1]
    via1(strip, drain_track(drain_net[net], strip))
    link(dev, track=gate_track[net])
for net, track in gate_track.items():
    ends = [dev["x"] for dev, name in zip(inputs, order) if name == net]
    hwire("m2", channel[track], min(ends), max(ends))
    label("m2", net, min(ends), channel[track],
          (min(ends) - 0.145, channel[track] - 0.1, min(ends) + 0.145, channel[track] + 0.1))

# drain crossing at the axis: drainn steps down on metal2, drainp steps up on metal3
start = inputs[0]["strips"][1]
end = inputs[-1]["strips"][1]
hop = 0.5
hwire("m2", lower[2], start, axis, end=0.145)
hwire("m2", lower[1], axis, end, end=0.145)
vwire("m2", axis, lower[1], lower[2], end=0.1)
hwire("m2", lower[1], start, axis - hop)
hwire("m2", lower[2], axis + hop, end)
via2(axis - hop, lower[1])
via2(axis + hop, lower[2])
vwire("m3", axis - hop, lower[1], lower[2])
hwire("m3", lower[2], axis - hop, axis + hop, end=0.1)

# dummies with every terminal on vss, gate contact between the device and the tap
for dummy in dummies:
    x = dummy["x"]
    y = dummy["bottom"] - 0.22
    rect("poly", dummy["gates"][0][0], y, dummy["gates"][0][1], dummy["bottom"] - 0.1)
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", min(dummy["strips"]) - 0.08, 0.5, max(dummy["strips"]) + 0.08, dummy["bottom"])

# clocked pair and latch, each half the mirror image of the other
# the latch gate pads sit over the inner source strips, so that each latch node rises on
# metal1 from the nmos middle strip straight to the pmos middle strip
for clock, latch_n, latch_p, reset, node_track, gate_node, strip in (
    (clock_p, latch_np, latch_pp, reset_n, 9, 11, equalise["strips"][0]),
    (clock_n, latch_nn, latch_pn, reset_p, 11, 9, equalise["strips"][1]),
):
    via1(clock["strips"][0], lower[1])
    via1(clock["strips"][2], lower[1])
    sources = [clock["strips"][1], latch_n["strips"][0], latch_n["strips"][2]]
    for source in sources:
        via1(source, lower[3])
    hwire("m2", lower[3], min(sources), max(sources))
    x = link(clock, track=10)
    node = latch_n["strips"][1]
    rect("m1", node - 0.08, latch_n["top"] - 0.1, node + 0.08, latch_p["bottom"] + 0.1)
    via1(node, channel[node_track])
    via1(node, upper[2])
    link(latch_n, latch_p, track=gate_node, x=latch_n["strips"][2])
    supply(latch_p, 0, 2)
    supply(reset, 0)
    via1(reset["strips"][1], upper[2])
    via1(strip, upper[2])
    hwire("m2", upper[2], reset["strips"][1], strip)
    link(pmos=reset, x=x, track=10)
link(pmos=equalise, track=10)
hwire("m2", channel[10], clkc, clock_n["x"])
label("m2", "clkc", axis, channel[10])

# output latch wiring
a, b, c, d = (columns[k] for k in "abcd")
e, f = columns["e"][0], columns["f"][0]
g, h, j, i = (columns[k] for k in "ghji")
hwire("m2", channel[9], latch_np["x"], c[0]["x"])
hwire("m2", channel[11], latch_np["x"], c[0]["x"])
label("m2", "outn", axis, channel[9])
label("m2", "outp", axis, channel[11])

# shields: vss under the input gate tracks and between them and outn, vdd above outp
outer = [dummies[0]["strips"][0], dummies[-1]["strips"][0]]
for x in outer:
    rect("m1", x - 0.08, nmos_bottom + 0.5, x + 0.08, channel[8])
    via1(x, channel[3])
    via1(x, channel[8])
hwire("m2", channel[3], outer[0], outer[1])
hwire("m2", channel[8], outer[0], c[0]["x"])
hwire("m2", channel[12], outer[0], c[0]["x"])
for riser in ((dummies[0]["x"] + dummies[1]["x"]) / 2, (dummies[-2]["x"] + dummies[-1]["x"]) / 2):
    rect("m1", riser - 0.08, channel[12], riser + 0.08, height - 0.5)
    via1(riser, channel[12])
hwire("m2", upper[1], x_en, b[0]["x"])
label("m2", "en", b[0]["x"], upper[1],
      (b[0]["x"] - 0.145, upper[1] - 0.1, b[0]["x"] + 0.145, upper[1] + 0.1))

for (n, p), (n2, p2), track, pulse in ((a, b, 11, 3), (c, d, 9, 4)):
    link(n, p, track=track)
    bridge(n["strips"][0], n2["strips"][1], nmos_bottom + 0.25, nmos_bottom + 0.45)
    bridge(p["strips"][1], p2["strips"][1], pmos_top - 0.3, pmos_top - 0.1)
    supply(n2, 0)
    supply(p, 0)
    supply(p2, 0)
    node = n["strips"][1]
    spine(node, lower[1], upper[2])
    jog(node, p["strips"][1], upper[2])
    via2(node, channel[pulse])
link(b[0], b[1])
via1(b[0]["x"], upper[1])

# the tied sense input: gate pad joined to the pmos source
link(d[0], d[1])
source = d[1]["strips"][0]
rect("m1", d[1]["x"], d[1]["bottom"] - 0.52, source + 0.08, d[1]["bottom"] - 0.2)
rect("m1", source - 0.08, d[1]["bottom"] - 0.52, source + 0.08, d[1]["bottom"])

for dev, track, out in ((e, 4, 5), (f, 3, 6)):
    link(dev, track=track)
    supply(dev, 0)
    node = dev["strips"][1]
    spine(node, lower[1], channel[out])
    via2(node, channel[out])
hwire("m2", channel[3], a[0]["strips"][1], f["x"])
hwire("m2", channel[4], c[0]["strips"][1], e["x"])

for (n, p), track, out in ((g, 6, 5), (h, 5, 6), (j, 6, None), (i, 5, 8)):
    link(n, p, track=track)
    supply(n, 0)
    supply(p, 0)
    node = n["strips"][1]
    spine(node, lower[1], upper[2])
    jog(node, p["strips"][1], upper[2])
    if out:
        via2(node, channel[out])
hwire("m2", channel[5], e["strips"][1], i[0]["x"])
hwire("m2", channel[6], f["strips"][1], j[0]["x"])
rect("m2", i[0]["strips"][1], channel[8] - 0.1, width, channel[8] + 0.1)

# ports
label("m1", "vss", width / 2, 0.5, (0, 0, width, 1.0))
label("m1", "vdd", width / 2, height - 0.5, (0, height - 1.0, width, height))
label("m2", "clk", 0.2, channel[8], (0, channel[8] - 0.1, 0.4, channel[8] + 0.1))
label("m2", "q", width - 0.2, channel[8], (width - 0.4, channel[8] - 0.1, width, channel[8] + 0.1))

os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"slice {width:.2f} x {height:.2f} um written to {output}")
