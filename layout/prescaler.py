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

# the lower row is the upper row turned by 180 degrees about the shared vss rail
width = 63.3
rail_mirror = 1.6
upper_row = db.DCplxTrans()
lower_row = db.DCplxTrans(1.0, 180.0, False, width, rail_mirror)
frame = upper_row


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer_index[layer]).insert(shape.transformed(frame))


def wire(layer, x1, y1, x2, y2, width_um=None):
    # minimum-width signal metal above metal1 keeps the latch outputs light
    if width_um is None:
        width_um = 0.3 if layer == "m1" else 0.2
    half = width_um / 2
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
    top.insert(db.DCellInstArray(cell.cell_index(), frame * db.DCplxTrans(x, y)))
    return cell


def label(name, layer, x, y):
    number = metal_numbers[layer]
    pin = layout.layer(number, 2)
    text = layout.layer(number, 25)
    top.shapes(pin).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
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
        self.bottom_middle = (self.bottom_span[0] + self.bottom_span[1]) / 2

        head = y + self.finger
        self.top = head + 0.55 + rise
        for left in top_strips:
            box("m1", left, head, left + 0.16, head + 0.7 + rise)
        box("m1", top_strips[0], head + 0.4 + rise, top_strips[-1] + 0.16, head + 0.7 + rise)
        self.top_span = (top_strips[0], top_strips[-1] + 0.16)
        self.top_middle = (self.top_span[0] + self.top_span[1]) / 2


# device sizes that set the rows' heights, as in blocks/prescaler.spice
tail_w, tail_fingers, tail_l = 32.4, 6, 0.5   # 5.4 um fingers
load_l = 2.4
tail_finger = tail_w / tail_fingers
lift = tail_finger - 4.0                      # every row above the tails moves up with their fingers

# rows, in each row's own frame
vss_rail = (0.0, 1.6)
vdd_rail = (26.2 + lift, 27.8 + lift)
switch_y = 2.4
tail_y = switch_y + 2.0 + 1.5
clock_y = tail_y + tail_finger + 1.5
pair_y = clock_y + 2.0 + 1.5
load_y = 22.0 + lift
load_top = load_y + load_l + 0.13             # the rppd's upper contact
rise = 0.8
track_n = pair_y + 2.55
track_p = track_n + rise
tail_node_y = tail_y + tail_finger + 0.55

# metal4 tracks; the jogs carry inputs that arrive from the other row
clock_tracks = {"inp": clock_y - 0.3, "inn": clock_y + 1.45}
jog_low, jog_high = clock_y + 2.05, clock_y + 2.75
link_p, link_n = 19.0 + lift, 19.7 + lift
feedback = {"q3p": 21.8 + lift, "q3n": 22.5 + lift, "mcb": 23.2 + lift}

# upper row: ff3 slave, ff1 master, ff1 slave; lower row: ff2 master, ff2 slave, ff3 master
slot_ff3 = 3.5
slot_ff1_master = slot_ff3 + 19.8
slot_ff1_slave = slot_ff1_master + 21.5

# left edge verticals, shared by both rows
edge = {"mc": 0.5, "inp": 1.2, "nb": 1.9, "inn": 2.6}
supply_x = width - 0.5


def drop(gate, track_y, track_layer="m4"):
    x, y = gate
    via(x, y, "m1", "m3")
    wire("m3", x, y, x, track_y)
    via(x, track_y, "m2" if track_layer == "m2" else "m3", "m3" if track_layer == "m2" else "m4")


def load(x, terminal_y, to_vdd=True):
    place("rppd", x, load_y, {"w": "0.5u", "l": f"{load_l}u", "b": "0"})
    middle = x + 0.25
    wire("m1", middle, load_y - 0.28, middle, terminal_y)
    if to_vdd:
        box("m1", x + 0.02, load_top, x + 0.48, vdd_rail[0] + 0.1)
    return middle


def clock_pair(ckp, ckn, st_span, sh_span, st_x=None):
    st_clock = Mos(st_x if st_x is not None else (st_span[0] + st_span[1]) / 2 - 0.66, clock_y, 4, 2)
    sh_clock = Mos((sh_span[0] + sh_span[1]) / 2 - 0.66, clock_y, 4, 2)
    drop(st_clock.gate, clock_tracks[ckp])
    drop(sh_clock.gate, clock_tracks[ckn])
    return st_clock, sh_clock


