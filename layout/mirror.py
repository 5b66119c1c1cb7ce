"""Draw the mirror cell and write build/gds/mirror.gds."""
from collections import namedtuple
from pathlib import Path

import gdstk

NWELL, DIFF, TAP, PSDM, NSDM = (64, 20), (65, 20), (65, 44), (94, 20), (93, 44)
POLY, LICON, NPC, LI, MCON = (66, 20), (66, 44), (95, 20), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)

# all sizes in nm
UNIT_W, CAS_W, L = 20000, 2500, 500
TRACK_PITCH, TRUNK_PITCH = 500, 800
SPINE, TRUNKS = 2000, 44
PORTS = {"drain", "tail", "cha", "chb", "capa", "capb"} | {f"rsel{k}" for k in range(4)} | {f"trim{k}" for k in range(5)}

# the steering node swings by the capacitor threshold every half period, so its track lies
# nearest the devices, which keeps its stubs short beside the cascode gate stubs
NEAR = ("steer", "tail", "drain")

Dev = namedtuple("Dev", "name w l d g s")

cell = gdstk.Cell("mirror")


def box(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def label(layer, net, x, y):
    cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=layer[0], texttype=5))


def spread(start, end, size, pitch):
    count = max(1, (end - start - size) // pitch + 1)
    first = start + (end - start - (count - 1) * pitch - size) // 2 // 5 * 5
    return [first + i * pitch for i in range(count)]


def gate_gap(length):
    return max(110, 335 - length // 2)


def width_x(length):
    return 460 + 2 * gate_gap(length) + length


# common-centroid placement

def interleave(nrow, ncol, fixed, groups, triples):
    half_r, half_c = nrow // 2, ncol // 2
    grid = dict(fixed)
    for first, second, k in triples:
        for name, sign in ((first, -1), (second, 1)):
            for slot in ((sign * k, 1), (sign * k, -1), (-2 * sign * k, 0)):
                assert slot not in grid
                grid[slot] = name
    pairs = [(c, r) for r in range(-half_r, half_r + 1) for c in range(-half_c, half_c + 1)
             if (r > 0 or (r == 0 and c > 0)) and (c, r) not in grid]
    pairs.sort(key=lambda slot: (abs(slot[0]) / half_c) ** 2 + (abs(slot[1]) / max(half_r, 1)) ** 2)
    total = {name: count for name, count in groups}
    left = dict(total)
    for slot in pairs:
        assert (-slot[0], -slot[1]) not in grid
        wanted = [name for name in total if left[name] > 0]
        name = max(wanted, key=lambda n: left[n] / total[n]) if wanted else None
        if name:
            left[name] -= 1
        grid[slot] = grid[(-slot[0], -slot[1])] = name
    assert not any(left.values()), left
    return [[grid[(c, r)] for c in range(-half_c, half_c + 1)] for r in range(-half_r, half_r + 1)]


# rows

rows = []
tracks = {}
cursor = {"y": 0}


def add_track(net, y, x):
    tracks.setdefault(net, []).append((y, x))


def draw_row(slots, kind, rail, height, bottom_taps=False, over=(), dummy=None, xl=0):
    # every terminal drops on met1 to its net's met2 track in the bus under the row,
    # or to a track over the fingers for the nets in over; a None slot is a dummy
    gap = 270
    xs, x = [], xl + 400
    for dev in slots:
        xs.append(x)
        x += width_x((dev or dummy).l) + gap
    xr = x - gap + 400

    nets = {net for dev in slots if dev for net in (dev.s, dev.g, dev.d)}
    bus = sorted(net for net in nets if net != rail and net not in over and net not in NEAR)
    bus += [net for net in reversed(NEAR) if net in nets]
    base = cursor["y"] + 300
    bus_y = {net: base + 150 + i * TRACK_PITCH for i, net in enumerate(bus)}
    depth = 1220 if bottom_taps else 650
    y0 = base + len(bus) * TRACK_PITCH + 300 + depth
    y1 = y0 + height
    gate_licon = y0 - (1120 if bottom_taps else 550)
    over_y = {net: y0 + 800 + i * 700 for i, net in enumerate(sorted(over))}

    implant, tap_implant = (PSDM if kind == "p" else NSDM), (NSDM if kind == "p" else PSDM)

    # devices
    for dev, x0 in zip(slots, xs):
        # a dummy keeps a finger's diffusion and poly but no channel, so that it is no transistor
        # in the extracted netlist; its pieces are tied to the rail so that no node floats
        if dev is None:
            sg = gate_gap(dummy.l)
            gl, gr = x0 + 230 + sg, x0 + 230 + sg + dummy.l
            xg = (gl + gr) // 2
            box(DIFF, x0, y0, gl - 75, y0 + dummy.w)
            box(DIFF, gr + 75, y0, gr + sg + 230, y0 + dummy.w)
            box(POLY, gl, gate_licon - 80, gr, y0 + dummy.w + 130)
            box(LICON, xg - 85, gate_licon, xg + 85, gate_licon + 170)
            box(LI, x0 + 45, gate_licon - 100, xg + 85, gate_licon + 270)
            contacts = spread(y0 + 60, y0 + dummy.w - 60, 170, 340)
            for xc, low in ((x0 + 130, gate_licon - 100), (gr + 210, contacts[0] - 100)):
                for yc in contacts:
                    box(LICON, xc - 85, yc, xc + 85, yc + 170)
                box(LI, xc - 85, low, xc + 85, y1 + 590)
            continue

        sg = gate_gap(dev.l)
        gl, gr = x0 + 230 + sg, x0 + 230 + sg + dev.l
        xg = (gl + gr) // 2
        box(DIFF, x0, y0, gr + sg + 230, y0 + dev.w)
        box(POLY, gl, gate_licon - 80, gr, y0 + dev.w + 130)
        if dev.l < 270:
            box(POLY, xg - 135, gate_licon - 80, xg + 135, gate_licon + 250)
        box(LICON, xg - 85, gate_licon, xg + 85, gate_licon + 170)
        box(LI, xg - 85, gate_licon - 100, xg + 85, gate_licon + 270)
        contacts = spread(y0 + 60, y0 + dev.w - 60, 170, 340)
        li_bottom, li_top = contacts[0] - 100, contacts[-1] + 270
        vias = spread(li_bottom, li_top, 170, 360)
        for side, xc, net in (("s", x0 + 145, dev.s), ("d", gr + sg + 85, dev.d)):
            for yc in contacts:
                box(LICON, xc - 85, yc, xc + 85, yc + 170)
            for yc in vias:
                box(MCON, xc - 85, yc, xc + 85, yc + 170)
            low = y0 - 590 if side == "s" and bottom_taps else li_bottom
            box(LI, xc - 85, low, xc + 85, y1 + 590 if net == rail else li_top)
            top, bottom = vias[-1] + 230, vias[0] - 60
            if net == rail:
                top = y1 + 900
            elif net in over:
                box(VIA1, xc - 75, over_y[net] - 75, xc + 75, over_y[net] + 75)
                add_track(net, over_y[net], xc)
            else:
                bottom = bus_y[net] - 160
                box(VIA1, xc - 75, bus_y[net] - 75, xc + 75, bus_y[net] + 75)
                add_track(net, bus_y[net], xc)
            box(MET1, xc - 130, bottom, xc + 130, top)
        ty = bus_y[dev.g]
        box(MCON, xg - 85, gate_licon, xg + 85, gate_licon + 170)
        box(MET1, xg - 130, ty - 160, xg + 130, gate_licon + 230)
        box(VIA1, xg - 75, ty - 75, xg + 75, ty + 75)
        add_track(dev.g, ty, xg)
    box(NPC, xl, gate_licon - 100, xr, gate_licon + 270)
    box(implant, xl, y0 - 125, xr, y1 + 125)

    # taps
    box(TAP, xl, y1 + 300, xr, y1 + 710)
    box(tap_implant, xl - 125, y1 + 175, xr + 125, y1 + 835)
    box(LI, xl, y1 + 420, xr, y1 + 590)
    for xc in spread(xl + 100, xr - 100, 170, 340):
        box(LICON, xc, y1 + 420, xc + 170, y1 + 590)
    for xc in spread(xl + 100, xr - 100, 170, 360):
        box(MCON, xc, y1 + 420, xc + 170, y1 + 590)
    # a 20 um finger reaches past 15 um from the top taps (LU.3), so long rows get a second
    # row of tap segments between the gates at the bottom
    if bottom_taps:
        gate_left = [x0 + 230 + gate_gap(L) for x0 in xs]
        starts = [xl] + [x + L + 100 for x in gate_left]
        ends = [x - 100 for x in gate_left] + [xr]
        for a, b in zip(starts, ends):
            box(TAP, a, y0 - 710, b, y0 - 300)
            box(LICON, (a + b) // 2 // 5 * 5 - 85, y0 - 590, (a + b) // 2 // 5 * 5 + 85, y0 - 420)
        box(NSDM, xl - 125, y0 - 835, xr + 125, y0 - 175)
        box(LI, xl, y0 - 590, xr, y0 - 420)
    rows.append({"rail": rail, "bottom": y0 - depth, "top": y1 + 900, "rail_y": (y1 + 300, y1 + 1500),
                 "xl": xl, "xr": xr})
    cursor["y"] = y1 + 1500


# strip of switches

nmos, range_p, trim_p = [], [], []
for k in range(4):
    range_p += [Dev(f"invp{k}", 1000, 150, f"rselb{k}", f"rsel{k}", "vdd"),
                Dev(f"gpassp{k}", 500, 2000, "drain", f"rselb{k}", f"gout{k}"),
                Dev(f"goff{k}", 500, 2000, f"gout{k}", f"rsel{k}", "vdd"),
                Dev(f"cpassp{k}", 500, 2000, "vcas", f"rselb{k}", f"gcas{k}"),
                Dev(f"coff{k}", 500, 2000, f"gcas{k}", f"rsel{k}", "vdd")]
    nmos += [Dev(f"invn{k}", 500, 150, f"rselb{k}", f"rsel{k}", "vss"),
             Dev(f"gpassn{k}", 500, 2000, "drain", f"rsel{k}", f"gout{k}"),
             Dev(f"cpassn{k}", 500, 2000, "vcas", f"rsel{k}", f"gcas{k}")]
for k in range(5):
    trim_p += [Dev(f"tinvp{k}", 1000, 150, f"trimb{k}", f"trim{k}", "vdd"),
               Dev(f"tpassp{k}", 500, 2000, "drain", f"trim{k}", f"gtrim{k}"),
               Dev(f"toff{k}", 500, 2000, f"gtrim{k}", f"trimb{k}", "vdd")]
    nmos += [Dev(f"tinvn{k}", 500, 150, f"trimb{k}", f"trim{k}", "vss"),
             Dev(f"tpassn{k}", 500, 2000, "drain", f"trimb{k}", f"gtrim{k}")]
for k in range(2):
    trim_p += [Dev(f"apassp{k}", 500, 2000, "drain", f"trimb{k}", f"galt{k}"),
               Dev(f"aoff{k}", 500, 2000, f"galt{k}", f"trim{k}", "vdd")]
    nmos += [Dev(f"apassn{k}", 500, 2000, "drain", f"trim{k}", f"galt{k}")]
trim_p.append(Dev("casdiode", 3000, 2000, "vcas", "vcas", "vdd"))
nmos += [Dev("nbias", 6000, 2000, "nbias", "nbias", "vss"),
         Dev("nsink", 6000, 2000, "vcas", "nbias", "vss"),
         Dev("steera", 2000, 150, "steer", "cha", "capa"),
         Dev("steerb", 2000, 150, "steer", "chb", "capb")]

# mirror array: diode, trim, copies and outputs

unit = {"dfull": ("dtop", "drain"), "copy": ("nbias", "drain"), "tail": ("ttop", "drain"),
        "out0": ("otop0", "gout0"), "out1": ("otop1", "gout1"), "out2": ("otop2", "gout2"),
        "out3": ("otop3", "gout3")}
sized = {"dfrac": (16900, "drain"), "trim4": (21525, "gtrim4"), "trim3": (21550, "gtrim3"),
         "trim2": (10200, "gtrim2"), "trim1": (15620, "gtrim1"), "alt1": (10000, "galt1"),
         "trim0": (12850, "gtrim0"), "alt0": (10000, "galt0")}
main = interleave(
    5, 37,
    {(0, 0): "out0", (-1, 0): "trim3", (1, 0): "trim2", (-2, 0): "trim1", (2, 0): "alt1",
     (-3, 0): "trim0", (3, 0): "alt0"},
    [("out3", 61), ("out2", 11), ("out1", 1), ("tail", 1), ("dfull", 1), ("dfrac", 1), ("trim4", 1)],
    [("out3", "out2", 4), ("out1", "tail", 5), ("copy", "dfull", 6)])


def main_dev(name, index):
    if name is None:
        return None
    if name in unit:
        drain, gate = unit[name]
        return Dev(f"{name}_{index}", UNIT_W, L, drain, gate, "vdd")
    width, gate = sized[name]
    return Dev(f"{name}_{index}", width, L, "dtop", gate, "vdd")


cascode_gate = {"dcas": ("drain", "vcas", "dtop"), "tcas": ("tail", "vcas", "ttop"),
                "cas0": ("steer", "gcas0", "otop0"), "cas1": ("steer", "gcas1", "otop1"),
                "cas2": ("steer", "gcas2", "otop2"), "cas3": ("steer", "gcas3", "otop3")}
cascodes = interleave(
    5, 35, {(0, 0): "cas0"},
    [("cas3", 61), ("cas2", 11), ("cas1", 1), ("tcas", 1), ("dcas", 5)],
    [("cas3", "cas2", 1), ("cas1", "tcas", 2)])

# rows from the bottom: n switches, p switches, cascodes, mirror

x_rows = SPINE + 600 + TRUNKS * TRUNK_PITCH + 600
draw_row(nmos, "n", "vss", 6000, xl=x_rows)
draw_row(range_p, "p", "vdd", 1000, xl=x_rows)
draw_row(trim_p, "p", "vdd", 3000, xl=x_rows)
dummy_cas = Dev("dummy", CAS_W, L, None, None, None)
dummy_unit = Dev("dummy", UNIT_W, L, None, None, None)
width_cas = 37
draw_row([None] * width_cas, "p", "vdd", CAS_W, dummy=dummy_cas, xl=x_rows)
for r, line in enumerate(cascodes):
    slots = [None] + [Dev(f"{n}_{r}_{c}", CAS_W, L, *cascode_gate[n]) if n else None
                      for c, n in enumerate(line)] + [None]
    draw_row(slots, "p", "vdd", CAS_W, dummy=dummy_cas, xl=x_rows)
draw_row([None] * width_cas, "p", "vdd", CAS_W, dummy=dummy_cas, xl=x_rows)
draw_row([None] * 39, "p", "vdd", 21550, bottom_taps=True, dummy=dummy_unit, xl=x_rows)
for r, line in enumerate(main):
    slots = [None] + [main_dev(n, f"{r}_{c}") for c, n in enumerate(line)] + [None]
    draw_row(slots, "p", "vdd", 21550, bottom_taps=True,
             over=("dtop", "nbias", "ttop", "otop0", "otop1", "otop2", "otop3"), dummy=dummy_unit, xl=x_rows)
draw_row([None] * 39, "p", "vdd", 21550, bottom_taps=True, dummy=dummy_unit, xl=x_rows)

# wells and supply spines
x_right = max(row["xr"] for row in rows)
p_rows = rows[1:]
box(NWELL, x_rows - 300, p_rows[0]["bottom"] - 300, x_right + 300, p_rows[-1]["top"] + 200)
spine_bottom = p_rows[0]["rail_y"][0]
spine_top = p_rows[-1]["rail_y"][1]
box(MET1, 0, spine_bottom, SPINE, spine_top)
box(MET1, x_right + 600, spine_bottom, x_right + 600 + SPINE, spine_top)
for row in rows:
    y_low, y_high = row["rail_y"]
    if row["rail"] == "vdd":
        box(MET1, 0, y_low, x_right + 600 + SPINE, y_high)
    else:
        box(MET1, row["xl"], y_low, row["xr"], y_high)
        label(MET1, "vss", row["xl"] + 500, (y_low + y_high) // 2)
label(MET1, "vdd", SPINE // 2, (spine_bottom + spine_top) // 2)

# tracks and trunks
shared = sorted(net for net, pieces in tracks.items() if len({p[0] for p in pieces}) > 1)
assert len(shared) <= TRUNKS, len(shared)
trunk_x = {net: SPINE + 600 + 400 + i * TRUNK_PITCH for i, net in enumerate(shared)}
for net, pieces in tracks.items():
    spans = {}
    for y, x in pieces:
        low, high = spans.get(y, (x, x))
        spans[y] = (min(low, x), max(high, x))
    for y, (x0, x1) in spans.items():
        if net in trunk_x:
            x0 = min(x0, trunk_x[net])
            box(VIA2, trunk_x[net] - 100, y - 100, trunk_x[net] + 100, y + 100)
        box(MET2, x0 - 200, y - 150, x1 + 200, y + 150)
    if net in trunk_x:
        ys = sorted(spans)
        box(MET3, trunk_x[net] - 200, ys[0] - 170, trunk_x[net] + 200, ys[-1] + 170)
    y_label, (x_label, _) = min(spans.items())
    if net in PORTS:
        label(MET2, net, x_label, y_label)

library = gdstk.Library(unit=1e-6, precision=1e-9)
library.add(cell)
Path("build/gds").mkdir(parents=True, exist_ok=True)
library.write_gds("build/gds/mirror.gds")
(x0, y0), (x1, y1) = cell.bounding_box()
print(f"mirror {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
