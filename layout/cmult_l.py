"""cmult_l layout: IHP PCells placed and wired in rows, each row with its own channel of Metal3 tracks."""
import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import klayout.db as db

sys.modules["pya"] = db
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

# devices: kind, w (um, one unit), l (um), m, drain, gate, source; bodies on vdd (pmos) and vss (nmos)
# Copied from spice/ccii.sp with its ports renamed as spice/cmult_l.sp wires them (z is n). xfb, the M2
# gate, is a port of its own: the filter joins it to x through its loop probe. A device with m is one PCell of m fingers. The Z stack (m=10 in the netlist)
# is drawn as Z_UNITS separate units whose middle nodes pZ1, mZ1 and nZ1 are tied, as the merged netlist has them.
DEVICES = {
    "MB0c": ("n", 2, 10, 1, "ib", "ib", "nb"),
    "MB0": ("n", 1, 10, 2, "nb", "nb", "vss"),
    "MT": ("n", 1, 10, 6, "tail", "nb", "vss"),
    "MC_t": ("n", 1, 10, 1, "t", "ib", "bt0"),
    "MLt": ("n", 1, 10, 1, "bt0", "nb", "vss"),
    "MC_vbp": ("n", 1, 10, 1, "vbp", "ib", "b_vbp"),
    "ML_vbp": ("n", 1, 10, 1, "b_vbp", "nb", "vss"),
    "MC_gp": ("n", 1, 10, 1, "gp", "ib", "b_gp"),
    "ML_gp": ("n", 1, 10, 1, "b_gp", "nb", "vss"),
    "MC_cp": ("n", 1, 25, 1, "cp", "ib", "b_cp"),
    "ML_cp": ("n", 1, 25, 1, "b_cp", "nb", "vss"),
    "PB1": ("p", 2, 10, 1, "vbp", "vbp", "vdd"),
    "PB5": ("p", 2, 25, 1, "cn1", "vbp", "vdd"),
    "PB6": ("p", 2, 25, 1, "cn2", "vbp", "vdd"),
    "PG": ("p", 2, 10, 5, "gp", "gp", "vdd"),
    "PS": ("p", 0.15, 67, 1, "bp", "cp", "vdd"),
    "PD": ("p", 2, 2, 1, "cp", "cp", "bp"),
    "ND": ("n", 4, 1, 2, "cn1", "cn1", "na"),
    "NS": ("n", 0.3, 50, 1, "na", "cn1", "vss"),
    "NE": ("n", 4, 1, 2, "cn2", "cn2", "ne"),
    "NSE": ("n", 0.3, 150, 1, "ne", "cn2", "na"),
    "M1": ("n", 4, 2, 1, "f1", "y", "tail"),
    "M2": ("n", 4, 2, 1, "f2", "xfb", "tail"),
    "P3": ("p", 2, 10, 7, "f1", "vbp", "vdd"),
    "P4": ("p", 2, 10, 7, "f2", "vbp", "vdd"),
    "P5": ("p", 10, 2, 1, "m", "cp", "f1"),
    "P6": ("p", 10, 2, 1, "o1", "cp", "f2"),
    "N9": ("n", 4, 1, 1, "m", "m", "m0"),
    "N7": ("n", 0.3, 20, 1, "m0", "m0", "vss"),
    "N8": ("n", 0.3, 20, 1, "a8", "m0", "vss"),
    "N10": ("n", 4, 1, 1, "o1", "m", "a8"),
    "Pb": ("p", 0.15, 8, 1, "gn", "o1", "vdd"),
    "NG": ("n", 6, 2, 1, "gn", "gn", "vss"),
    "PT1": ("p", 0.15, 0.5, 1, "t1", "t1", "vdd"),
    "PT2": ("p", 0.15, 0.5, 1, "t", "t", "t1"),
    "PX0": ("p", 2, 10, 1, "pX", "gp", "vdd"),
    "PX1": ("p", 1, 2, 1, "x", "cp", "pX"),
    "NX2": ("n", 4, 1, 1, "x", "cn2", "mX"),
    "NX1": ("n", 4, 1, 1, "mX", "cn1", "nX"),
    "NX0": ("n", 1, 20, 1, "nX", "gn", "vss"),
    "PZ10": ("p", 2, 10, 1, "pZ1", "gp", "vdd"),
    "PZ11": ("p", 1, 2, 1, "n", "cp", "pZ1"),
    "NZ12": ("n", 4, 1, 1, "n", "cn2", "mZ1"),
    "NZ11": ("n", 4, 1, 1, "mZ1", "cn1", "nZ1"),
    "NZ10": ("n", 1, 20, 1, "nZ1", "gn", "vss"),
}
Z_UNITS = 10

