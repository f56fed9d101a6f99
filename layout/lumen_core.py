#!/usr/bin/env python3
# ----------------------------------------------------------------------
# lumen_core.py  Draws the mirror array, switches and MIM
# ----------------------------------------------------------------------
"""Write build/layout/lumen_core.gds. Lengths are in um."""

import pathlib
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "circuits"))
import gen_core  # noqa: E402

# ---- Layers ----------------------------------------------------------
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc":  (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li":    (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2":  (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4":  (71, 20), "capm": (89, 44),
}
CUT = {"licon": 0.17, "mcon": 0.17, "via1": 0.15, "via2": 0.2, "via3": 0.2}

# ---- Array -----------------------------------------------------------
ROWS = 3                   # active rows
COLUMNS = 43               # active columns
UNIT_W = 5.0
PITCH_X = 5.6
ROW_PITCH = 29.9
GATE_LONG = (0.5, 20.5)    # y span of the 20 um gate within a row
GATE_SHORT = (21.1, 23.1)  # y span of the 2 um gate
DRAIN_TOP = 23.6
TRACK_Y = 24.0
TRACK_W = 0.32
TRACK_PITCH = 0.52
CONTACT_X = [0.5 + 0.5 * step for step in range(9)]
TRACKS = ["iref", "legh"] + [f"leg{bit}" for bit in range(gen_core.LEG_BITS)] + ["ped_mid"]
JOINED = TRACKS[1:-1]
X_END = (COLUMNS + 1) * PITCH_X + UNIT_W
SPINE_VDD = (-3.0, -2.4)
SPINE_IREF = (-1.6, -0.9)
JOIN_X = X_END + 1.2

# ---- Switch row ------------------------------------------------------
SWITCH_X = 262.0
SWITCH_Y = 12.0
SWITCH_PITCH = 3.0
SWITCH_W = 0.42
BOTTOM = -1.0

cell = gdstk.Cell("lumen_core")


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))


def cut(layer, x, y):
    half = CUT[layer] / 2
    rect(layer, x - half, y - half, x + half, y + half)


def label(layer, text, x, y):
    number = LAYER[layer][0]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=5))
    rect(layer, x - 0.07, y - 0.07, x + 0.07, y + 0.07)
    cell.add(gdstk.rectangle((x - 0.07, y - 0.07), (x + 0.07, y + 0.07), layer=number, datatype=16))


def stack(x, y, top):
    """Vias from met1 up to met(top) at one point, with landing pads."""
    for level in range(1, top):
        cut(f"via{level}", x, y)
        rect(f"met{level + 1}", x - 0.3, y - 0.3, x + 0.3, y + 0.3)


