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
switch_bottom = 4.60
nwell_bottom = 6.64
spine_low = 1.65
spine_high = 8.30
channel = {3: 2.97, 4: 3.39, 5: 3.81, 6: 4.23, 8: 5.07}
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


def stack(x, y):
    # metal1 up to metal3, on a metal2 pad wide enough for the minimum area
    via1(x, y)
    via2(x, y)
    rect("m2", x - 0.37, y - 0.1, x + 0.37, y + 0.1)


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
    dy = floor - active.bottom if kind == "nmos" else pmos_top - active.top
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


def link(nmos=None, pmos=None, y=None, x=None):
    # gate riser on metal1 between the two pads, or from one pad to a metal2 track at y
    x = (nmos or pmos)["x"] if x is None else x
    ends = [gate(dev, x) for dev in (nmos, pmos) if dev]
    if y is not None:
        ends.append(y)
    vwire("m1", x, min(ends), max(ends), end=0.12, width=0.29)
    if y is not None:
        via1(x, y)
    return x


def cross_gate(nmos, pmos, x):
    # the nmos and pmos gates of a latch half meet in one poly contact between the rows
    low = nmos["top"] + 0.1
    high = pmos["bottom"] - 0.1
    for dev, y1, y2 in ((nmos, low, low + 0.23), (pmos, high - 0.23, high)):
        left = min([a for a, b in dev["gates"]] + [x - 0.15])
        right = max([b for a, b in dev["gates"]] + [x + 0.15])
        rect("poly", left, y1, right, y2)
    rect("poly", x - 0.15, low, x + 0.15, high)
    centre = round((low + high) / 2 / 0.005) * 0.005
    rect("cont", x - 0.08, centre - 0.08, x + 0.08, centre + 0.08)
    return centre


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


# nmos rows: inputs and logic stand on the lower floor, the clocked pair and latch on the upper
floor = nmos_bottom
row = Row(0.6)

# clock gate
x = row.column(0.87)
nand_clk = device("nmos", 0.5, 0.13, x)
nand_pclk = device("pmos", 0.2, 0.13, x)
x = row.column(0.81)
nand_en = device("nmos", 1.0, 0.13, x)
nand_pen = device("pmos", 0.3, 0.13, x, flip=True)
# the driver's nmos stands on the upper floor, close below its pmos, to keep clkc short
x = row.column(1.32)
floor = switch_bottom
drive_n = device("nmos", 0.8, 0.13, x)
floor = nmos_bottom
drive_p = device("pmos", 2.5, 0.13, x, ng=2)

# input row S+ S- R+ R- R+ R- S+ S- between two dummies, drains turned away from the axis
row.x += 0.3
pairs = [device("nmos", 1.1, 0.22, row.column(0.9, space=0.21), flip=index < 5) for index in range(10)]
dummies = [pairs[0], pairs[-1]]
inputs = pairs[1:-1]
axis = (inputs[3]["x"] + inputs[4]["x"]) / 2
after_inputs = row.x

# clocked pair and latch above the inputs, centred on the same axis
floor = switch_bottom
row = Row(axis - 4.25)
clock_p = device("nmos", 3, 0.17, row.column(1.4), ng=2)
latch_np = device("nmos", 3, 0.27, row.column(1.6, space=1.6), ng=2)
latch_nn = device("nmos", 3, 0.27, row.column(1.6), ng=2, flip=True)
clock_n = device("nmos", 3, 0.17, row.column(1.4), ng=2, flip=True)
floor = nmos_bottom
latch_pp = device("pmos", 3, 0.17, latch_np["x"], ng=2)
latch_pn = device("pmos", 3, 0.17, latch_nn["x"], ng=2, flip=True)
# each reset pmos has a second finger, the pull-up of the latch source node below it, on a
# shared vdd strip
reset_n = device("pmos", 1.0, 0.13, clock_p["x"], ng=2)
reset_p = device("pmos", 1.0, 0.13, clock_n["x"], ng=2, flip=True)
equalise = device("pmos", 0.3, 0.13, axis)

