"""hc_core layout: the kit's PCells, placed and wired with gdstk, sizes read from cells/*.spice."""
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
OUT = ROOT / "build" / "gds" / "hc_core.gds"

GRID = 0.005
LAYER = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "NWell": 31, "MIM": 36, "ThickGateOx": 44,
    "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
    "prBoundary": 189,
}
RAIL = 0.3        # Metal2 rail and Metal3 riser width
PITCH = 0.6       # rail pitch
GATE_X = -0.45    # gate contact centre, left of the first finger


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", text.strip())
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def netlist(name):
    """Instances of one subcircuit file: name -> nodes, model and parameters."""
    devices = {}
    for line in (CELLS / f"{name}.spice").read_text().splitlines():
        line = line.split("$")[0].strip()
        if not line[:1] in ("X", "x"):
            continue
        words = line.split()
        fields = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        devices[words[0]] = {"nodes": fields[:-1], "model": fields[-1], **params}
    return devices


# kit PCells through klayout.db

class Kit:
    def __init__(self):
        # The kit's pycell library writes and deletes copies of its modules in TMPDIR,
        # so each run gets a folder of its own.
        self.scratch = tempfile.mkdtemp(prefix="hc_core_pcells_")
        os.environ["TMPDIR"] = self.scratch
        tempfile.tempdir = self.scratch
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        sys.path[:0] = [str(kit), str(kit / "pycell4klayout-api/source/python")]
        import klayout.db as db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.names = {}
        self.shapes = {}

    def cell(self, pcell, **params):
        key = (pcell, tuple(sorted(params.items())))
        if key not in self.names:
            name = f"{pcell}_{len(self.names)}"
            proxy = self.layout.create_cell(pcell, "SG13_dev", params)
            own = self.layout.create_cell(name)
            own.copy_tree(proxy)
            own.flatten(True)
            shapes = {}
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                boxes = [p.bbox() for p in self.db.Region(own.begin_shapes_rec(index)).merged().each()]
                if boxes:
                    shapes[(info.layer, info.datatype)] = sorted(
                        (b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000) for b in boxes)
            self.names[key] = name
            self.shapes[name] = shapes
        return self.names[key]

    def export(self):
        options = self.db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        for name in self.names.values():
            options.add_cell(self.layout.cell(name).cell_index())
        path = os.path.join(self.scratch, "kit.gds")
        self.layout.write(path, options)
        cells = {cell.name: cell for cell in gdstk.read_gds(path).cells}
        shutil.rmtree(self.scratch, ignore_errors=True)
        return cells


class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.top = gdstk.Cell("hc_core")
        self.refs = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYER[layer], datatype=0))

    def place(self, name, x, y):
        self.refs.append((name, snap(x), snap(y)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        name = self.kit.cell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns,
                             vn_rows=rows, vt1_columns=1, vt1_rows=1)
        self.place(name, x, y)
        # Landing pads on Metal2 to Metal4 meet the minimum area where no wire does.
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
        low = metals.index(bottom) if bottom in metals else 0
        for layer in metals[max(low, 1):metals.index(top) + 1]:
            if layer in ("Metal2", "Metal4"):
                self.box(layer, x - 0.25, y - 0.15, x + 0.25, y + 0.15)
            elif layer == "Metal3":
                self.box(layer, x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    def hwire(self, layer, y, x0, x1, width=RAIL):
        x0, x1 = sorted((x0, x1))
        grow = max(0.0, 0.5 - (x1 - x0)) / 2
        self.box(layer, x0 - width / 2 - grow, y - width / 2, x1 + width / 2 + grow, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=RAIL):
        y0, y1 = sorted((y0, y1))
        grow = max(0.0, 0.5 - (y1 - y0)) / 2
        self.box(layer, x - width / 2, y0 - width / 2 - grow, x + width / 2, y1 + width / 2 + grow)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[layer], texttype=25))

    def finish(self, path):
        cells = self.kit.export()
        library = gdstk.Library("hc_core", unit=1e-6, precision=1e-9)
        for name, x, y in self.refs:
            self.top.add(gdstk.Reference(cells[name], (x, y)))
        library.add(self.top, *self.top.dependencies(True))
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(str(path))


# one MOS unit with its own bars

