#!/usr/bin/env python3
"""Draws bugosc_core, the drawn core of bugosc, from its netlist with klayout.db.

    python3 layout/core.py [ip/bugosc_core.spice [build/gds/bugosc_core.gds]]

Reads the .subckt port list and every X line (name, nets, model, w, l) of ip/bugosc_core.spice
and draws each device from the kit's layers (sky130A; its KLayout PCells are not used):
- the mirror units XMU_* with their source switches XMS_* in a common-centroid array, each group
  (the units that share a drain net and a switch gate) placed in point-symmetric pairs, a ring of
  dummy units (every terminal on the substrate net) round the edge, spare slots as dummies at two
  corners; one poly gate line a row;
- the ring XMR* in one row, stage by stage; every other device in the bias/filter row, PMOS then
  NMOS, each in netlist order; each device with its own body tap.
Routing is on regular tracks: a met1 jumper from each terminal to a met2 bus of its net (over
the units' gates in the array, in a channel below the other rows), and a met1 spine at the left
for each net whose buses lie in more than one row.  Every port is labelled on its spine or bus.
Exits non-zero on a line or device it cannot draw, and when a group's centroid lies more than
one unit pitch from the array's centre.  Prints the area and the centroids.
"""
import math
import os
import sys

import klayout.db as db

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CELL = "bugosc_core"
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
          "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
          "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44), "psdm": (94, 20),
          "npc": (95, 20), "met1.label": (68, 5), "met2.label": (69, 5)}
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
HC = 0.29      # source/drain contact row: licon 0.17, 0.06 to the gate and to the diff edge
BUS = 0.5      # met2 bus pitch over the array (0.26 wide: a via with 0.055 and 0.085 of met2)
TRACK = 0.75   # met2 track pitch in a row's channel: 0.49 apart, for less coupling between nodes
GAP = 1.85     # device to device in a row: tap jumper, drain jumper, gate pad and spacings
TALL = 13.0    # a device taller than this gets a tap up its side too (LU.2, LU.3)
SPINE = 0.5    # met1 spine pitch in the field at the left


def fail(msg):
    sys.exit(f"layout/core.py: error: {msg}")