# capacitors: side (um), top plate, bottom plate
CAPS = {
    "CL1": (63.93, "n", "x"), "CL2": (63.93, "n", "x"), "CL3": (63.93, "n", "x"), "CL4": (63.93, "n", "x"),
    "CXa": (57.6, "x", "vss"), "CXb": (57.6, "x", "vss"),
    "Cc": (44.72, "o1", "t"),
}
CAP_ROWS = [["CL1", "CL2", "CXa"], ["CL3", "CL4", "CXb"]]  # above and below the transistors

# rows from the bottom up; the five unit rows hold the x-side stack in the middle, a dummy at each end
UNIT_ROWS = [("NX0", "NZ10"), ("NX1", "NZ11"), ("NX2", "NZ12"), ("PX1", "PZ11"), ("PX0", "PZ10")]
ROWS = [
    ["PG", "PB1", "PB5", "PB6", "PS", "PD", "Pb", "PT1", "PT2"],
    ["P3", "P5", "P6", "P4"],
    ["M1a", "M2a", "M2b", "M1b", "MT", "N9", "N7", "N8", "N10", "NG", "ND", "NE", "NS"],
    ["MB0c", "MB0", "MC_t", "MLt", "MC_vbp", "ML_vbp", "MC_gp", "ML_gp", "MC_cp", "ML_cp", "NSE"],
]
HALVES = {"M1a": "M1", "M1b": "M1", "M2a": "M2", "M2b": "M2"}  # the input pair as ABBA, each half w/2
PORTS = ["n", "y", "x", "xfb", "ib", "vdd", "vss"]