def tail_stack(tail_x, st_clock, sh_clock, swapped):
    tail = Mos(tail_x, tail_y, tail_w, tail_fingers, length_um=tail_l)
    switch = Mos(tail.x + 1.875, switch_y, 6, 3)
    if swapped:
        # the tail below serves the other row's latch, so the clock sources join on metal4 over it
        for clock in (st_clock, sh_clock):
            via(clock.bottom_middle, tail_node_y, "m1", "m4")
        wire("m4", st_clock.bottom_middle, tail_node_y, sh_clock.bottom_middle, tail_node_y)
    else:
        box("m1", st_clock.bottom_span[0], tail_node_y - 0.15, sh_clock.bottom_span[1], tail_node_y + 0.15)
    return tail, switch


def join_sources(devices, clock):
    left = min(d.bottom_span[0] for d in devices)
    right = max(d.bottom_span[1] for d in devices)
    box("m1", left, clock.top - 0.15, right, clock.top + 0.15)


def latch(x0, ckp, ckn, riser_p, riser_n, tail_offset=4.035, swapped=False, to_vdd=True):
    track_pair = Mos(x0 + 0.9, pair_y, 8, 4)
    track_pair_n = Mos(x0 + 4.24, pair_y, 8, 4, rise=rise)
    hold_n = Mos(x0 + 7.58, pair_y, 6, 3)
    hold_p = Mos(x0 + 10.41, pair_y, 6, 3, rise=rise)

    st_clock, sh_clock = clock_pair(ckp, ckn, (track_pair.x, track_pair_n.x + 2.34),
                                    (hold_n.x, hold_p.x + 1.83))
    join_sources([track_pair, track_pair_n], st_clock)
    join_sources([hold_n, hold_p], sh_clock)
    tail, switch = tail_stack(x0 + tail_offset, st_clock, sh_clock, swapped)

    # outputs: qn on the lower track, qp on the raised one
    for device in (track_pair, hold_n):
        via(device.top_middle, track_n, "m1", "m2")
    for device in (track_pair_n, hold_p):
        via(device.top_middle, track_p, "m1", "m2")
    wire("m2", track_pair.top_middle, track_n, x0 + riser_n, track_n)
    wire("m2", track_pair_n.top_middle, track_p, x0 + riser_p, track_p)
    via(x0 + riser_p, track_p, "m2", "m3")
    via(x0 + riser_n, track_n, "m2", "m3")

    # cross-coupled gates
    drop(hold_n.gate, track_p, track_layer="m2")
    drop(hold_p.gate, track_n, track_layer="m2")

    load_n = load(track_pair.top_middle - 0.25, track_n, to_vdd)
    load_p = load(track_pair_n.top_middle - 0.25, track_p, to_vdd)
    return {"dp": track_pair.gate, "dn": track_pair_n.gate, "riser_p": x0 + riser_p,
            "riser_n": x0 + riser_n, "tail": tail, "switch": switch, "load_n": load_n,
            "st": st_clock, "sh": sh_clock}


def rise_to(x, from_y, tracks):
    wire("m3", x, from_y, x, max(tracks))
    for track_y in tracks:
        via(x, track_y, "m3", "m4")


def dummy_tail(x, tie_left):
    # every terminal goes to vss on the side away from the clock-pair bars
    dummy = Mos(x, tail_y, tail_w, tail_fingers, length_um=tail_l)
    tie = x - 1.0 if tie_left else x + 5.75
    left, right = min(tie, x - 0.67), max(tie + 0.3, dummy.bottom_span[1])
    box("m1", left, vss_rail[1] - 0.1, right, tail_y - 0.8)
    box("m1", left, tail_y - 1.1, x - 0.27, tail_y - 0.13)
    box("m1", tie, vss_rail[1] - 0.1, tie + 0.3, dummy.top + 0.65)
    box("m1", min(tie, dummy.top_span[0]), dummy.top - 0.15, max(tie + 0.3, dummy.top_span[1]),
        dummy.top + 0.15)
    # a substrate tie on the strap's upper end: the rail's ties alone leave FF1 master's series
    # device 20.6 um away, beyond LU.b's 20 um; with these, no N+ active is over 17.1 um from a tie
    place("ptap1", tie - 0.24, dummy.top + 0.45, {"w": "0.78u", "l": "0.78u"})


def rails():
    box("m1", 0.0, vss_rail[0], width, vss_rail[1])
    box("m1", 0.0, vdd_rail[0], width, vdd_rail[1])


def jog(from_x, to_x, jog_y, gate_y):
    """metal4 jog from a corridor arriving from the other row up to a gate contact"""
    via(from_x, jog_y, "m3", "m4")
    wire("m4", from_x, jog_y, to_x, jog_y)
    via(to_x, jog_y, "m3", "m4")
    wire("m3", to_x, jog_y, to_x, gate_y, width_um=0.4)
    via(to_x, gate_y, "m1", "m3")