def read_netlist(path):
    """Port list and devices of .subckt bugosc_core; anything else in it is an error."""
    if not os.path.isfile(path):
        fail(f"no netlist {path}")
    lines = []
    for raw in open(path):
        s = raw.split("$")[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    ports, devs, inside = None, [], False
    for s in lines:
        t = s.split()
        if t[0].lower() == ".subckt" and t[1] == CELL:
            ports, inside = t[2:], True
        elif t[0].lower() == ".ends":
            inside = False
        elif inside:
            if not t[0][0] in "Xx" or len(t) < 6 or t[5] not in MODELS:
                fail(f"cannot draw: {s}")
            p = dict(kv.split("=", 1) for kv in t[6:])
            if p.get("m", "1") != "1" or p.get("nf", "1") != "1":
                fail(f"m or nf other than 1: {s}")
            try:
                w, l = float(p["w"]), float(p["l"])
            except (KeyError, ValueError):
                fail(f"w or l missing or not in um: {s}")
            if w < 0.42 or l < 0.15:
                fail(f"w under 0.42 or l under 0.15 um: {s}")
            devs.append(dict(name=t[0], d=t[1], g=t[2], s=t[3], b=t[4], k=MODELS[t[5]], w=w, l=l))
    if ports is None or not devs:
        fail(f"no .subckt {CELL} with devices in {path}")
    return ports, devs


class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(CELL)
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.buses = {}          # (channel, net) -> [y, [x of each via]]
        self.spine_taps = []     # (x_end, y): li tap straps of the array, to the substrate spine

    def box(self, lay, x0, y0, x1, y1):
        g = lambda v: int(round(v * 200)) * 5      # 5 nm grid, in nm
        self.top.shapes(self.li[lay]).insert(db.Box(g(min(x0, x1)), g(min(y0, y1)),
                                                    g(max(x0, x1)), g(max(y0, y1))))

    def sq(self, lay, x, y, h):
        self.box(lay, x - h, y - h, x + h, y + h)

    def licons(self, x0, x1, y):
        """A row of licons (0.17, pitch 0.34) at least 0.1 inside [x0, x1], centred on y."""
        n = int((x1 - x0 - 0.37) / 0.34 + 1e-9) + 1
        s = x0 + round((x1 - x0 - (n - 1) * 0.34 - 0.17) / 2 * 200) / 200
        for i in range(n):
            self.box("licon", s + i * 0.34, y - 0.085, s + i * 0.34 + 0.17, y + 0.085)

    def pad(self, x, y):
        """Poly contact: licon, poly pad, npc, li pad (mcon and jumper come from jumper())."""
        self.sq("licon", x, y, 0.085)
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.sq("npc", x, y, 0.185)
        self.sq("li", x, y, 0.165)

    def jumper(self, chan, net, x, y):
        """mcon at (x, y) on li, met1 to the bus of net in chan, via there."""
        yb = self.buses[(chan, net)][0]
        self.sq("mcon", x, y, 0.085)
        lo, hi = (y - 0.145, yb + 0.16) if yb > y else (yb - 0.16, y + 0.145)
        if hi - lo < 0.4:
            hi = lo + 0.4
        self.box("met1", x - 0.145, lo, x + 0.145, hi)
        self.sq("via", x, yb, 0.075)
        self.buses[(chan, net)][1].append(x)

    def channel(self, chan, nets, y_first, step):
        for i, n in enumerate(dict.fromkeys(nets)):
            self.buses[(chan, n)] = [y_first + step * i, []]


def unit_cell(D, x0, y0, g, chan, drain, sw_gate, sub):
    """A mirror unit over its source switch, one diffusion; sw_gate None draws a dummy."""
    xs, sw = g["xs"], g["sw"]
    D.box("diff", x0 + xs, y0, x0 + xs + sw[0], y0 + g["yw0"])           # switch and neck
    D.box("diff", x0, y0 + g["yw0"], x0 + g["uw"], y0 + g["ytop"])       # unit
    cx = x0 + xs + sw[0] / 2                                               # switch source
    D.licons(x0 + xs, x0 + xs + sw[0], y0 + HC / 2)
    D.sq("li", cx, y0 + HC / 2, 0.165)
    D.jumper(chan, sub, cx, y0 + HC / 2)
    if sw_gate is not None:
        ym = y0 + HC + sw[1] / 2
        D.box("poly", x0 + xs - 0.13, y0 + HC, x0 + xs + sw[0] + 0.25, y0 + HC + sw[1])
        D.pad(x0 + xs + sw[0] + 0.335, ym)
        D.jumper(chan, sw_gate, x0 + xs + sw[0] + 0.335, ym)
    yd = y0 + g["yg1"] + HC / 2                                            # unit drain
    D.licons(x0, x0 + g["uw"], yd)
    D.box("li", x0 + 0.02, yd - 0.165, x0 + g["uw"] - 0.02, yd + 0.165)
    D.jumper(chan, drain, x0 + g["uw"] - 1.0, yd)


def centroids(groups, centre, pitch):
    """Each group's centroid (the mean of its units' centres) less the array's centre, in um;
    fails when either offset exceeds the unit pitch on its axis."""
    figs = []
    for k, pts in groups.items():
        off = [sum(p[i] for p in pts) / len(pts) - centre[i] for i in (0, 1)]
        figs.append((k, len(pts), off[0], off[1]))
        if abs(off[0]) > pitch[0] or abs(off[1]) > pitch[1]:
            fail(f"group {k}: centroid {off[0]:+.3f}, {off[1]:+.3f} um from the centre "
                 f"(unit pitch {pitch[0]:g} x {pitch[1]:g} um)")
    return figs


def place_array(D, units, sub):
    """Common-centroid array; returns its bounds and the centroid figures."""
    u0, s0 = units[0]
    g = dict(uw=u0["w"], ul=u0["l"], sw=(s0["w"], s0["l"]), xs=0.5)
    if g["uw"] < 3.0:
        fail("the array's unit cell needs a unit at least 3 um wide")
    g["yw0"] = HC + g["sw"][1] + 0.3          # neck 0.3 above the switch: diff past its gate
    g["yg0"] = g["yw0"] + 0.3
    g["yg1"] = g["yg0"] + g["ul"]
    g["ytop"] = g["yg1"] + HC
    px, py = g["uw"] + 1.0, g["ytop"] + 1.1   # 1.0 for a row-end gate contact; 1.1 for a tap
    gate = u0["g"]
    groups = {}
    for u, s in units:
        if (u["w"], u["l"], s["w"], s["l"]) != (g["uw"], g["ul"]) + g["sw"]:
            fail(f"{u['name']}/{s['name']}: not the size of the other units")
        if u["g"] != gate or u["s"] != s["d"] or s["s"] != sub or u["k"] + s["k"] != "nn":
            fail(f"{u['name']}/{s['name']}: not a unit over its source switch on {gate}")
        groups.setdefault((u["d"], s["g"]), []).append(u)
    n = len(units)
    # odd rows and columns (a centre slot), near square, fewest spare slots
    best = None
    for c in range(1, 2 * int(math.sqrt(n)) + 3, 2):
        r = math.ceil(n / c)
        r += 1 - r % 2
        key = (r * c - n > c, abs(math.log(c * px / (r * py))), r * c - n)
        if best is None or key < best[0]:
            best = (key, r, c)
    _, R, C = best
    odd = [k for k, v in groups.items() if len(v) % 2]
    if len(odd) > 1:
        fail(f"more than one group with an odd count ({odd}): no common centre")
    pairs = (R * C - 1) // 2
    spare = pairs - sum(len(v) // 2 for v in groups.values())
    # pair i: slot i (row-major) and its point mirror; spare pairs first (two corners), then
    # the groups interleaved by largest deficit, so that each spreads over the whole array
    seq, got = [None] * spare, {k: 0 for k in groups}
    for i in range(pairs - spare):
        k = max(groups, key=lambda k: ((i + 1) * (len(groups[k]) // 2) / (pairs - spare) - got[k],
                                       len(groups[k])))
        got[k] += 1
        seq.append(k)
    slot = {}
    take = {k: iter(v) for k, v in groups.items()}
    for i, k in enumerate(seq):
        if k is not None:
            slot[divmod(i, C)] = next(take[k])
            slot[divmod(R * C - 1 - i, C)] = next(take[k])
    if odd:
        slot[(R // 2, C // 2)] = next(take[odd[0]])
    sw_of = {u["name"]: s for u, s in units}
    nets = [sub] + sorted({s["g"] for _, s in units}) + sorted({u["d"] for u, _ in units}) + [gate]
    nets = list(dict.fromkeys(nets))
    if (len(nets) - 1) * BUS + 0.26 > g["ul"] - 0.2:
        fail(f"{len(nets)} buses do not fit over a unit gate {g['ul']} um long")
    cols = C + 2
    where = {}
    for row in range(R + 2):
        y0 = row * py
        chan = ("array", row)
        ym = y0 + (g["yg0"] + g["yg1"]) / 2
        D.channel(chan, nets, ym - (len(nets) - 1) * BUS / 2, BUS)
        active = [c for c in range(1, C + 1) if 1 <= row <= R and (row - 1, c - 1) in slot]
        for c in range(cols):
            u = slot.get((row - 1, c - 1)) if c in active else None
            if u is None:
                unit_cell(D, c * px, y0, g, chan, sub, None, sub)
            else:
                unit_cell(D, c * px, y0, g, chan, u["d"], sw_of[u["name"]]["g"], sub)
                where[u["name"]] = (c * px + g["uw"] / 2, y0 + (g["yg0"] + g["yg1"]) / 2, u)
        # poly gate lines: the active span on the gate net, dummies on either side on sub
        spans = [(0, cols - 1, sub)]
        if active:
            a0, a1 = min(active), max(active)
            if len(active) != a1 - a0 + 1:
                fail(f"row {row}: spare slots inside the active span")
            spans = [(a0, a1, gate)] + ([(0, a0 - 1, sub)] if a0 > 0 else []) \
                + ([(a1 + 1, cols - 1, sub)] if a1 < cols - 1 else [])
        for c0, c1, net in spans:
            x0 = c0 * px - (0.47 if net == gate or c0 == 0 else 0.13)
            x1 = c1 * px + g["uw"] + (0.47 if net == gate or c1 == cols - 1 else 0.13)
            D.box("poly", x0, y0 + g["yg0"], x1, y0 + g["yg1"])
            for xp in ([x0 + 0.135] if net == gate or c0 == 0 else []) + \
                      ([x1 - 0.135] if net == gate or c1 == cols - 1 else []):
                D.pad(xp, ym)
                D.jumper(chan, net, xp, ym)
    for row in range(R + 2):                  # every bus over the whole array: equal metal
        for n in nets:                        # over every unit
            D.buses[(("array", row), n)][1].append(cols * px - 1.16)
    # substrate taps: a p+ strip below every row and above the top one, li to the spine
    for row in range(R + 3):
        yt = row * py - 0.55
        D.box("tap", -0.6, yt - 0.25, cols * px - 1.0 + 0.6, yt + 0.25)
        D.box("psdm", -0.725, yt - 0.375, cols * px - 1.0 + 0.725, yt + 0.375)
        D.licons(-0.6, cols * px - 0.4, yt)
        D.spine_taps.append((cols * px - 0.42, yt))
    D.box("nsdm", -0.125, -0.125, cols * px - 1.0 + 0.125, (R + 2) * py - 1.1 + 0.125)
    # the centroid check: each group's centre against the centre slot's
    centre = ((C // 2 + 1) * px + g["uw"] / 2, (R // 2 + 1) * py + (g["yg0"] + g["yg1"]) / 2)
    figs = centroids({k: [where[u["name"]][:2] for u in v] for k, v in groups.items()},
                     centre, (px, py))
    return dict(R=R, C=C, px=px, py=py, figs=figs, spare=2 * spare, width=cols * px,
                dummies=(R + 2) * cols - len(units))


def device(D, x0, y0, d, chan, sub, xwell):
    """One MOS, source row at the bottom, its body tap below (and up its right side when the
    device is taller than TALL), jumpers down to the channel; a PMOS well reaches x = xwell,
    where the next device's begins, so that the wells of neighbouring PMOS merge (PMOS on
    another body are placed 1.3 um further)."""
    w, l = d["w"], d["l"]
    h = 2 * HC + l
    imp, timp = ("nsdm", "psdm") if d["k"] == "n" else ("psdm", "nsdm")
    D.box("diff", x0, y0, x0 + w, y0 + h)
    D.box(imp, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y0 + h + 0.125)
    D.box("poly", x0 - 0.13, y0 + HC, x0 + w + 0.25, y0 + HC + l)
    D.pad(x0 + w + 0.335, y0 + HC + l / 2)
    D.jumper(chan, d["g"], x0 + w + 0.335, y0 + HC + l / 2)
    ys, yd = y0 + HC / 2, y0 + HC + l + HC / 2
    for y in (ys, yd):
        D.licons(x0, x0 + w, y)
    # li strips: 0.08 past the licons on the outer side only, so that they clear at l = 0.15
    D.box("li", x0 + 0.02, ys - 0.165, x0 + w - 0.02, ys + 0.085)
    D.box("li", x0 - 0.565, yd - 0.085, x0 + w - 0.02, yd + 0.165)
    D.jumper(chan, d["s"], x0 + round(w * 100) / 200, ys)
    D.jumper(chan, d["d"], x0 - 0.4, yd)
    yt = y0 - 0.55                                                 # body tap
    xr = x0 + w + (1.3 if h > TALL else 0)
    D.box("tap", x0 - 1.0, yt - 0.25, xr, yt + 0.25)
    D.box(timp, x0 - 1.125, yt - 0.375, xr + 0.125, yt + 0.375)
    D.licons(x0 - 1.0, xr, yt)
    D.box("li", x0 - 0.98, yt - 0.165, xr - 0.02, yt + 0.165)
    if h > TALL:                      # LU.2/LU.3: every diffusion within 15 um of a tap
        D.box("tap", xr - 0.5, yt, xr, y0 + h)
        D.box(timp, xr - 0.625, yt, xr + 0.125, y0 + h + 0.125)
        for i in range(int((h + 0.3) / 0.5)):
            D.sq("licon", xr - 0.25, y0 + 0.2 + 0.5 * i, 0.085)
        D.box("li", xr - 0.415, yt, xr - 0.085, y0 + h)
    D.jumper(chan, d["b"], x0 - 0.85, yt)
    if d["k"] == "p":
        D.box("nwell", x0 - 1.2, yt - 0.43, xwell, y0 + h + 0.18)
    elif d["b"] != sub:
        fail(f"{d['name']}: NMOS body {d['b']} is not the substrate net {sub}")


def advances(devs):
    """Each device's step to the next in a row, and the part of it that parts two PMOS wells
    on different bodies (1.3 um, for the wells' 1.27)."""
    out = []
    for d, nxt in zip(devs, devs[1:] + [None]):
        gap = 1.3 if nxt and d["k"] + nxt["k"] == "pp" and d["b"] != nxt["b"] else 0
        out.append((d["w"] + GAP + (1.3 if 2 * HC + d["l"] > TALL else 0) + gap, gap))
    return out


def place_row(D, name, devs, top, sub, spined):
    """Devices left to right from x = 1.2 with their tops at or below y = top, and the channel
    below them: a net's bus spans its jumpers (and reaches the field if it has a spine); buses
    whose spans do not meet share a track (local nets first, nearest the devices). Returns the
    lowest y used."""
    y0 = top - max(2 * HC + d["l"] for d in devs) - 0.2
    xs, wells, x, pins = [], [], 1.2, {}
    for d, (step, gap) in zip(devs, advances(devs)):
        xs.append(x)
        wells.append(x + step - gap - 1.2)    # a PMOS well reaches the next device's well
        for net, xp in ((d["g"], x + d["w"] + 0.335), (d["s"], x + round(d["w"] * 100) / 200),
                        (d["d"], x - 0.4), (d["b"], x - 0.85)):
            pins.setdefault(net, []).append(xp)
        x += step
    ends, track = [], {}
    for n in sorted(pins, key=lambda n: (n in spined, -len(pins[n]), min(pins[n]))):
        lo = -1e9 if n in spined else min(pins[n])
        t = next((t for t, e in enumerate(ends) if e + 1.0 < lo), len(ends))
        ends[t:t + 1] = [max(pins[n])]
        track[n] = t
        D.buses[(name, n)] = [y0 - 1.3 - TRACK * t, []]
    for d, x, xw in zip(devs, xs, wells):
        device(D, x, y0, d, name, sub, xw)
    return y0 - 1.3 - TRACK * (len(ends) - 1) - 0.5


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "ip", CELL + ".spice")
    out = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "build", "gds", CELL + ".gds")
    ports, devs = read_netlist(src)
    subs = {d["b"] for d in devs if d["k"] == "n"}
    if len(subs) != 1:
        fail(f"NMOS bodies on {sorted(subs)}: one substrate net expected")
    sub = subs.pop()
    by = {d["name"].upper(): d for d in devs}
    units = []
    for d in devs:
        if d["name"].upper().startswith("XMU_"):
            s = by.get("XMS_" + d["name"][4:].upper())
            if s is None:
                fail(f"{d['name']} has no source switch XMS_{d['name'][4:]}")
            units.append((d, s))
    in_array = {x["name"] for p in units for x in p}
    for d in devs:
        if d["name"].upper().startswith("XMS_") and d["name"] not in in_array:
            fail(f"{d['name']}: a switch with no unit")
    # the ring stage by stage (the name's last digit), each stage as PS PW NW NS CP K (starve,
    # switches, starve, gate capacitor, park), so that a stage's output node spans only its
    # own switches, one NMOS and one PMOS starve device, and the next stage's switches
    role = ("XMRPS", "XMRPW", "XMRNW", "XMRNS", "XMRCP", "XMRK")
    key = lambda d: (int(d["name"][-1]) if d["name"][-1].isdigit() else 0,
                     next((i for i, r in enumerate(role) if d["name"].upper().startswith(r)), 9))
    ring = sorted((d for d in devs if d["name"].upper().startswith("XMR")), key=key)
    bias = [d for d in devs if d["name"] not in in_array and d not in ring]
    bias = [d for d in bias if d["k"] == "p"] + [d for d in bias if d["k"] == "n"]
    D = Drawing()
    arr = place_array(D, units, sub) if units else None
    # the bias/filter devices in rows no wider than the ring's row or the array
    wmax = max(sum(a for a, _ in advances(ring)) if ring else 0, arr["width"] if arr else 0, 60)
    rows, x = [[]], 1.2
    for d, (step, _) in zip(bias, advances(bias)):
        if rows[-1] and x + d["w"] > wmax:
            rows.append([])
            x = 1.2
        rows[-1].append(d)
        x += step
    # spines, in the field at the left: every net of the array (its rows each have buses),
    # and every net met in more than one row
    nets = lambda ds: {x[t] for x in ds for t in "dgsb"}
    groups = [nets(x for p in units for x in p)] * 2 + [nets(r) for r in rows + [ring]]
    spined = {n for n in set().union(*groups) if sum(n in g for g in groups) > 1} | {sub}
    y = -2.9
    for i, r in enumerate(rows):
        y = place_row(D, f"bias{i}", r, y, sub, spined) - 1.5 if r else y
    y = place_row(D, "ring", ring, y, sub, spined) if ring else y
    spines = [n for n in dict.fromkeys(k[1] for k in D.buses) if n in spined]
    sx = {n: -2.0 - SPINE * i for i, n in enumerate(spines)}
    for (chan, net), (yb, xs) in D.buses.items():
        if net in sx:
            xs.append(sx[net])
            D.sq("via", sx[net], yb, 0.075)
        if xs:
            D.box("met2", min(xs) - 0.16, yb - 0.13, max(xs) + 0.16, yb + 0.13)
    for x1, yt in D.spine_taps:
        D.box("li", sx[sub] - 0.165, yt - 0.165, x1, yt + 0.165)
        D.sq("mcon", sx[sub], yt, 0.085)
    for n, x in sx.items():
        ys = [yb for (c, m), (yb, _) in D.buses.items() if m == n]
        ys += [yt for _, yt in D.spine_taps] if n == sub else []
        D.box("met1", x - 0.145, min(ys) - 0.16, x + 0.145, max(ys) + 0.16)
    for p in ports:
        if p in sx:
            ys = [yb for (c, m), (yb, _) in D.buses.items() if m == p]
            D.top.shapes(D.li["met1.label"]).insert(
                db.Text(p, int(round(sx[p] * 1000)), int(round(sum(ys) / len(ys) * 200)) * 5))
        else:
            bus = [(c, v) for (c, m), v in D.buses.items() if m == p and v[1]]
            if not bus:
                fail(f"port {p} has no device terminal to label")
            yb, xs = bus[0][1]
            D.top.shapes(D.li["met2.label"]).insert(
                db.Text(p, int(round(min(xs) * 1000)), int(round(yb * 1000))))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    D.ly.write(out)
    bb = D.top.dbbox()
    print(f"bugosc_core: {len(devs)} devices: {len(units)} units over switches, "
          f"{len(bias)} bias/filter in {len(rows)} row(s), {len(ring)} ring")
    if arr:
        print(f"array {arr['C']} x {arr['R']} active slots and a ring of dummies, "
              f"{arr['dummies']} dummy units ({arr['spare']} in spare slots), "
              f"pitch {arr['px']:g} x {arr['py']:g} um")
        for (dn, sg), cnt, mx, my in arr["figs"]:
            print(f"  centroid of drain {dn:6s} switch {sg:6s} {cnt:3d} units: "
                  f"{mx:+.3f} um, {my:+.3f} um from the centre")
    print(f"area {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2"
          f" -> {out}")


if __name__ == "__main__":
    main()