LAYERS = {"poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m2": (10, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
          "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0)}
M4_LABEL = (50, 25)
TRACK, SPINE, GAP = 0.8, 0.8, 1.0  # channel track pitch, spine pitch, space between devices

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cmult_l")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def box(name, x0, y0, x1, y1):
    x0, y0, x1, y1 = (round(v / 0.005) * 0.005 for v in (x0, y0, x1, y1))  # the 5 nm drawing grid
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(name, x, y, size=0.19):
    x, y = round(x / 0.005) * 0.005, round(y / 0.005) * 0.005
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {k: v * 1e-6 if k in "wl" else v for k, v in params.items()})
    return pcells[key]


def shapes_of(cell, name):
    return sorted((p.bbox().to_dtype(layout.dbu) for p in db.Region(cell.begin_shapes_rec(layer[name])).merged().each()),
                  key=lambda b: b.left)


def place(cell, x, y, rotate=False):
    trans = db.DCplxTrans(1, 90 if rotate else 0, False, round(x / 0.005) * 0.005, round(y / 0.005) * 0.005)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# ---- one transistor: PCell, a poly bar and contact over the fingers, and a Via1 on every terminal


def transistor(kind, w, l, fingers, drain, gate, source, x, y):
    """Returns the pins (net, x, y) of its Via1s, its width and its height above y."""
    cell = pcell("pmos" if kind == "p" else "nmos", w=round(w * fingers, 3), l=l, ng=fingers)
    x += -cell.dbbox().left
    place(cell, x, y)
    active_top = y + max(w, 0.3)  # narrow fingers get a 0.3 um contact head
    pins = []
    stripes = sorted({round(b.center().x, 3) for b in shapes_of(cell, "cont")})
    for n, stripe in enumerate(stripes):
        via_y = active_top - 0.145
        box("m1", x + stripe - 0.15, via_y - 0.175, x + stripe + 0.15, via_y + 0.145)  # M1.d: 0.09 um2
        via("via1", x + stripe, via_y)
        pins.append((source if n % 2 == 0 else drain, x + stripe, via_y))

    gates = shapes_of(cell, "poly")
    bar = active_top + 0.30
    for finger in gates:
        box("poly", x + finger.left, y + w, x + finger.right, bar + 0.36)
    box("poly", x + gates[0].left, bar, x + gates[-1].right, bar + 0.36)
    gate_x, gate_y = x + gates[0].center().x, bar + 0.18
    via("cont", gate_x, gate_y, 0.16)
    box("m1", gate_x - 0.155, gate_y - 0.155, gate_x + 0.155, gate_y + 0.545)
    via("via1", gate_x, gate_y + 0.40)
    pins.append((gate, gate_x, gate_y + 0.40))
    return pins, cell.dbbox().width(), bar + 0.8 - y


# ---- rows and channels

def build_row(entries, y, pitch=None):
    """A tap strip along the bottom, then the devices (kind, w, l, fingers, d, g, s); returns pins and the row's top."""
    kind = entries[0][0]
    x = x_rows
    pins, height = [], 0
    for entry in entries:
        pin, width, tall = transistor(*entry, x, y + 2.2)
        pins += pin
        height = max(height, tall)
        x += (pitch or width + GAP)
    x_end = x
    rail = "vdd" if kind == "p" else "vss"
    tap = pcell("ntap1" if kind == "p" else "ptap1", w=1.0, l=round(x_end - x_rows + 3, 2))
    place(tap, x_end, y + 0.2, rotate=True)
    box("m1", x_rows - 2.0, y + 0.45, x_rows - 1.0, y + 0.95)
    via("via1", x_rows - 1.5, y + 0.7)
    pins.append((rail, x_rows - 1.5, y + 0.7))
    if kind == "p":
        box("nwell", x_rows - 3.5, y - 0.3, x_end + 0.5, y + 2.2 + height)
    return pins, y + 2.2 + height


def channel(pins, y):
    """One Metal3 track a net above the row, each pin's Metal2 stub up to it; returns (tracks, top)."""
    nets = sorted({net for net, _, _ in pins}, key=lambda n: min(px for net, px, _ in pins if net == n))
    tracks = {net: y + 0.6 + k * TRACK for k, net in enumerate(nets)}
    for net, px, py in pins:
        ty = tracks[net]
        box("m2", px - 0.1, py - 0.145, px + 0.1, ty + 0.145)
        via("via2", px, ty)
    return tracks, y + 0.6 + len(nets) * TRACK + 0.4


def unit_entries(name, x_name):
    kind, w, l, m, d, g, s = DEVICES[name]
    rail = "vdd" if kind == "p" else "vss"
    dummy = (kind, w, l, 1, rail, rail, rail)
    half = [(kind, w, l, 1, d, g, s)] * (Z_UNITS // 2)
    return [dummy, *half, (kind, *DEVICES[x_name][1:3], 1, *DEVICES[x_name][4:]), *half, dummy]


def entries_of(names):
    out = []
    for name in names:
        kind, w, l, m, d, g, s = DEVICES[HALVES.get(name, name)]
        out.append((kind, w / 2, l, 1, d, g, s) if name in HALVES else (kind, w, l, m, d, g, s))
    return out


all_rows = [unit_entries(z, xname) for xname, z in UNIT_ROWS] + [entries_of(r) for r in ROWS]
# a Metal4 spine at the left joins the tracks of a net that more than one row uses, and takes ports and plates
row_nets = [{net for entry in row for net in entry[4:]} | {"vdd" if row[0][0] == "p" else "vss"} for row in all_rows]
all_nets = sorted(set().union(*row_nets))
plated = {net for _, *plates in CAPS.values() for net in plates}
spined = [net for net in all_nets if sum(net in nets for nets in row_nets) > 1 or net in PORTS or net in plated]
# the nets that reach the capacitors sit nearest the rows; vss between x and n keeps C_L' free of spine coupling
plate_nets = ["x", "vss", "n", "o1", "t"]
spined = [n for n in spined if n not in plate_nets] + plate_nets
spine_x = {net: 1.0 + k * SPINE for k, net in enumerate(spined)}
x_rows = 1.0 + len(spined) * SPINE + 4.0
unit_pitch = max(pcell("nmos" if kind == "n" else "pmos", w=w, l=l, ng=1).dbbox().width()
                 for pair in UNIT_ROWS for kind, w, l, *_ in map(DEVICES.get, pair)) + 1.2

joins = {net: [] for net in spined}  # y of every connection on each spine
y = 0.0
for n, entries in enumerate(all_rows):
    pins, row_top = build_row(entries, y, unit_pitch if n < len(UNIT_ROWS) else None)
    tracks, y = channel(pins, row_top + 0.3)
    for net, ty in tracks.items():
        xs = [px for nt, px, _ in pins if nt == net]
        left = spine_x[net] - 0.2 if net in spine_x else min(xs) - 0.2
        box("m3", left, ty - 0.15, max(xs) + 0.2, ty + 0.15)
        if net in spine_x:
            via("via3", spine_x[net], ty)
            joins[net].append(ty)
    y += 1.0
rows_top = y

# ---- capacitors
# Between the rows and each row of capacitors run three plate lines, n on TopMetal1 nearest the rows, then
# x on Metal5, then vss on Metal4. A tab from each plate drops to its line, so no tab crosses a line on
# its own layer, and no spine but its own reaches the Metal4 vss line.


def stack_m5(x, y):
    box("m5", x - 0.5, y - 0.6, x + 0.5, y + 0.6)
    for dy in (-0.25, 0.25):
        via("via4", x, y + dy)


def stack_tm1(x, y):
    via("topvia1", x, y, 0.42)
    stack_m5(x, y)


lines = {"n": ("tm1", 2.0), "x": ("m5", 1.6), "vss": ("m4", 1.0)}
for side, names in zip((-1, 1), CAP_ROWS):
    base = -0.5 if side < 0 else rows_top
    line_y = {net: base + side * (3.0 + 4.0 * k) for k, net in enumerate(lines)}
    edge = base + side * 14.0
    left, reach = x_rows, {}
    for name in names:
        size, top_net, bottom_net = CAPS[name]
        bottom = edge if side > 0 else edge - size
        place(pcell("cmim", w=size, l=size), left + 0.6, bottom)
        for (plate, width), net, along in ((("tm1", 2.0), top_net, 0.3), (("m5", 1.6), bottom_net, 0.7)):
            tab_x = left + 0.6 + size * along
            inside = bottom + 1.5 if side > 0 else bottom + size - 1.5
            to = line_y[net]
            past = width / 2 if lines[net][0] != plate else 0
            box(plate, tab_x - width / 2, inside, tab_x + width / 2, to - side * past)
            if plate == "tm1" and lines[net][0] == "m5":
                via("topvia1", tab_x, to, 0.42)
            if plate == "m5" and lines[net][0] == "m4":
                for dx in (-0.45, 0, 0.45):
                    via("via4", tab_x + dx, to)
            reach[net] = max(reach.get(net, 0), tab_x + width)
        left += size + 4.2
    for net, line in line_y.items():
        plate, width = lines[net]
        box(plate, spine_x[net] - 1.0, line - width / 2, reach[net], line + width / 2)
        if plate == "tm1":
            stack_tm1(spine_x[net], line)
        elif plate == "m5":
            stack_m5(spine_x[net], line)
        joins[net].append(line)

# C_c beside the spines, halfway up: o1 on its top plate, t on its bottom plate
size, top_net, bottom_net = CAPS["Cc"]
middle, left = rows_top / 2, -size - 8.0
place(pcell("cmim", w=size, l=size), left, middle - size / 2)
box("tm1", left + size - 2, middle + 3.0, spine_x[top_net] + 1.0, middle + 5.0)
stack_tm1(spine_x[top_net], middle + 4.0)
box("m5", left + size - 2, middle - 4.8, spine_x[bottom_net] + 0.5, middle - 3.2)
stack_m5(spine_x[bottom_net], middle - 4.0)
joins[top_net].append(middle + 4.0)
joins[bottom_net].append(middle - 4.0)

# ---- spines and port labels
for net, ys in joins.items():
    box("m4", spine_x[net] - 0.15, min(ys) - 0.6, spine_x[net] + 0.15, max(ys) + 0.6)
    if net in PORTS:
        top.shapes(layout.layer(*M4_LABEL)).insert(db.DText(net, db.DTrans(spine_x[net], min(ys))))

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmult_l.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
area = top.dbbox().width() * top.dbbox().height()
print(f"cmult_l: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um, {area:.0f} um2 -> {out}")