# upper row
frame = upper_row
rails()

# ff3 slave: loads switched by the header, inputs from the lower row
ff3_slave = latch(slot_ff3, "inp", "inn", 12.74, 13.44, to_vdd=False)
rise_to(ff3_slave["riser_p"], track_p, [feedback["q3p"]])
rise_to(ff3_slave["riser_n"], track_n, [feedback["q3n"]])

header = Mos(slot_ff3 + 14.6, 23.53 + lift, 8, 4, kind="pmos")
tap_x = header.x + 3.14
place("ntap1", tap_x, 24.0 + lift, {"w": "1u", "l": "1u"})
box("nwell", header.x - 0.31, 23.22 + lift, tap_x + 1.24, 25.84 + lift)
box("m1", tap_x + 0.08, 24.0 + lift, tap_x + 0.92, vdd_rail[0] + 0.1)
box("m1", header.top_span[0], header.top - 0.15, header.top_span[1], vdd_rail[0] + 0.1)
via(header.gate[0], header.gate[1], "m1", "m4")
box("m1", ff3_slave["load_n"] - 0.23, load_top, slot_ff3 + 6.3, load_top + 0.3)
box("m1", slot_ff3 + 6.0, header.bottom - 0.15, slot_ff3 + 6.3, load_top + 0.3)
box("m1", slot_ff3 + 6.0, header.bottom - 0.15, header.bottom_span[1], header.bottom + 0.15)

clamp = Mos(slot_ff3 + 14.6, pair_y, 1, 1)
drop(clamp.gate, feedback["mcb"])
box("m1", clamp.top_span[0], clamp.top - 0.15, clamp.top_span[1], track_p + 0.15)
via(clamp.top_middle, track_p, "m1", "m2")
wire("m2", ff3_slave["riser_p"], track_p, clamp.top_middle, track_p)
box("m1", clamp.bottom_span[0], clamp.bottom - 0.15, clamp.x + 1.6, clamp.bottom + 0.15)
box("m1", clamp.x + 1.3, vss_rail[1] - 0.1, clamp.x + 1.6, clamp.bottom + 0.15)

# ff1 master with the embedded nor
x0 = slot_ff1_master
series_q3n = Mos(x0 + 0.9, pair_y, 8, 4)
series_mcb = Mos(x0 + 4.24, pair_y, 8, 4)
nor_q3p = Mos(x0 + 7.58, pair_y, 8, 4, rise=rise)
nor_q2p = Mos(x0 + 10.92, pair_y, 8, 4, rise=rise)
hold_m1n = Mos(x0 + 14.26, pair_y, 6, 3)
hold_m1p = Mos(x0 + 17.09, pair_y, 6, 3, rise=rise)
series_q2n = Mos(series_q3n.x + 1.67, pair_y + 3.5, 8, 4)

box("m1", series_q3n.top_span[0], pair_y + 2.4, series_mcb.top_span[1], pair_y + 2.7)
ff1_st, ff1_sh = clock_pair("inn", "inp", (series_q3n.x, nor_q2p.x + 2.34),
                            (hold_m1n.x, hold_m1p.x + 1.83))
join_sources([series_q3n, series_mcb, nor_q3p, nor_q2p], ff1_st)
join_sources([hold_m1n, hold_m1p], ff1_sh)
ff1_tail, ff1_switch = tail_stack(x0 + 11.385, ff1_st, ff1_sh, swapped=False)

drop(series_q3n.gate, feedback["q3n"])
drop(series_mcb.gate, feedback["mcb"])
drop(nor_q3p.gate, feedback["q3p"])

# m1n: the series stack's drain reaches the link track over its own load
m1n_tap = series_q2n.top_span[1] + 0.85
box("m1", series_q2n.top_span[0], series_q2n.top - 0.15, m1n_tap + 0.2, series_q2n.top + 0.15)
via(m1n_tap, series_q2n.top, "m1", "m3")
wire("m3", m1n_tap, series_q2n.top, m1n_tap, link_n)
via(m1n_tap, link_n, "m3", "m4")

ff1_riser_p = hold_m1p.x + 2.33
ff1_riser_n = hold_m1p.x + 3.03
for device in (nor_q3p, nor_q2p, hold_m1p):
    via(device.top_middle, track_p, "m1", "m2")