class Mos:
    """A kit nmosHV/pmosHV with its even strips (a) joined below the active and its
    odd strips (b) above, and the gate fingers joined on the side named by gate."""

    def __init__(self, drawing, model, w, l, ng, nets, gate="b"):
        pcell = "pmosHV" if "pmos" in model else "nmosHV"
        self.d = drawing
        self.pmos = pcell == "pmosHV"
        self.name = drawing.kit.cell(pcell, w=f"{w:.3f}u", l=f"{l:.3f}u", ng=str(ng))
        shapes = drawing.kit.shapes[self.name]
        active = shapes[(LAYER["Activ"], 0)]
        self.xa = max(b[2] for b in active)
        self.wf = max(b[3] for b in active)
        self.strips = sorted(b for b in shapes[(LAYER["Metal1"], 0)] if b[1] >= -0.01 and b[3] <= self.wf + 0.01)
        self.polys = sorted(shapes[(LAYER["GatPoly"], 0)])
        self.nets = nets
        self.gate = gate
        self.below = 1.08 if gate == "a" else 0.6
        self.above = 1.08 if gate == "b" else 0.6
        self.left = -GATE_X + 0.35
        self.width = self.left + self.xa

    def draw(self, x, y):
        """Place with the active's lower left at (x, y); return terminal points."""
        d = self.d
        d.place(self.name, x, y)
        points = {}
        for side, sign, edge in (("a", -1, 0.0), ("b", 1, self.wf)):
            strips = self.strips[0::2] if side == "a" else self.strips[1::2]
            reach = 1.08 if self.gate == side else 0.6
            bar = (edge + sign * (reach - 0.3), edge + sign * reach)
            for s in strips:
                d.box("Metal1", x + s[0], y + edge, x + s[2], y + bar[1])
            x0, x1 = strips[0][0], max(strips[-1][2], strips[0][0] + 0.4)
            d.box("Metal1", x + x0, y + bar[0], x + x1, y + bar[1])
            points[side] = (x + (x0 + x1) / 2, y + sum(bar) / 2)
            if self.gate == side:
                g0, g1 = edge + sign * 0.18, edge + sign * 0.48
                d.box("GatPoly", x + GATE_X - 0.15, y + g0, x + self.polys[-1][2], y + g1)
                yg = y + (g0 + g1) / 2
                d.box("Metal1", x + GATE_X - 0.2, yg - 0.2, x + GATE_X + 0.2, yg + 0.2)
                points["g"] = (x + GATE_X, yg)
        return points


def riser(d, point, y, bottom="Metal1"):
    """Metal3 from a device terminal to a Metal2 rail at y."""
    x, y0 = point
    d.via(bottom, "Metal3", x, y0)
    d.vwire("Metal3", x, y0, y)
    d.via("Metal2", "Metal3", x, y)