# ---- Placement -------------------------------------------------------
def placement():
    """Net of each active site (row, column), common-centroid about the centre."""
    centre = (ROWS // 2, COLUMNS // 2)
    partner = lambda site: (ROWS - 1 - site[0], COLUMNS - 1 - site[1])
    sites = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (row + column) % 2 != sum(centre) % 2:
                sites[(row, column)] = "iref"
    sites[centre] = "leg0"

    # pedestal pair beside the LSB, so ped_mid stays short
    pedestal = (centre[0], centre[1] - 2)
    sites[pedestal], sites[partner(pedestal)] = "Hu0", "Hu1"

    # the other pairs, row by row, go to the legs by the trailing zeros of
    # their rank, which spreads every leg evenly along the rows
    first = [(r, c) for r in reversed(range(ROWS)) for c in range(COLUMNS)
             if (r, c) not in sites and r * COLUMNS + c < centre[0] * COLUMNS + centre[1]]
    for rank, site in enumerate(first, start=1):
        bit = gen_core.LEG_BITS - 1 - ((rank & -rank).bit_length() - 1)
        sites[site] = sites[partner(site)] = f"leg{bit}"
    return sites


def check(sites):
    """Unit counts against the schematic, and every centroid on the centre."""
    counts = {}
    for net in sites.values():
        counts[net] = counts.get(net, 0) + 1
    assert counts["iref"] == gen_core.UNITS_DIODE
    for bit in range(gen_core.LEG_BITS):
        assert counts[f"leg{bit}"] == 2 ** bit
    for net in set(sites.values()) - {"Hu0", "Hu1"}:
        members = [site for site, name in sites.items() if name == net]
        for axis, middle in ((0, (ROWS - 1) / 2), (1, (COLUMNS - 1) / 2)):
            assert sum(site[axis] for site in members) == middle * len(members), net
    assert 2 * (COLUMNS + 2) == gen_core.DUMMIES_VDD
    assert 2 * ROWS == gen_core.DUMMIES_IREF


# ---- Unit ------------------------------------------------------------
def contacts_across(layer, x0, y, every=1):
    for offset in CONTACT_X[::every]:
        cut(layer, x0 + offset, y)


def unit(x0, y0, role):
    """One strip: source, long gate, middle, short gate, drain."""
    rect("diff", x0, y0, x0 + UNIT_W, y0 + DRAIN_TOP)
    for y in (0.185, DRAIN_TOP - 0.185):
        contacts_across("licon", x0, y0 + y)
        rect("li", x0 + 0.3, y0 + y - 0.165, x0 + 4.7, y0 + y + 0.165)
    contacts_across("mcon", x0, y0 + 0.185, every=2)

    if role.startswith("dummy"):
        middle = (GATE_LONG[1] + GATE_SHORT[0]) / 2
        contacts_across("licon", x0, y0 + middle)
        rect("li", x0 + 0.3, y0 + middle - 0.165, x0 + 4.7, y0 + middle + 0.165)
        rect("li", x0 + 2.3, y0 + 0.02, x0 + 2.7, y0 + DRAIN_TOP - 0.02)
        return

    track = lambda net: y0 + TRACK_Y + TRACK_PITCH * TRACKS.index(net)
    drain = track({"Hu0": "ped_mid", "Hu1": "legh"}.get(role, role))
    rect("li", x0 + 2.385, y0 + DRAIN_TOP - 0.35, x0 + 2.615, drain + TRACK_W - 0.03)
    cut("mcon", x0 + 2.5, drain + TRACK_W / 2)

    if role == "Hu1":
        # source on ped_mid, carried up to its track on met2
        rect("met1", x0 + 0.3, y0 - 0.02, x0 + 4.7, y0 + 0.38)
        rect("met2", x0 + 1.0, y0 - 0.02, x0 + 1.32, track("ped_mid") + TRACK_W)
        cut("via1", x0 + 1.16, y0 + 0.18)
        cut("via1", x0 + 1.16, track("ped_mid") + TRACK_W / 2)


def tap(y):
    """n-well tap along the array, centred on y."""
    rect("tap", -0.5, y - 0.225, X_END + 0.2, y + 0.225)
    rect("nsdm", -0.625, y - 0.35, X_END + 0.325, y + 0.375)
    rect("li", -0.45, y - 0.165, X_END + 0.15, y + 0.165)
    x = -0.2
    while x < X_END:
        cut("licon", x, y)
        if round(x * 2) % 2 == 0:
            cut("mcon", x, y)
        x += 0.5


def row(index, roles, gate_net):
    """One row of strips on shared poly, with its tap, rail and tracks."""
    y0 = index * ROW_PITCH
    for column, role in enumerate(roles):
        unit(column * PITCH_X, y0, role)

    # shared gates, joined and contacted left of the row
    for low, high in (GATE_LONG, GATE_SHORT):
        rect("poly", SPINE_IREF[0], y0 + low, X_END + 0.3, y0 + high)
    rect("poly", SPINE_IREF[0], y0 + GATE_LONG[0], SPINE_IREF[1], y0 + GATE_SHORT[1])
    rect("npc", -1.45, y0 + 1.8, -1.05, y0 + 22.2)
    rect("li", -1.415, y0 + 1.82, -1.085, y0 + 22.18)
    rect("met1", -1.47, y0 + 1.8, -1.03, y0 + 22.2)
    for step in range(11):
        y = y0 + 2.0 + 2.0 * step
        cut("licon", -1.25, y)
        if step < 10:
            cut("mcon", -1.25, y + 1.0)
    if gate_net == "iref":
        for step in range(5):
            cut("via1", -1.25, y0 + 3.0 + 4.0 * step)
    else:
        rect("met1", SPINE_VDD[0], y0 + 10.0, -1.03, y0 + 10.44)
        cut("via1", -2.7, y0 + 10.22)

    # n-well tap and vdd rail under the sources
    tap(y0 - 0.525)
    rect("psdm", -0.125, y0 - 0.15, X_END + 0.125, y0 + DRAIN_TOP + 0.125)

    # the rail is cut back under the source on ped_mid
    edges = [SPINE_VDD[0]]
    for column, role in enumerate(roles):
        if role == "Hu1":
            edges += [column * PITCH_X, column * PITCH_X + UNIT_W]
    edges.append(X_END + 0.1)
    rect("met1", SPINE_VDD[0], y0 - 0.72, X_END + 0.1, y0 - 0.32)
    for left, right in zip(edges[::2], edges[1::2]):
        rect("met1", left, y0 - 0.72, right, y0 + 0.38)
    for y in (y0 - 0.5, y0 + 0.16):
        cut("via1", -2.7, y)

    if gate_net == "vdd":
        return

    # tracks above the drains, legs joined right of the array
    for slot, net in enumerate(TRACKS):
        y = y0 + TRACK_Y + TRACK_PITCH * slot
        if net == "ped_mid":
            columns = [column for column, role in enumerate(roles) if role in ("Hu0", "Hu1")]
            if columns:
                rect("met1", min(columns) * PITCH_X + 0.8, y, max(columns) * PITCH_X + 2.8, y + TRACK_W)
            continue
        if net == "iref":
            rect("met1", SPINE_IREF[0], y, X_END, y + TRACK_W)
            cut("via1", -1.25, y + TRACK_W / 2)
            continue
        join = JOIN_X + 0.7 * JOINED.index(net)
        rect("met1", -0.5, y, join + 0.4, y + TRACK_W)
        cut("via1", join + 0.16, y + TRACK_W / 2)


# ---- Switches --------------------------------------------------------
def strip(x, y_low, y_high, contacts):
    """NMOS strip of width 0.42 from y_low to y_high, contacted at the given heights."""
    rect("diff", x, y_low, x + SWITCH_W, y_high)
    for y in contacts:
        cut("licon", x + 0.21, y)
        rect("li", x + 0.045, y - 0.165, x + 0.375, y + 0.165)


def pad(x, y, gate):
    """Poly contact with li, mcon and met1, centred at (x, y)."""
    rect("poly", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    rect("poly", min(x, gate[0]), gate[1], max(x, gate[2]), gate[1] + 0.15)
    rect("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    cut("licon", x, y)
    rect("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    metal_contact(x, y)


def metal_contact(x, y):
    cut("mcon", x, y)
    rect("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def down(x, y_top, y_bottom, net=None):
    """met2 from a met1 contact at (x, y_top) down to y_bottom."""
    cut("via1", x, y_top)
    rect("met2", x - 0.16, y_bottom, x + 0.16, y_top + 0.16)
    if net:
        label("met2", net, x, y_bottom + 0.2)


def switches():
    y = SWITCH_Y
    # the node end is kept to the contact's minimum, because its junction
    # leaks straight into the node
    dump_y, leg_y, node_y, node_end = y + 0.25, y + 0.95, y + 1.545, y + 1.69
    lower, upper = (y + 0.5, y + 0.45), (y + 1.25, y + 1.45)
    reset = SWITCH_X + SWITCH_PITCH
    selects = {leg: (select, select_b) for leg, select, select_b in gen_core.STEERING}
    legs = ["legh"] + [f"leg{bit}" for bit in range(gen_core.LEG_BITS)]
    leg_track = {net: y - 3.0 - 0.8 * index for index, net in enumerate(legs)}

    # reset T: XR1 from az to rst_m, then XR3, XR2 and the dummy XR4 in one strip
    dummy_gate, dummy_y, dummy_end = y + 1.8, y + 2.245, y + 2.39
    strip(SWITCH_X, y + 0.75, y + 1.9, [y + 1.0, y + 1.65])
    strip(reset, y, dummy_end, [dump_y, leg_y, node_y, dummy_y])
    metal_contact(reset + 0.21, dummy_y)
    rect("nsdm", reset - 0.125, y + 1.9, reset + 0.545, dummy_end + 0.125)
    rect("poly", reset - 0.13, dummy_gate, reset + 1.295, dummy_gate + 0.15)
    rect("poly", reset + 1.145, lower[1], reset + 1.295, dummy_gate + 0.15)
    rect("li", SWITCH_X + 0.045, y + 0.85, reset + 0.375, y + 1.10)
    rect("poly", SWITCH_X - 0.13, upper[0], reset + 0.55, upper[0] + 0.15)
    pad(reset - 0.8, upper[1], (reset - 0.8, upper[0], reset + 0.55))
    pad(reset + 1.22, lower[1], (reset - 0.13, lower[0], reset + 1.22))
    metal_contact(SWITCH_X + 0.21, y + 1.65)
    down(SWITCH_X + 0.21, y + 1.65, BOTTOM, "az")
    down(reset - 0.8, upper[1], BOTTOM, "rst")
    down(reset + 1.22, lower[1], BOTTOM, "rst_b")

    # steering pairs: dump, select_b, leg, select, node
    for index, net in enumerate(legs):
        x = reset + SWITCH_PITCH * (index + 1)
        strip(x, y, node_end, [dump_y, leg_y, node_y])
        pad(x - 0.8, lower[1], (x - 0.8, lower[0], x + 0.55))
        pad(x + 1.22, upper[1], (x - 0.13, upper[0], x + 1.22))
        down(x - 0.8, lower[1], BOTTOM, selects[net][1])
        down(x + 1.22, upper[1], BOTTOM, selects[net][0])
        metal_contact(x + 0.21, leg_y)
        down(x + 0.21, leg_y, leg_track[net])
        cut("via2", x + 0.21, leg_track[net] + 0.2)
        join = JOIN_X + 0.7 * JOINED.index(net)
        rect("met3", join - 0.05, leg_track[net], x + 0.41, leg_track[net] + 0.4)
        cut("via2", join + 0.16, leg_track[net] + 0.2)
        rect("met2", join, leg_track[net], join + 0.32, (ROWS + 1) * ROW_PITCH)

    # dump and node contacts of every strip with a dump end
    last = reset + SWITCH_PITCH * len(legs)
    for x in [reset + SWITCH_PITCH * index for index in range(len(legs) + 1)]:
        metal_contact(x + 0.21, dump_y)
        rect("met1", x + 0.05, y - 0.6, x + 0.37, dump_y + 0.16)
        metal_contact(x + 0.21, node_y)
        rect("met1", x + 0.05, node_y - 0.16, x + 0.37, y + 2.7)
    rect("nsdm", SWITCH_X - 0.2, y - 0.125, last + 0.545, y + 2.025)

    # node bus under a dump shield, dump bus below the strips
    stack_x = last + 2.0
    rect("met1", reset + 0.05, y + 2.3, stack_x + 0.3, y + 2.7)
    rect("met1", SWITCH_X - 1.8, y - 0.6, last + 0.37, y - 0.3)
    rect("met1", SWITCH_X - 1.8, y - 0.6, SWITCH_X - 1.4, y + 3.34)
    rect("met1", SWITCH_X - 1.8, y + 3.0, stack_x + 0.3, y + 3.34)
    rect("met2", SWITCH_X - 1.8, y + 2.0, stack_x - 0.6, y + 3.34)
    x = SWITCH_X - 1.6
    while x < stack_x - 0.8:
        cut("via1", x, y + 3.17)
        x += 2.0
    label("met1", "dump", SWITCH_X - 1.6, y - 0.45)
    label("met1", "node", reset + 1.5, y + 2.5)

    # MIM: bottom plate on vss, node through a via stack onto the top plate
    stack(stack_x, y + 2.5, 4)
    width, length = gen_core.MIM_W, gen_core.MIM_L
    x0, y0 = stack_x + 3.6, y - 0.5
    rect("capm", x0, y0, x0 + width, y0 + length)
    rect("met4", x0, y0, x0 + width, y0 + length)
    rect("met3", x0 - 0.4, y - 2.2, x0 + width + 0.4, y0 + length + 0.4)
    rect("met4", stack_x - 0.3, y + 2.2, x0 + 1.0, y + 2.8)
    via_x = x0 + 0.5
    while via_x < x0 + width - 0.4:
        via_y = y0 + 0.5
        while via_y < y0 + length - 0.4:
            cut("via3", via_x, via_y)
            via_y += 1.0
        via_x += 1.0

    # substrate tap and vss line under the switches and the plate
    right = x0 + width + 0.4
    rect("tap", SWITCH_X - 2.0, y - 1.6, right - 0.2, y - 1.2)
    rect("psdm", SWITCH_X - 2.125, y - 1.725, right - 0.075, y - 1.075)
    rect("li", SWITCH_X - 1.95, y - 1.565, right - 0.25, y - 1.235)
    rect("met1", SWITCH_X - 2.0, y - 1.7, right, y - 1.1)
    x = SWITCH_X - 1.7
    while x < right - 0.4:
        cut("licon", x, y - 1.4)
        cut("mcon", x, y - 1.4)
        if x > x0:
            cut("via1", x, y - 1.4)
            rect("met2", x - 0.2, y - 1.6, x + 0.2, y - 1.2)
            cut("via2", x, y - 1.4)
        x += 1.0
    label("met1", "vss", SWITCH_X - 1.0, y - 1.4)


# ---- Top ------------------------------------------------------------
def main():
    sites = placement()
    check(sites)
    active_roles = [["dummy"] + [sites[(r, c)] for c in range(COLUMNS)] + ["dummy"] for r in range(ROWS)]
    ring = ["dummy"] * (COLUMNS + 2)
    for index, roles in enumerate([ring] + active_roles + [ring]):
        row(index, roles, "vdd" if roles is ring else "iref")

    # closing tap above the last row, within reach of its drains
    top = (ROWS + 1) * ROW_PITCH + DRAIN_TOP + 0.525
    tap(top)
    rect("met1", SPINE_VDD[0], top - 0.2, X_END + 0.1, top + 0.2)
    cut("via1", -2.7, top)
    rect("nwell", -2.0, -1.2, X_END + 0.6, top + 0.6)
    rect("met2", SPINE_VDD[0], -0.72, SPINE_VDD[1], top + 0.2)
    rect("met2", SPINE_IREF[0], ROW_PITCH + 1.8, SPINE_IREF[1], (ROWS + 1) * ROW_PITCH)
    label("met2", "vdd", -2.7, 0.0)
    label("met2", "iref", -1.25, ROW_PITCH + 2.5)

    switches()

    library = gdstk.Library("lumen_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    target = ROOT / "build" / "layout" / "lumen_core.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)


if __name__ == "__main__":
    main()