wire("m2", nor_q3p.top_middle, track_p, ff1_riser_p, track_p)
via(hold_m1n.top_middle, track_n, "m1", "m2")
wire("m2", hold_m1n.top_middle, track_n, ff1_riser_n, track_n)
drop(hold_m1n.gate, track_p, track_layer="m2")
drop(hold_m1p.gate, track_n, track_layer="m2")
load(series_q2n.top_middle - 0.25, series_q2n.top)
load(nor_q3p.top_middle - 0.25, track_p)
via(ff1_riser_p, track_p, "m2", "m3")
via(ff1_riser_n, track_n, "m2", "m3")
rise_to(ff1_riser_p, track_p, [link_p])
rise_to(ff1_riser_n, track_n, [link_n])
wire("m4", m1n_tap, link_n, ff1_riser_n, link_n)

# ff1 slave, the output; its tail position holds ff2 master's tail
ff1_slave = latch(slot_ff1_slave, "inp", "inn", 15.4, 14.0, swapped=True)
drop(ff1_slave["dp"], link_p)
drop(ff1_slave["dn"], link_n)
wire("m4", ff1_riser_p, link_p, ff1_slave["dp"][0], link_p)
wire("m4", ff1_riser_n, link_n, ff1_slave["dn"][0], link_n)

for name, track_y in feedback.items():
    start = {"q3p": ff3_slave["riser_p"], "q3n": ff3_slave["riser_n"], "mcb": 1.2}[name]
    end = {"q3p": nor_q3p.gate[0], "q3n": series_q3n.gate[0], "mcb": series_mcb.gate[0]}[name]
    wire("m4", start, track_y, end, track_y)

dummy_tail(24.9, tie_left=True)
dummy_tail(slot_ff1_slave + 10.4, tie_left=False)

# lower row, drawn in its own frame
frame = lower_row
rails()
ff2_master_x = width - slot_ff1_slave - 13.65
ff2_slave_x = width - slot_ff1_master - 21.0
ff3_master_x = ff2_slave_x + 15.5

ff2_master = latch(ff2_master_x, "inn", "inp", 12.74, 13.44, swapped=True)
ff2_slave = latch(ff2_slave_x, "inp", "inn", 12.74, 14.2)
ff3_master = latch(ff3_master_x, "inn", "inp", 12.74, 14.2)

for source, target in ((ff2_master, ff2_slave), (ff2_slave, ff3_master)):
    drop(target["dp"], link_p)
    drop(target["dn"], link_n)
    rise_to(source["riser_p"], track_p, [link_p])
    rise_to(source["riser_n"], track_n, [link_n])
    wire("m4", source["riser_p"], link_p, target["dp"][0], link_p)
    wire("m4", source["riser_n"], link_n, target["dn"][0], link_n)

dummy_tail(ff2_slave_x + 11.0, tie_left=False)
dummy_tail(ff2_master_x - 2.33, tie_left=True)

# corridors between the rows, all in metal3 across the vss rail
frame = upper_row


def corridor(x, from_y, to_y):
    wire("m3", x, from_y, x, to_y)


def turned(x, y):
    return width - x, rail_mirror - y


# ff1 slave to ff2 master: down from the upper row, jogs in the lower row
for riser_x, riser_y, gate, jog_y in ((ff1_slave["riser_p"], track_p, ff2_master["dp"], jog_high),
                                      (ff1_slave["riser_n"], track_n, ff2_master["dn"], jog_low)):
    corridor(riser_x, riser_y, rail_mirror - jog_y)
    frame = lower_row
    jog(width - riser_x, gate[0], jog_y, gate[1])
    frame = upper_row

# ff2 slave to ff1 master's nor, and ff3 master to ff3 slave: up from the lower row
for source, gate_p, gate_n, jog_p, jog_n in (
        (ff2_slave, nor_q2p.gate, series_q2n.gate, jog_high, jog_low),
        (ff3_master, ff3_slave["dp"], ff3_slave["dn"], jog_low, jog_high)):
    for riser, riser_y, gate, jog_y in ((source["riser_p"], track_p, gate_p, jog_p),
                                        (source["riser_n"], track_n, gate_n, jog_n)):
        x, y = turned(riser, riser_y)
        corridor(x, y, jog_y)
        jog(x, gate[0], jog_y, gate[1])