class Group:
    """Rows of MOS units with Metal2 rails in channels above and below each row,
    joined by Metal3 columns at the side."""

    def __init__(self, drawing, rows, columns=(), side="right", taps=None, ring=False, order=(), gap=0.8):
        self.d = drawing
        self.rows = rows
        self.columns = list(columns)
        self.side = side
        self.taps = taps
        self.ring = ring
        self.order = list(order)
        self.gap = gap
        self.rails = {}
        self.tap_y = []

    def width(self):
        return max(sum(u.width + self.gap for u in row) for row in self.rows)

    def draw(self, x0, y0):
        d = self.d
        y = y0
        body = self.width()
        cols = {net: (x0 + body + 0.6 + PITCH * k if self.side == "right" else x0 - 1.2 - PITCH * k)
                for k, net in enumerate(self.columns)}
        left = min([x0 - 0.8] + [c - 0.6 for c in cols.values()])
        right = max([x0 + body + 0.2] + [c + 0.6 for c in cols.values()])
        self.extent = [left, y0, right, y0]
        row_boxes = []
        if self.taps:
            y += 0.2
            self.tap_row(left, right, y, self.taps)
            y += 1.0 + 1.2
        for index, row in enumerate(self.rows):
            if self.taps and index > 0:
                # a tap row between rows too: with wide fingers no P+ in the well may lie
                # more than 20 um from a well tie (latch-up rule LU.a)
                y += 1.0
                self.tap_row(left, right, y, self.taps)
                y += 1.0 + 1.2
            below = self.ordered(u.nets[t] for u in row for t in ("a", "g") if self.side_of(u, t) == "a")
            above = self.ordered(u.nets[t] for u in row for t in ("b", "g") if self.side_of(u, t) == "b")
            rails_below = {net: y + 0.3 + PITCH * (len(below) - 1 - k) for k, net in enumerate(below)}
            y += 0.3 + PITCH * len(below) + 0.2
            if self.ring:
                y += 1.4
            base = y + max(u.below for u in row)
            x = x0
            terminals = []
            row_box = [1e9, 1e9, -1e9, -1e9]
            for unit in row:
                points = unit.draw(x + unit.left, base)
                terminals.append((unit, points))
                row_box = [min(row_box[0], x + unit.left + GATE_X - 0.25), min(row_box[1], base - unit.below),
                           max(row_box[2], x + unit.left + unit.xa), max(row_box[3], base + unit.wf + unit.above)]
                x += unit.width + self.gap
            row_boxes.append(row_box)
            y = base + max(u.wf + u.above for u in row) + 0.5
            if self.ring:
                y += 1.4
            rails_above = {net: y + PITCH * k for k, net in enumerate(above)}
            y += PITCH * len(above) + 0.2
            for unit, points in terminals:
                for term, point in points.items():
                    net = unit.nets[term]
                    rail = (rails_below if self.side_of(unit, term) == "a" else rails_above)[net]
                    riser(d, point, rail, "GatPoly" if term == "g" else "Metal1")
                    self.rails.setdefault(net, []).append([rail, point[0], point[0]])
        if self.taps:
            y += 1.0
            self.tap_row(left, right, y, self.taps)
            y += 1.0 + 0.2
        self.extent[3] = y
        device_box = [min(b[0] for b in row_boxes), min(b[1] for b in row_boxes),
                      max(b[2] for b in row_boxes), max(b[3] for b in row_boxes)]
        self.device_box = device_box

        # rails, merged per channel, and the columns that join them
        for net, pieces in self.rails.items():
            spans = {}
            for rail, xa, xb in pieces:
                lo, hi = spans.get(rail, (xa, xb))
                spans[rail] = (min(lo, xa), max(hi, xb))
            self.rails[net] = spans
            for rail, (lo, hi) in spans.items():
                if net in cols:
                    lo, hi = min(lo, cols[net]), max(hi, cols[net])
                    d.via("Metal2", "Metal3", cols[net], rail)
                if hi - lo < 0.6:
                    hi = lo + 0.6
                d.hwire("Metal2", rail, lo, hi)
        self.cols = {}
        for net, xc in cols.items():
            ys = list(self.rails.get(net, {}))
            if self.taps and self.taps[1] == net:
                ys += self.tap_y
            self.cols[net] = (xc, min(ys), max(ys))
            d.vwire("Metal3", xc, min(ys), max(ys))
            if self.taps and self.taps[1] == net:
                for ty in self.tap_y:
                    d.via("Metal1", "Metal3", xc, ty)

        # implants, wells and oxide
        bx0, by0, bx1, by1 = device_box
        d.box("ThickGateOx", bx0 - 0.4, by0 - 0.4, bx1 + 0.4, by1 + 0.4)
        if any(u.pmos for row in self.rows for u in row):
            for rx0, ry0, rx1, ry1 in row_boxes:
                d.box("pSD", rx0 - 0.2, ry0 - 0.2, rx1 + 0.2, ry1 + 0.2)
            d.box("NWell", left - 1.3, y0 - 1.3, right + 1.3, y + 1.3)
        if self.ring:
            self.guard_ring(bx0 - 1.5, by0 - 1.5, bx1 + 1.5, by1 + 1.5)
        return self.extent

    def side_of(self, unit, term):
        return unit.gate if term == "g" else term

    def ordered(self, nets):
        seen = []
        for net in nets:
            if net not in seen:
                seen.append(net)
        return sorted(seen, key=lambda net: self.order.index(net) if net in self.order else len(self.order))

    def tap_row(self, x0, x1, y, taps):
        d = self.d
        kind, net = taps
        name = d.kit.cell(kind, w=f"{snap(x1 - x0):.3f}u", l="1.000u")
        d.place(name, x0, y)
        self.tap_y.append(y + 0.5)

    def guard_ring(self, x0, y0, x1, y1):
        """ptap1 strips around the devices, joined in Metal1 at the corners."""
        d = self.d
        t = 0.6
        horizontal = d.kit.cell("ptap1", w=f"{snap(x1 - x0 - 2 * t - 0.6):.3f}u", l=f"{t:.3f}u")
        vertical = d.kit.cell("ptap1", w=f"{t:.3f}u", l=f"{snap(y1 - y0):.3f}u")
        d.place(vertical, x0, y0)
        d.place(vertical, x1 - t, y0)
        d.place(horizontal, x0 + t + 0.3, y0)
        d.place(horizontal, x0 + t + 0.3, y1 - t)
        for yy in (y0, y1 - t):
            d.box("Metal1", x0 + 0.1, yy + 0.1, x1 - 0.1, yy + t - 0.1)
            d.box("pSD", x0 - 0.03, yy - 0.03, x1 + 0.03, yy + t + 0.03)
        self.ring_box = (x0, y0, x1, y1, t)


