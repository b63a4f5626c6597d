import os
import sys

pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path.insert(0, pdk)
sys.path.insert(0, pdk + "/pycell4klayout-api/source/python")

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("prescaler")

drawing = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "nwell": (31, 0),
}
metal_numbers = {"m1": 8, "m2": 10, "m3": 30, "m4": 50}
cut_above = {"m1": "via1", "m2": "via2", "m3": "via3"}
metal_order = ["m1", "m2", "m3", "m4"]
layer_index = {name: layout.layer(*spec) for name, spec in drawing.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer_index[layer]).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width=0.3):
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, bottom, upper):
    # 0.4 um pads keep every intermediate metal above its minimum area
    levels = metal_order[metal_order.index(bottom):metal_order.index(upper) + 1]
    for metal in levels:
        box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for metal in levels[:-1]:
        box(cut_above[metal], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(name, x, y, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def label(name, layer, x, y, half_width=0.15, half_height=0.15):
    number = metal_numbers[layer]
    pin = layout.layer(number, 2)
    text = layout.layer(number, 25)
    top.shapes(pin).insert(db.DBox(x - half_width, y - half_height, x + half_width, y + half_height))
    top.shapes(text).insert(db.DText(name, db.DTrans(x, y)))


class Mos:
    """kit PCell with its gate strapped below and its diffusion strips brought to two bars"""

    def __init__(self, x, y, width_um, fingers, length_um=0.13, kind="nmos", rise=0.0):
        self.x, self.y = x, y
        self.finger = width_um / fingers
        self.pitch = length_um + 0.38
        self.width = fingers * self.pitch + 0.30
        place(kind, x, y, {"w": f"{width_um}u", "l": f"{length_um}u", "ng": fingers})

        strips = [x + 0.07 + i * self.pitch for i in range(fingers + 1)]
        bottom_strips, top_strips = strips[0::2], strips[1::2]

        # gate bar under the fingers, contacted left of the active
        last_poly = x + 0.34 + (fingers - 1) * self.pitch + length_um
        box("poly", x - 0.62, y - 0.48, last_poly, y - 0.18)
        self.gate = (x - 0.47, y - 0.33)
        box("cont", x - 0.55, y - 0.41, x - 0.39, y - 0.25)
        box("m1", x - 0.67, y - 0.53, x - 0.27, y - 0.13)

        self.bottom = y - 0.95
        for left in bottom_strips:
            box("m1", left, y - 1.1, left + 0.16, y)
        box("m1", bottom_strips[0], y - 1.1, bottom_strips[-1] + 0.16, y - 0.8)
        self.bottom_span = (bottom_strips[0], bottom_strips[-1] + 0.16)

        head = y + self.finger
        self.top = head + 0.55 + rise
        for left in top_strips:
            box("m1", left, head, left + 0.16, head + 0.7 + rise)
        box("m1", top_strips[0], head + 0.4 + rise, top_strips[-1] + 0.16, head + 0.7 + rise)
        self.top_span = (top_strips[0], top_strips[-1] + 0.16)
        self.top_middle = (self.top_span[0] + self.top_span[1]) / 2


# rows
vss_rail = (0.0, 1.6)
vdd_rail = (26.2, 27.8)
switch_y = 2.4
tail_y = switch_y + 2.0 + 1.5
clock_y = tail_y + 4.0 + 1.5
pair_y = clock_y + 2.0 + 1.5
load_y = 22.0
rise = 0.8
track_n = pair_y + 2.55
track_p = track_n + rise

# metal4 tracks
clock_tracks = {"inp": clock_y + 0.5, "inn": clock_y + 1.4}
link_p, link_n = 19.0, 19.7
feedback = {"q2p": 20.4, "q2n": 21.1, "q3p": 21.8, "q3n": 22.5, "mcb": 23.2}

pitch = 14.0
first_column = 1.5
columns_left = [first_column, first_column + 21.5]
for k in range(4):
    columns_left.append(columns_left[-1] + pitch)
right_edge = columns_left[5] + 19.8

# clock phase of each latch: ckp for the st side
clock_of = {0: ("inn", "inp"), 1: ("inp", "inn"), 2: ("inn", "inp"),
            3: ("inp", "inn"), 4: ("inn", "inp"), 5: ("inp", "inn")}


def drop(gate, track_y, upper="m4", track_layer="m4"):
    x, y = gate
    via(x, y, "m1", "m3")
    wire("m3", x, y, x, track_y)
    via(x, track_y, "m3" if track_layer == "m4" else "m2", "m4" if track_layer == "m4" else "m3")


def load(x, terminal_y, to_vdd=True):
    place("rppd", x, load_y, {"w": "0.5u", "l": "3.2u", "b": "0"})
    middle = x + 0.25
    wire("m1", middle, load_y - 0.28, middle, terminal_y)
    if to_vdd:
        box("m1", x + 0.02, load_y + 3.33, x + 0.48, vdd_rail[0] + 0.1)
    return middle


def tail_and_switch(st_x, sh_right):
    centre = (st_x + sh_right) / 2
    tail = Mos(centre - 2.79, tail_y, 24, 6, length_um=0.5)
    switch = Mos(tail.x + 1.875, switch_y, 6, 3)
    return tail, switch


def clock_pair(column, st_span, sh_span):
    ckp, ckn = clock_of[column]
    st_clock = Mos((st_span[0] + st_span[1]) / 2 - 0.66, clock_y, 4, 2)
    sh_clock = Mos((sh_span[0] + sh_span[1]) / 2 - 0.66, clock_y, 4, 2)
    drop(st_clock.gate, clock_tracks[ckp])
    drop(sh_clock.gate, clock_tracks[ckn])
    box("m1", st_clock.bottom_span[0], tail_y + 4.4, sh_clock.bottom_span[1], tail_y + 4.7)
    return st_clock, sh_clock


def join_sources(devices, clock):
    left = min(d.bottom_span[0] for d in devices)
    right = max(d.bottom_span[1] for d in devices)
    box("m1", left, clock.top - 0.15, right, clock.top + 0.15)


def latch(column, d_p_track, d_n_track, to_vdd=True):
    x0 = columns_left[column]
    track_pair = Mos(x0 + 0.9, pair_y, 8, 4)
    track_pair_n = Mos(x0 + 4.24, pair_y, 8, 4, rise=rise)
    hold_n = Mos(x0 + 7.58, pair_y, 6, 3)
    hold_p = Mos(x0 + 10.41, pair_y, 6, 3, rise=rise)

    st_clock, sh_clock = clock_pair(column, (track_pair.x, track_pair_n.x + 2.34),
                                    (hold_n.x, hold_p.x + 1.83))
    join_sources([track_pair, track_pair_n], st_clock)
    join_sources([hold_n, hold_p], sh_clock)
    tail, switch = tail_and_switch(st_clock.x, sh_clock.x + 1.32)

    # inputs from the previous latch
    drop(track_pair.gate, d_p_track)
    drop(track_pair_n.gate, d_n_track)

    # outputs: qn on the lower track, qp on the raised one
    riser_p = hold_p.x + 2.33
    riser_n = hold_p.x + 3.03
    via(track_pair.top_middle, track_n, "m1", "m2")
    via(hold_n.top_middle, track_n, "m1", "m2")
    wire("m2", track_pair.top_middle, track_n, riser_n, track_n)
    via(track_pair_n.top_middle, track_p, "m1", "m2")
    via(hold_p.top_middle, track_p, "m1", "m2")
    wire("m2", track_pair_n.top_middle, track_p, riser_p, track_p)

    # cross-coupled gates
    drop(hold_n.gate, track_p, track_layer="m2")
    drop(hold_p.gate, track_n, track_layer="m2")

    load_n = load(track_pair.top_middle - 0.25, track_n, to_vdd)
    load_p = load(track_pair_n.top_middle - 0.25, track_p, to_vdd)
    return {"x0": x0, "riser_p": riser_p, "riser_n": riser_n, "tail": tail, "switch": switch,
            "dp": track_pair.gate, "dn": track_pair_n.gate, "load_n": load_n, "load_p": load_p}


def riser(x, track_from, tracks):
    via(x, track_from, "m2", "m3")
    wire("m3", x, track_from, x, max(tracks))
    for track_y in tracks:
        via(x, track_y, "m3", "m4")


# ff1 master with the embedded nor
x0 = columns_left[0]
series_q3n = Mos(x0 + 0.9, pair_y, 8, 4)
series_mcb = Mos(x0 + 4.24, pair_y, 8, 4)
nor_q2p = Mos(x0 + 7.58, pair_y, 8, 4, rise=rise)
nor_q3p = Mos(x0 + 10.92, pair_y, 8, 4, rise=rise)
hold_m1n = Mos(x0 + 14.26, pair_y, 6, 3)
hold_m1p = Mos(x0 + 17.09, pair_y, 6, 3, rise=rise)
series_q2n = Mos(series_q3n.x + 1.67, pair_y + 3.5, 8, 4)

box("m1", series_q3n.top_span[0], pair_y + 2.4, series_mcb.top_span[1], pair_y + 2.7)
st_clock, sh_clock = clock_pair(0, (series_q3n.x, nor_q3p.x + 2.34), (hold_m1n.x, hold_m1p.x + 1.83))
join_sources([series_q3n, series_mcb, nor_q2p, nor_q3p], st_clock)
join_sources([hold_m1n, hold_m1p], sh_clock)
tail_1m, switch_1m = tail_and_switch(st_clock.x, sh_clock.x + 1.32)

drop(nor_q2p.gate, feedback["q2p"])
drop(nor_q3p.gate, feedback["q3p"])
drop(series_q3n.gate, feedback["q3n"])
drop(series_mcb.gate, feedback["mcb"])
drop(series_q2n.gate, feedback["q2n"])

# m1n: the series stack's drain reaches the link track over its own load
m1n_tap = series_q2n.top_span[1] + 0.85
box("m1", series_q2n.top_span[0], series_q2n.top - 0.15, m1n_tap + 0.2, series_q2n.top + 0.15)
via(m1n_tap, series_q2n.top, "m1", "m3")
wire("m3", m1n_tap, series_q2n.top, m1n_tap, link_n)
via(m1n_tap, link_n, "m3", "m4")

riser_1p = hold_m1p.x + 2.33
riser_1n = hold_m1p.x + 3.03
for device in (nor_q2p, nor_q3p, hold_m1p):
    via(device.top_middle, track_p, "m1", "m2")
wire("m2", nor_q2p.top_middle, track_p, riser_1p, track_p)
via(hold_m1n.top_middle, track_n, "m1", "m2")
wire("m2", hold_m1n.top_middle, track_n, riser_1n, track_n)
drop(hold_m1n.gate, track_p, track_layer="m2")
drop(hold_m1p.gate, track_n, track_layer="m2")
load(series_q2n.top_middle - 0.25, series_q2n.top)
load(nor_q2p.top_middle - 0.25, track_p)
riser(riser_1p, track_p, [link_p])
riser(riser_1n, track_n, [link_n])
wire("m4", m1n_tap, link_n, riser_1n, link_n)

# ff1 slave to ff3 slave
latches = [None]
for column in range(1, 6):
    latches.append(latch(column, link_p, link_n, to_vdd=column != 5))

first_links = (riser_1p, riser_1n)
for column in range(1, 6):
    here = latches[column]
    source_p, source_n = first_links if column == 1 else (latches[column - 1]["riser_p"],
                                                          latches[column - 1]["riser_n"])
    wire("m4", source_p, link_p, here["dp"][0], link_p)
    wire("m4", source_n, link_n, here["dn"][0], link_n)

for column in (1, 2, 4):
    riser(latches[column]["riser_p"], track_p, [link_p])
    riser(latches[column]["riser_n"], track_n, [link_n])
riser(latches[3]["riser_p"], track_p, [link_p, feedback["q2p"]])
riser(latches[3]["riser_n"], track_n, [link_n, feedback["q2n"]])
riser(latches[5]["riser_p"], track_p, [feedback["q3p"]])
riser(latches[5]["riser_n"], track_n, [feedback["q3n"]])

# ff3 park: load header and q3p clamp
x5 = columns_left[5]
header = Mos(x5 + 14.6, 23.53, 8, 4, kind="pmos")
tap_x = header.x + 3.14
place("ntap1", tap_x, 24.0, {"w": "1u", "l": "1u"})
box("nwell", header.x - 0.31, 23.22, tap_x + 1.24, 25.84)
box("m1", tap_x + 0.08, 24.0, tap_x + 0.92, vdd_rail[0] + 0.1)
box("m1", header.top_span[0], header.top - 0.15, header.top_span[1], vdd_rail[0] + 0.1)
via(header.gate[0], header.gate[1], "m1", "m4")

l3_left = latches[5]["load_n"] - 0.23
box("m1", l3_left, load_y + 3.33, x5 + 6.3, load_y + 3.63)
box("m1", x5 + 6.0, header.bottom - 0.15, x5 + 6.3, load_y + 3.63)
box("m1", x5 + 6.0, header.bottom - 0.15, header.bottom_span[1], header.bottom + 0.15)

clamp = Mos(x5 + 14.6, pair_y, 1, 1)
drop(clamp.gate, feedback["mcb"])
box("m1", clamp.top_span[0], clamp.top - 0.15, clamp.top_span[1], track_p + 0.15)
via(clamp.top_middle, track_p, "m1", "m2")
wire("m2", latches[5]["riser_p"], track_p, clamp.top_middle, track_p)
box("m1", clamp.bottom_span[0], clamp.bottom - 0.15, clamp.x + 1.6, clamp.bottom + 0.15)
box("m1", clamp.x + 1.3, vss_rail[1] - 0.1, clamp.x + 1.6, clamp.bottom + 0.15)

# tails: dummies at both ends of the ff1 and ff2 group


def dummy_tail(x, tie_left):
    # every terminal goes to vss on the side away from the clock-pair bars
    dummy = Mos(x, tail_y, 24, 6, length_um=0.5)
    tie = x - 1.0 if tie_left else x + 5.75
    left, right = min(tie, x - 0.67), max(tie + 0.3, dummy.bottom_span[1])
    box("m1", left, vss_rail[1] - 0.1, right, tail_y - 0.8)
    box("m1", left, tail_y - 1.1, x - 0.27, tail_y - 0.13)
    box("m1", tie, vss_rail[1] - 0.1, tie + 0.3, dummy.top + 0.15)
    box("m1", min(tie, dummy.top_span[0]), dummy.top - 0.15, max(tie + 0.3, dummy.top_span[1]),
        dummy.top + 0.15)


tails = [tail_1m] + [latches[c]["tail"] for c in range(1, 6)]
switches = [switch_1m] + [latches[c]["switch"] for c in range(1, 6)]
dummy_tail(tails[0].x - 8.2, tie_left=True)
dummy_tail(tails[3].x + 6.75, tie_left=False)

# bias, switch gates and clocks
for tail in tails:
    via(tail.gate[0], tail.gate[1], "m1", "m2")
wire("m2", 1.2, tails[0].gate[1], tails[5].gate[0], tails[0].gate[1])

for switch in switches:
    via(switch.gate[0], switch.gate[1], "m1", "m2")
supply_x = 0.5
wire("m2", supply_x, switches[0].gate[1], switches[3].gate[0], switches[0].gate[1])
via(supply_x, switches[0].gate[1], "m2", "m3")
wire("m3", supply_x, switches[0].gate[1], supply_x, vdd_rail[0] + 0.5)
via(supply_x, vdd_rail[0] + 0.5, "m1", "m3")
wire("m2", switches[4].gate[0], switches[4].gate[1], switches[5].gate[0], switches[5].gate[1])

for name, track_y in clock_tracks.items():
    wire("m4", 1.2, track_y, columns_left[5] + 10.0, track_y)
for name, track_y in feedback.items():
    start = {"q2p": nor_q2p.gate[0], "q3p": nor_q3p.gate[0], "q2n": series_q2n.gate[0],
             "q3n": series_q3n.gate[0], "mcb": 1.2}[name]
    end = {"q2p": latches[3]["riser_p"], "q2n": latches[3]["riser_n"],
           "q3p": latches[5]["riser_p"], "q3n": latches[5]["riser_n"],
           "mcb": header.gate[0]}[name]
    wire("m4", start, track_y, end, track_y)

# rails and substrate ties
box("m1", 0.0, vss_rail[0], right_edge, vss_rail[1])
box("m1", 0.0, vdd_rail[0], right_edge, vdd_rail[1])
tie_x = 1.0
while tie_x < right_edge - 1.0:
    place("ptap1", tie_x, 0.41, {"w": "0.78u", "l": "0.78u"})
    tie_x += 4.0

# ports
label("vss", "m1", 0.6, 0.8)
label("vdd", "m1", 0.6, 27.0)
label("nb", "m2", 1.4, tails[0].gate[1])
label("inp", "m4", 1.4, clock_tracks["inp"])
label("inn", "m4", 1.4, clock_tracks["inn"])
label("mcb", "m4", 1.4, feedback["mcb"])
label("mc", "m2", (switches[4].gate[0] + switches[5].gate[0]) / 2, switches[4].gate[1])
label("outp", "m2", latches[1]["riser_p"] - 0.5, track_p)
label("outn", "m2", latches[1]["riser_n"] - 0.5, track_n)

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/prescaler.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