# swapped tails of ff1 slave and ff2 master, each node crossing to its clock pair's metal4 bar
upper_tail_x = ff1_slave["tail"].top_middle - 0.5
via(upper_tail_x, tail_node_y, "m1", "m3")
frame = lower_row
lower_tail_x = ff2_master["tail"].top_middle - 0.5
via(lower_tail_x, tail_node_y, "m1", "m3")
frame = upper_row
lower_tail_x, lower_node_y = turned(lower_tail_x, tail_node_y)
corridor(upper_tail_x, tail_node_y, lower_node_y)
via(upper_tail_x, lower_node_y, "m3", "m4")
corridor(lower_tail_x, lower_node_y, tail_node_y)
via(lower_tail_x, tail_node_y, "m3", "m4")

# bias, switch gates and clocks of both rows
for row, tails, switches, vdd_switches, mc_switches, clocks in (
        (upper_row, [ff3_slave["tail"], ff1_tail, ff1_slave["tail"]],
         [ff3_slave["switch"], ff1_switch, ff1_slave["switch"]], [1, 2], [0],
         [ff3_slave["st"], ff1_slave["sh"]]),
        (lower_row, [ff2_master["tail"], ff2_slave["tail"], ff3_master["tail"]],
         [ff2_master["switch"], ff2_slave["switch"], ff3_master["switch"]], [0, 1], [2],
         [ff2_master["st"], ff3_master["sh"]])):
    frame = row

    def edge_of(x):
        return x if row is upper_row else width - x

    for tail in tails:
        via(tail.gate[0], tail.gate[1], "m1", "m2")
    nb_y = tails[0].gate[1]
    nb_xs = [edge_of(edge["nb"]), tails[0].gate[0], tails[-1].gate[0]]
    wire("m2", min(nb_xs), nb_y, max(nb_xs), nb_y)
    via(edge_of(edge["nb"]), nb_y, "m2", "m3")

    for switch in switches:
        via(switch.gate[0], switch.gate[1], "m1", "m2")
    switch_y_gate = switches[0].gate[1]
    vdd_xs = [switches[i].gate[0] for i in vdd_switches] + [edge_of(supply_x)]
    wire("m2", min(vdd_xs), switch_y_gate, max(vdd_xs), switch_y_gate)
    via(edge_of(supply_x), switch_y_gate, "m2", "m3")
    mc_xs = [switches[i].gate[0] for i in mc_switches] + [edge_of(edge["mc"])]
    wire("m2", min(mc_xs), switch_y_gate, max(mc_xs), switch_y_gate)
    via(edge_of(edge["mc"]), switch_y_gate, "m2", "m3")

    for name, track_y in clock_tracks.items():
        ends = [edge_of(edge[name])] + [clock.gate[0] for clock in clocks]
        wire("m4", min(ends), track_y, max(ends), track_y)
        via(edge_of(edge[name]), track_y, "m3", "m4")

    for offset in (0.3, 0.8, 1.3):
        via(edge_of(supply_x), vdd_rail[0] + offset, "m1", "m3")
    box("m2", edge_of(supply_x) - 0.2, vdd_rail[0] + 0.1, edge_of(supply_x) + 0.2, vdd_rail[0] + 1.5)

# substrate ties, all in the shared vss rail
frame = upper_row
tie_x = 1.0
while tie_x < width - 1.0:
    place("ptap1", tie_x, 0.41, {"w": "0.78u", "l": "0.78u"})
    tie_x += 4.0

# verticals shared by both rows
lower_switch_y = rail_mirror - ff2_master["switch"].gate[1]
lower_nb_y = rail_mirror - ff2_master["tail"].gate[1]
corridor(edge["mc"], ff3_slave["switch"].gate[1], lower_switch_y)
corridor(edge["nb"], ff3_slave["tail"].gate[1], lower_nb_y)
corridor(edge["inp"], clock_tracks["inp"], rail_mirror - clock_tracks["inp"])
corridor(edge["inn"], clock_tracks["inn"], rail_mirror - clock_tracks["inn"])

# the lower row draws its load current through this strap
wire("m3", supply_x, rail_mirror - vdd_rail[0] - 0.8, supply_x, vdd_rail[0] + 0.8, width_um=0.9)

# ports
label("vss", "m1", 0.6, 0.8)
label("vdd", "m1", 0.6, vdd_rail[0] + 0.8)
label("mc", "m3", edge["mc"], 0.8)
label("nb", "m3", edge["nb"], 0.8)
label("inp", "m3", edge["inp"], 0.8)
label("inn", "m3", edge["inn"], 0.8)
label("mcb", "m4", 1.4, feedback["mcb"])
label("outp", "m2", ff1_slave["riser_p"] - 0.5, track_p)
label("outn", "m2", ff1_slave["riser_n"] - 0.5, track_n)

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/prescaler.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