def units(drawing, device, nets, gate="b", most=8):
    """Split a netlist device into equal units of at most `most` fingers."""
    w, l, ng = um(device["w"]), um(device["l"]), int(device.get("ng", "1"))
    per = max(k for k in range(1, min(ng, most) + 1) if ng % k == 0)
    return [Mos(drawing, device["model"], w * per / ng, l, per, nets, gate) for _ in range(ng // per)]


def rows_of(items, count):
    return [items[k:k + count] for k in range(0, len(items), count)]


def cross(first, second):
    """Two rows of alternating units with a common centroid."""
    a, b = iter(first), iter(second)
    n = len(first)
    return [[next(a) if k % 2 == 0 else next(b) for k in range(n)],
            [next(b) if k % 2 == 0 else next(a) for k in range(n)]]


# reference array

def cref_array(d, x0, y0):
    """Unit array, common centroid about its centre, with a ring of dummies.
    Every top plate is on crt; a dummy's bottom plate is tied to its top plate."""
    cells = netlist("hc_cref")
    unit = cells["XCm"]
    side = um(unit["w"])
    name = d.kit.cell("cmim", w=f"{side:.3f}u", l=f"{um(unit['l']):.3f}u")
    counts = {c["nodes"][1]: int(c.get("m", "1")) for c in cells.values()}
    total = sum(counts.values())
    inner = 1
    while inner * inner < total:
        inner += 2
    n = inner + 2
    pitch = snap(side + 1.87)
    centre = inner // 2

    odd = [net for net, k in counts.items() if k % 2]
    assert len(odd) <= 1, "one odd unit count at most, for the centre"
    grid = {}
    if odd:
        grid[(centre, centre)] = odd[0]
    pairs = sorted(((i, j) for i in range(inner) for j in range(inner)
                    if (i, j) < (inner - 1 - i, inner - 1 - j)),
                   key=lambda p: ((p[0] - centre) ** 2 + (p[1] - centre) ** 2, p))
    quota = {net: k // 2 for net, k in counts.items()}
    spare = len(pairs) - sum(quota.values())
    used = pairs[:len(pairs) - spare]
    given = {net: 0 for net in quota}
    total_pairs = sum(quota.values())
    for step, pair in enumerate(used):
        net = max(quota, key=lambda k: (quota[k] * (step + 1) / total_pairs - given[k], quota[k]))
        given[net] += 1
        grid[pair] = net
        grid[(inner - 1 - pair[0], inner - 1 - pair[1])] = net

    def at(i, j):
        return x0 + i * pitch, y0 + j * pitch

    # plates and straps
    for i in range(n):
        for j in range(n):
            x, y = at(i, j)
            d.place(name, x, y)
            if i + 1 < n:
                d.box("TopMetal1", x + side - 0.01, y + side / 2 - 0.82, x + pitch + 0.01, y + side / 2 + 0.82)
            if j + 1 < n:
                d.box("TopMetal1", x + side / 2 - 0.82, y + side - 0.01, x + side / 2 + 0.82, y + pitch + 0.01)
            net = grid.get((i - 1, j - 1)) if 0 < i < n - 1 and 0 < j < n - 1 else None
            if net is None:
                # dummy: TopVia1 right of the plate, under the strap
                tv = x + side + 0.42
                d.box("TopVia1", tv, y + side / 2 - 0.21, tv + 0.42, y + side / 2 + 0.21)
                d.box("Metal5", x + side, y + side / 2 - 0.31, tv + 0.52, y + side / 2 + 0.31)
                if i + 1 == n:
                    d.box("TopMetal1", x + side - 0.01, y + side / 2 - 0.82, tv + 0.84, y + side / 2 + 0.82)
    # left-plate tracks under each row, collected by buses on the left
    # A track runs only as far as the last unit of its net in that row, because every
    # dummy plate that it passes under adds to its bit a capacitance to crt.
    nets = ["lm", "l0", "l1", "l2", "l3", "l4"]
    buses = {net: x0 - 1.6 - 0.8 * k for k, net in enumerate(nets)}
    track_y = {}
    for j in range(1, n - 1):
        _, y = at(0, j)
        for k, net in enumerate(nets):
            ty = y + side / 2 + (k - 2.5) * 0.6
            ends = [at(i, j)[0] + side / 2 for i in range(1, n - 1) if grid.get((i - 1, j - 1)) == net]
            if not ends:
                continue
            track_y.setdefault(net, []).append(ty)
            d.hwire("Metal4", ty, buses[net], max(ends))
            d.via("Metal3", "Metal4", buses[net], ty)
            for xc in ends:
                d.via("Metal4", "Metal5", xc, ty)
    for net, x in buses.items():
        d.vwire("Metal3", x, min(track_y[net]), max(track_y[net]))
        d.label("Metal3", net, x, min(track_y[net]))
    # right plate out at the middle of the right side
    x, y = at(n - 1, n // 2)
    crt = (x + side + 0.6 + 1.55, y + side / 2)
    d.box("TopMetal1", x + side - 0.01, crt[1] - 0.82, crt[0], crt[1] + 0.82)
    d.via("Metal2", "TopMetal1", *crt)
    return {"crt": crt, "right": x + side + 0.6, "top": y0 + (n - 1) * pitch + side + 0.6, "grid": grid}


def cap(d, device, x, y):
    """cap_cmim at (x, y); returns the plate extents."""
    side, length = um(device["w"]), um(device["l"])
    name = d.kit.cell("cmim", w=f"{side:.3f}u", l=f"{length:.3f}u")
    d.place(name, x, y)
    plate = d.kit.shapes[name][(LAYER["TopMetal1"], 0)][0]
    return x, y, x + side, y + length, y + plate[1]


def top_plate_via(d, plate, x, y):
    """TopMetal1 tab from a plate's lower edge down to a via stack at (x, y)."""
    d.box("TopMetal1", x - 0.82, y, x + 0.82, plate[4] + 0.5)
    d.via("Metal2", "TopMetal1", x, y)


def bottom_plate_via(d, plate, x, y):
    """Metal5 tab from a plate's lower edge down to a via stack at (x, y)."""
    d.box("Metal5", x - 0.5, y - 0.3, x + 0.5, plate[1] - 0.3)
    d.via("Metal2", "Metal5", x, y)


def main():
    """The array, the switches and Cf are placed first and stay put; the OTA comes last
    and grows to the right with its netlist's widths and finger counts."""
    kit = Kit()
    d = Drawing(kit)

    # reference array
    array = cref_array(d, 0.0, 0.0)

    # switches, sum on their upper bars and every gate below
    sw = netlist("hc_sw")

    def switch(name, upper):
        dev = sw[name]
        drain, gate, source = dev["nodes"][:3]
        lower = source if drain == upper else drain
        return Mos(d, dev["model"], um(dev["w"]), um(dev["l"]), int(dev.get("ng", "1")),
                   {"a": lower, "b": upper, "g": gate}, gate="a")

    row = [switch("XMs1", "vcm"), switch("XMs2", "sum"), switch("XMt1", "sum"), switch("XMsin", "sum"),
           switch("XMsp", "iin"), switch("XMt3", "vcm"), switch("XMt2", "out")]
    switches = Group(d, [row], ring=True, order=["sum", "out", "vcm", "iin"])
    sx0, sy0 = array["right"] + 6.0, array["crt"][1] - 9.0
    extent = switches.draw(sx0, sy0)
    rails = switches.rails

    # iin and vcm rails above and below the row, joined right of Sp
    rx0, ry0, rx1, ry1, t = switches.ring_box
    join_x = rx1 + 0.6
    for k, net in enumerate(("iin", "vcm")):
        xj = join_x + 0.6 * k
        ys = sorted(rails[net])
        for ry in ys:
            d.hwire("Metal2", ry, rails[net][ry][1], xj)
            d.via("Metal2", "Metal3", xj, ry)
        d.vwire("Metal3", xj, ys[0], ys[-1])
    d.label("Metal3", "iin", join_x, min(rails["iin"]))
    d.label("Metal3", "vcm", join_x + 0.6, min(rails["vcm"]))

    # right plate of the array into S1 and S2
    crt_rail = min(rails["crt"])
    crt_x = sx0 - 3.2
    d.hwire("Metal2", array["crt"][1], array["crt"][0], crt_x)
    d.via("Metal2", "Metal3", crt_x, array["crt"][1])
    d.vwire("Metal3", crt_x, crt_rail, array["crt"][1])
    d.via("Metal2", "Metal3", crt_x, crt_rail)
    d.hwire("Metal2", crt_rail, crt_x, rails["crt"][crt_rail][0])

    # gate ports on their rails
    for net in ("rst", "rst_b", "in_en", "in_en_b", "s1", "s2"):
        ry = min(rails[net])
        d.label("Metal2", net, rails[net][ry][0], ry)

    # guard ring to vss, down the right side
    vss_x = join_x + 1.4
    d.box("Metal1", rx1 - t + 0.1, ry0 + 0.1, vss_x + 0.3, ry0 + t - 0.1)
    d.via("Metal1", "Metal3", vss_x, ry0 + t / 2)

    # Cf above the switches, top plate (sum) down to the sum rail
    core = netlist("hc_core")
    cf = cap(d, core["XCf"], sx0, extent[3] + 4.0)
    sum_rail = min(rails["sum"])
    sum_x = rails["sum"][sum_rail][0]
    top_plate_via(d, cf, sum_x, extent[3] + 1.2)
    d.vwire("Metal3", sum_x, sum_rail, extent[3] + 1.2)
    d.via("Metal2", "Metal3", sum_x, sum_rail)
    d.hwire("Metal2", sum_rail, sum_x, rails["sum"][sum_rail][1])

    # out: Mt2's upper rail to the bottom plate of Cf
    out_rail = min(rails["out"])
    out_x = rails["out"][out_rail][1]
    bottom_plate_via(d, cf, out_x, extent[3] + 2.4)
    d.via("Metal2", "Metal3", out_x, out_rail)
    d.vwire("Metal3", out_x, out_rail, extent[3] + 2.4)
    d.label("Metal3", "out", out_x, out_rail)

    # OTA, drawn last: its groups follow the netlist's widths and finger counts
    ota = netlist("hc_ota")
    rename = {"inp": "vcm", "inn": "sum", "out": "ota_out", "mid": "zmid"}

    def terminals(name):
        drain, gate, source = (rename.get(n, n) for n in ota[name]["nodes"][:3])
        return {"a": source, "b": drain, "g": gate}

    def device(name, most):
        return units(d, ota[name], terminals(name), most=most)

    trunk_nets = ["vss", "tail", "d1", "d2", "ota_out"]
    trunk = {net: -3.0 - 1.0 * k for k, net in enumerate(trunk_nets)}
    drops = {net: [] for net in trunk_nets}

    def drop(net, x, y, bottom="Metal3"):
        if bottom != "Metal3":
            d.via(bottom, "Metal3", x, y)
        d.vwire("Metal3", x, trunk[net], y)
        d.via("Metal3", "Metal4", x, trunk[net])
        drops[net].append(x)

    drop("vss", vss_x, ry0 + t / 2)

    # input pair, common centroid, in its own well on tail
    pair_cols = ["sum", "vcm", "d1", "d2", "tail"]
    pair = Group(d, cross(device("XM1", 2), device("XM2", 2)), columns=pair_cols, side="left",
                 taps=("ntap1", "tail"))
    x = max(rx1, cf[2] + 0.6) + 6.0 + 0.6 * len(pair_cols) + 1.3
    pair_extent = pair.draw(x, 0.0)
    y_vcm, y_sum = extent[3] + 0.4, extent[3] + 1.2
    for net, y in (("vcm", y_vcm), ("sum", y_sum)):
        xc, lo, hi = pair.cols[net]
        d.vwire("Metal3", xc, min(lo, y), max(hi, y))
        d.via("Metal3", "Metal4", xc, y)
    d.vwire("Metal3", join_x + 0.6, max(rails["vcm"]), y_vcm)
    d.via("Metal3", "Metal4", join_x + 0.6, y_vcm)
    d.hwire("Metal4", y_vcm, join_x + 0.6, pair.cols["vcm"][0])
    d.hwire("Metal4", y_sum, sum_x, pair.cols["sum"][0])
    for net in ("tail", "d1", "d2"):
        xc, lo, hi = pair.cols[net]
        drop(net, xc, lo)

    # nMOS mirror, common centroid, and the second stage
    mirror = cross(device("XM3", 1), device("XM4", 1))
    nmos = Group(d, mirror + rows_of(device("XM6", 8), 4), columns=["vss", "d1", "d2", "ota_out"],
                 side="right", taps=("ptap1", "vss"))
    n_extent = nmos.draw(pair_extent[2] + 6.0, 0.0)
    for net in ("vss", "d1", "d2", "ota_out"):
        xc, lo, hi = nmos.cols[net]
        drop(net, xc, lo)
    d.label("Metal3", "ota_out", nmos.cols["ota_out"][0], nmos.cols["ota_out"][2])

    # Miller compensation: nulling resistor below Cc
    rz = ota["XRz"]
    rname = kit.cell("rppd", w=f"{um(rz['w']):.3f}u", l=f"{um(rz['l']):.3f}u", b=str(int(rz.get("b", "0"))))
    rx = n_extent[2] + 6.0
    d.place(rname, rx, 2.0)
    length = um(rz["l"])
    d.box("Metal1", rx + 0.02, 2.0 - 0.63, rx + 0.98, 2.0 - 0.13)
    drop("d2", rx + 0.5, 2.0 - 0.28, "Metal1")
    cc = cap(d, ota["XCc"], rx - 2.0, 2.0 + length + 6.0)
    zx, zy = rx + 0.5, 2.0 + length + 0.28
    d.via("Metal1", "Metal2", zx, zy)
    top_plate_via(d, cc, zx, cc[1] - 2.5)
    d.vwire("Metal2", zx, zy, cc[1] - 2.5)
    bottom_plate_via(d, cc, cc[2] - 1.0, cc[1] - 2.5)
    drop("ota_out", cc[2] - 1.0, cc[1] - 2.5)

    # current mirror pMOS in the vdda well
    pmos = Group(d, rows_of(device("XM8", 8) + device("XM5", 8) + device("XM7", 8), 4),
                 columns=["ota_out", "tail", "ibias", "vdda"], side="left", taps=("ntap1", "vdda"))
    px = max(cc[2] + 0.6, rx + 1.2) + 6.0 + 0.6 * 4 + 1.3
    p_extent = pmos.draw(px, 0.0)
    for net in ("ota_out", "tail"):
        xc, lo, hi = pmos.cols[net]
        drop(net, xc, lo)
    for net in ("ibias", "vdda"):
        xc, lo, hi = pmos.cols[net]
        d.label("Metal3", net, xc, hi)

    # trunk under the OTA
    for net, xs in drops.items():
        d.hwire("Metal4", trunk[net], min(xs), max(xs))
    d.label("Metal4", "vss", min(drops["vss"]), trunk["vss"])

    return d, {"array": array, "switches": switches, "extent": extent, "cf": cf,
               "sum": (sum_x, extent[3] + 1.2), "vss": (vss_x, ry0 + t / 2), "vcm": (join_x + 0.6, max(rails["vcm"]))}


if __name__ == "__main__":
    drawing, _ = main()
    drawing.finish(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")