# output latch columns: sense nands, set and reset, keepers, output inverters
row = Row(after_inputs - 0.21 + 0.3)
plan = {
    "d": (0.8, False, 0.4, False), "c": (0.8, False, 0.4, True),
    "a": (0.8, True, 0.4, False), "b": (0.8, True, 0.4, True),
    "e": (1.0, False, None, None), "f": (1.0, False, None, None),
    "g": (0.3, True, 0.5, True), "h": (0.3, True, 0.5, True),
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

# track heights
drain_low, drain_high = 1.70, 2.40
hop = 0.52
# gate tracks, low to high, as the left half uses them; the right half swaps each pair
gate_tracks = {"inp": 2.96, "inn": 3.38, "refp": 3.90, "refn": 4.32}
mirror = {"inp": "inn", "inn": "inp", "refp": "refn", "refn": "refp"}
switch_drain, switch_source = 4.95, 5.36
clock_y = 8.10
clkb_y = 6.25
out_low, out_high = 6.05, 6.78
clock_edge = 1.2
source_hop = 7.0
# reach of the output tracks left of the axis, trimmed on the extracted slice
stub_outn, stub_outp = 5.2, 4.95
en_y = 0.50
en_landing = 6.00

# clock gate wiring
x_clk = link(nand_clk, nand_pclk, y=channel[8])
rect("m2", 0, channel[8] - 0.1, x_clk, channel[8] + 0.1)
x_en = link(nand_en, nand_pen)
supply(nand_clk, 0)
bridge(nand_clk["strips"][1], nand_en["strips"][0], nmos_bottom + 0.05, nmos_bottom + 0.3)
supply(nand_pclk, 0)
supply(nand_pen, 0)
bridge(nand_pclk["strips"][1], nand_pen["strips"][1], pmos_top - 0.28, pmos_top - 0.05)
clkb = nand_en["strips"][1]
spine(clkb, spine_low, spine_high)
jog(clkb, nand_pen["strips"][1], spine_high)
x_clkb = link(drive_n, drive_p, y=clkb_y)
via2(clkb, clkb_y)
hwire("m2", clkb_y, clkb, x_clkb)
supply(drive_n, 0)
supply(drive_p, 0, 2)
# the clkc spine stands clear of the driver's gate riser, which carries clkb
clkc = drive_n["x"] + 0.76
bottom = drive_n["bottom"] + 0.15
summit = drive_p["bottom"] + 0.35
vwire("m3", clkc, bottom, clock_y)
jog(clkc, drive_n["strips"][1], bottom)
jog(clkc, drive_p["strips"][1], summit)

# input pairs: sources to vss, drains on two tracks over the row, gates on four tracks above
order = ["inp", "inn", "refp", "refn", "refp", "refn", "inp", "inn"]
drain_net = {"inp": "drainp", "refn": "drainp", "inn": "drainn", "refp": "drainn"}
drains = {"drainp": [], "drainn": []}
for dev, net in zip(inputs, order):
    supply(dev, 0)
    strip = dev["strips"][1]
    drain = drain_net[net]
    # each drain takes the lower track on its own side of the axis, so the two are mirror images
    lower = (drain == "drainp") == (strip < axis)
    via1(strip, drain_low if lower else drain_high)
    drains[drain].append(strip)
    link(dev, y=gate_tracks[net if dev["x"] < axis else mirror[net]])
# each pair of gate nets changes tracks at the axis, so that the right half is the mirror image
# of the left with the nets swapped: the first net of a pair hops on metal3, the second steps
# on metal2
for first, second in (("inp", "inn"), ("refp", "refn")):
    low, high = gate_tracks[first], gate_tracks[second]
    for net, left_y, right_y in ((first, low, high), (second, high, low)):
        ends = [dev["x"] for dev, name in zip(inputs, order) if name == net]
        left = min(ends)
        right = max(ends)
        if net == first:
            hwire("m2", left_y, left, axis - hop)
            via2(axis - hop, left_y)
            vwire("m3", axis - hop, left_y, right_y)
            hwire("m3", right_y, axis - hop, axis + hop, end=0.1)
            via2(axis + hop, right_y)
            # a short landing is lengthened to the metal2 minimum area
            hwire("m2", right_y, axis + hop, max(right, axis + hop + 0.45))
        else:
            hwire("m2", left_y, left, axis, end=0.1)
            vwire("m2", axis, left_y, right_y, end=0.1)
            hwire("m2", right_y, axis, right, end=0.1)
        label("m2", net, left, left_y, (left - 0.145, left_y - 0.1, left + 0.145, left_y + 0.1))

# drain crossing at the axis: drainn steps down on metal2, drainp steps up on metal3
hwire("m2", drain_low, min(drains["drainp"]), axis - hop)
via2(axis - hop, drain_low)
vwire("m3", axis - hop, drain_low, drain_high)
hwire("m3", drain_high, axis - hop, axis + hop, end=0.1)
via2(axis + hop, drain_high)
hwire("m2", drain_high, axis + hop, max(drains["drainp"]))
hwire("m2", drain_high, min(drains["drainn"]), axis)
vwire("m2", axis, drain_low, drain_high, end=0.1)
hwire("m2", drain_low, axis, max(drains["drainn"]))

# dummies with every terminal on vss, gate contact between the device and the tap
for dummy in dummies:
    x = dummy["x"]
    y = dummy["bottom"] - 0.22
    rect("poly", dummy["gates"][0][0], y, dummy["gates"][0][1], dummy["bottom"] - 0.1)
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", min(dummy["strips"]) - 0.08, 0.5, max(dummy["strips"]) + 0.08, dummy["bottom"])

# clocked pair and latch, each half the mirror image of the other
# the drain spines rise between the two outer inputs, so that each passes one inp and one inn
# gate; the clocked gates are contacted at the outer edge, where a riser clears the reset
# device on its way to the clkc track, far enough out to keep clkc off the pull-up's drain;
# the latch gates are contacted beside the inner strips,
# where a short riser reaches the upper output track
for side, clock, latch_n, latch_p, reset, outer in (
    (-1, clock_p, latch_np, latch_pp, reset_n, inputs[:2]),
    (1, clock_n, latch_nn, latch_pn, reset_p, inputs[-2:]),
):
    rise = (outer[0]["x"] + outer[1]["x"]) / 2
    via2(rise, drain_low)
    vwire("m3", rise, drain_low, switch_drain)
    via2(rise, switch_drain)
    for strip in (clock["strips"][0], clock["strips"][2]):
        via1(strip, switch_drain)
    hwire("m2", switch_drain, clock["strips"][0], clock["strips"][2])
    sources = [clock["strips"][1], latch_n["strips"][0], latch_n["strips"][2]]
    for source in sources:
        via1(source, switch_source)
    hwire("m2", switch_source, min(sources), max(sources))
    edge = clock["x"] + side * clock_edge
    link(clock, reset, y=clock_y, x=edge)
    stack(edge, clock_y)

    node = latch_n["strips"][1]
    rect("m1", node - 0.08, latch_n["top"] - 0.1, node + 0.08, latch_p["bottom"] + 0.1)
    via1(node, out_low)
    supply(latch_p, 0, 2)

    riser = axis + side * 0.5
    contact = cross_gate(latch_n, latch_p, riser)
    vwire("m1", riser, contact, out_high, end=0.16, width=0.29)
    via1(riser, out_high)

    # reset drain, latch node and the near equaliser strip on one strap
    strip = min(equalise["strips"], key=lambda s: abs(s - node))
    supply(reset, 1)
    for x in (reset["strips"][2], node, strip):
        via1(x, spine_high)
    hwire("m2", spine_high, reset["strips"][2], strip)

    # pull-up drain on metal1 under the output tracks, down to the top of the switch source strip
    pull = reset["strips"][0]
    source = clock["strips"][1]
    rect("m1", pull - 0.08, source_hop - 0.08, pull + 0.08, reset["bottom"] + 0.1)
    rect("m1", min(pull, source) - 0.08, source_hop - 0.08, max(pull, source) + 0.08, source_hop + 0.08)
    rect("m1", source - 0.08, clock["top"] - 0.1, source + 0.08, source_hop + 0.08)
# equaliser gate from the clkc track above; the via sits 30 nm low on the pad to keep its
# metal1 clear of the strips
pad = gate(equalise) - 0.03
stack(axis, pad)
vwire("m3", axis, pad, clock_y)
hwire("m3", clock_y, clkc, clock_n["x"] + clock_edge, end=0.1)
label("m2", "clkc", axis, pad)

# output latch wiring
a, b, c, d = (columns[k] for k in "abcd")
e, f = columns["e"][0], columns["f"][0]
g, h, j, i = (columns[k] for k in "ghji")
# latch outputs: outn takes the lower track left of the axis and the upper one right of it,
# outp the other way round, crossing on metal3, low and clear of the equaliser's clkc via;
# both run on to the far sense gate, and the stubs on the left are trimmed on the extracted
# slice until the trip point at tap 8 sits at zero; both stubs pass the clock gate riser, so
# that their clkc coupling nearly matches, and outn's longer stub makes up the rest (a few aF
# of clkc coupling or 10 aF of load on one output move the trip point by tenths of a mV)
finish = a[0]["x"]
hwire("m2", out_low, axis - stub_outn, axis, end=0.1)
vwire("m2", axis, out_low, out_high, end=0.1)
hwire("m2", out_high, axis, finish)
hwire("m2", out_high, axis - stub_outp, axis - 0.5)
via2(axis - 0.5, out_high)
vwire("m3", axis - 0.5, out_low, out_high)
hwire("m3", out_low, axis - 0.5, axis + 0.5, end=0.1)
via2(axis + 0.5, out_low)
hwire("m2", out_low, axis + 0.5, finish)
label("m2", "outn", axis - 1.0, out_low)
label("m2", "outp", axis - 1.0, out_high)

# enable along the foot on metal3, over the vss rail and clear of the drain tracks
y = nand_en["top"] + 0.36
drop = x_en - 0.35
via1(x_en, y)
hwire("m2", y, drop, x_en)
vwire("m2", drop, en_y, y)
via2(drop, en_y)
hwire("m3", en_y, drop, b[0]["x"], end=0.1)
label("m2", "en", drop, en_y + 0.5, (drop - 0.1, en_y + 0.4, drop + 0.1, en_y + 0.6))
link(b[0], b[1])
# the pulse tracks pass under b, so enable lands on its riser above them
vwire("m3", b[0]["x"], en_y, en_landing)
stack(b[0]["x"], en_landing)

for (n, p), (n2, p2), y, pulse in ((a, b, out_low, 3), (c, d, out_high, 4)):
    link(n, p, y=y)
    bridge(n["strips"][0], n2["strips"][1], nmos_bottom + 0.25, nmos_bottom + 0.45)
    bridge(p["strips"][1], p2["strips"][1], pmos_top - 0.3, pmos_top - 0.1)
    supply(n2, 0)
    supply(p, 0)
    supply(p2, 0)
    node = n["strips"][1]
    spine(node, spine_low, spine_high)
    jog(node, p["strips"][1], spine_high)
    via2(node, channel[pulse])

# the tied sense input: gate pad joined to the pmos source
link(d[0], d[1])
source = d[1]["strips"][0]
rect("m1", d[1]["x"], d[1]["bottom"] - 0.52, source + 0.08, d[1]["bottom"] - 0.2)
rect("m1", source - 0.08, d[1]["bottom"] - 0.52, source + 0.08, d[1]["bottom"])

for dev, track, out in ((e, 4, 5), (f, 3, 6)):
    link(dev, y=channel[track])
    supply(dev, 0)
    node = dev["strips"][1]
    spine(node, spine_low, channel[out])
    via2(node, channel[out])
hwire("m2", channel[3], a[0]["strips"][1], f["x"])
hwire("m2", channel[4], c[0]["strips"][1], e["x"])

for (n, p), track, out in ((g, 6, 5), (h, 5, 6), (j, 6, None), (i, 5, 8)):
    link(n, p, y=channel[track])
    supply(n, 0)
    supply(p, 0)
    node = n["strips"][1]
    spine(node, spine_low, spine_high)
    jog(node, p["strips"][1], spine_high)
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
