#!/usr/bin/env python3
"""usage: sampler.py NETLIST OUTDIR"""
import os
import re
import subprocess
import sys
from collections import defaultdict

# magic internal units a micron
UM = 200
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

# cut size, then half sizes of the lower and upper pads
VIA = {
    "via1": (52, 32, 38, 32, 38),
    "via2": (56, 37, 45, 40, 40),
    "via3": (64, 38, 44, 45, 45),
    "via4": (236, 142, 142, 142, 142),
}
LOWER = {"via1": "metal1", "via2": "metal2", "via3": "metal3", "via4": "metal4"}
UPPER = {"via1": "metal2", "via2": "metal3", "via3": "metal4", "via4": "metal5"}
SPACING = {"metal1": 28, "metal2": 28, "metal3": 60, "metal4": 60, "metal5": 320}
PAINT_ORDER = ["dnwell", "nwell", "pwell", "psd", "nsd", "locali", "metal1", "metal2", "metal3", "metal4",
               "metal5", "psc", "nsc", "viali", "via1", "via2", "via3", "via4"]

STUB = 40
TRACK = 100
TRACK_PITCH = 180
SPINE = 100
SPINE_STEP = 300
GAP = 240

# spines from left to right, the bridge outputs first
SPINE_ORDER = ["inp", "inn", "bulk", "a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n"]
CAP_NETS = ["vcm", "gbs", "gbs_b", "gbt", "gbt_b", "vdd", "vss"]

# bs and bt inverters, level shifters and drivers, placed under the switches they drive
EDGE_N = ["Dbsn", "Lbsnb", "Lbsna", "Ibsn", "Ibtn", "Lbtna", "Lbtnb", "Dbtn"]
EDGE_P = [("vdd", ["Ibsp", "Ibtp"]), ("vboost", ["Dbsp", "Lbspa", "Lbspb", "Lbtpb", "Lbtpa", "Dbtp"])]

# the two sides' bottom-plate, summing and bridge-output tracks are drawn equally long
PAIRS = [("botp", "botn"), ("sump", "sumn"), ("b2p", "b2n")]

# signal-path tracks, each between two shield tracks in its channel
QUIET = ["a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n", "botp", "botn", "sump", "sumn"] + [
    "t%s%s%d" % (stage, side, bit) for stage in "12" for bit in range(4) for side in "pn"]


def um(value):
    return int(round(value * UM))


def read_netlist(path):
    text = open(path).read().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        model_at = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        params = dict(word.split("=", 1) for word in words[model_at + 1:] if "=" in word)
        devices[words[0][1:]] = {
            "pins": [net.lower() for net in words[1:model_at]],
            "model": words[model_at],
            "w": float(params.get("W", 0)),
            "l": float(params.get("L", 0)),
            "nf": int(params.get("nf", 1)),
            "m": int(params.get("m", 1)),
        }
    if not devices:
        raise SystemExit("no devices in %s" % path)
    return devices


def touch(a, b, gap=0):
    return a[0] <= b[2] + gap and b[0] <= a[2] + gap and a[1] <= b[3] + gap and b[1] <= a[3] + gap


class Cell:
    def __init__(self, name, path):
        self.name = name
        self.layers = defaultdict(list)
        layer = None
        for line in open(path):
            found = re.match(r"<< (\S+) >>", line)
            if found:
                layer = found.group(1)
            elif line.startswith("rect") and layer:
                self.layers[layer].append(tuple(int(v) for v in line.split()[1:5]))
        drawn = [r for key, rects in self.layers.items() if key not in ("checkpaint", "labels", "properties")
                 for r in rects]
        self.box = bounds(drawn)

    def extent(self, *layers):
        return bounds([r for layer in layers for r in self.layers.get(layer, [])])

    def components(self, layer):
        groups = []
        for rect in self.layers.get(layer, []):
            merged = [g for g in groups if any(touch(rect, other) for other in g)]
            group = [rect]
            for g in merged:
                group += g
                groups.remove(g)
            groups.append(group)
        return sorted(bounds(g) for g in groups)


def bounds(rects):
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


class Mos:
    def __init__(self, cell):
        self.diff = cell.extent(*[k for k in cell.layers if k in ("ndiff", "pdiff", "ndiffc", "pdiffc")])
        metal = cell.components("metal1")
        self.strips = sorted(c for c in metal if c[1] < self.diff[3] and c[3] > self.diff[1])
        self.top = [c for c in metal if c[1] >= self.diff[3]]
        self.bottom = [c for c in metal if c[3] <= self.diff[1]]
        self.box = cell.box


class Row:
    def __init__(self, name, x=0):
        self.name = name
        self.x = x
        self.y = 0
        self.items = []
        self.ends = []
        self.width = 0
        self.wells = []

    def rect(self, layer, x1, y1, x2, y2, net=None):
        self.items.append(("rect", layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2), net))

    def via(self, kind, x, y, net=None):
        self.items.append(("via", kind, x, y, net))

    def end(self, net, x, y, direction, kind="metal2"):
        self.ends.append((net, x, y, direction, kind))

    def extent(self, cells_only=False):
        boxes = []
        for item in self.items:
            if item[0] == "cell":
                cell, x, y = item[1], item[3], item[4]
                boxes.append((cell.box[0] + x, cell.box[1] + y, cell.box[2] + x, cell.box[3] + y))
            elif item[0] == "rect" and not cells_only:
                boxes.append(item[2:6])
            elif item[0] == "via" and not cells_only:
                half = VIA[item[1]][2]
                boxes.append((item[2] - half, item[3] - half, item[2] + half, item[3] + half))
        return bounds(boxes)


class Builder:
    def __init__(self, devices, cells, key):
        self.devices = devices
        self.cells = cells
        self.key = key

    def cell(self, name):
        return self.cells[self.key(self.devices[name])]

    def single(self, r, name, x, s_dir="down", d_dir="down"):
        """One finger, gate contact on top."""
        cell = self.cell(name)
        mos = Mos(cell)
        drain, gate, source, _ = self.devices[name]["pins"]
        x -= mos.box[0]
        r.items.append(("cell", cell, name, x, 0))
        ends = [(mos.strips[0], source, s_dir), (mos.strips[1], drain, d_dir)]
        step = 0
        for strip, net, direction in ends:
            cx = x + (strip[0] + strip[2]) // 2
            if direction == "down":
                vy = strip[1] - 60 - step
                step += 110
                r.rect("metal1", cx - 23, vy, cx + 23, strip[1] + 10, net)
            else:
                vy = strip[3] - 38
            r.via("via1", cx, vy, net)
            r.end(net, cx, vy, direction)
        pad = mos.top[0]
        downs = [e for e in ends if e[2] == "down"]
        if len(downs) == 0:
            raise SystemExit("%s: no room for the gate contact" % name)
        gx = x + (pad[0] + pad[2]) // 2
        if len(downs) == 1:
            gx = x + (downs[0][0][0] + downs[0][0][2]) // 2
        gy = pad[3] + 50
        r.rect("metal1", min(gx - 32, x + pad[0]), pad[1], max(gx + 32, x + pad[2]), gy, gate)
        r.via("via1", gx, gy, gate)
        r.end(gate, gx, gy, "up")
        return x + mos.box[2]

    def fingers(self, r, name, x, even_dir, odd_dir, cell=None):
        """Several fingers: even strips carry the drain pin, odd strips the source pin."""
        cell = cell or self.cell(name)
        mos = Mos(cell)
        drain, gate, source, _ = self.devices[name]["pins"]
        x -= mos.diff[0]
        r.items.append(("cell", cell, name, x, 0))
        for k, strip in enumerate(mos.strips):
            net, direction = (drain, even_dir) if k % 2 == 0 else (source, odd_dir)
            cx = x + (strip[0] + strip[2]) // 2
            vy = strip[3] - 38 if direction == "up" else strip[1] + 38
            r.via("via1", cx, vy, net)
            r.end(net, cx, vy, direction)
        return mos, x

    def straps(self, r, mos, left, right, net, direction):
        """Alternate fingers have their gate contact on opposite sides, so both sides are strapped."""
        top, bottom = mos.top[0], mos.bottom[0]
        join = left - 100
        r.rect("metal1", join - 23, top[1], right, top[3], net)
        r.rect("metal1", join - 23, bottom[1], right, bottom[3], net)
        r.rect("metal1", join - 23, bottom[1], join + 23, top[3], net)
        gy = (top[1] + top[3]) // 2 if direction == "up" else (bottom[1] + bottom[3]) // 2
        r.via("via1", join, gy, net)
        r.end(net, join, gy, direction)

    def dummy(self, r, cell, name, x, net):
        mos = Mos(cell)
        x -= mos.diff[0]
        r.items.append(("cell", cell, name, x, 0))
        left, right = x + mos.strips[0][0], x + mos.strips[-1][2]
        top, bottom = mos.top[0], mos.bottom[0]
        r.rect("metal1", left, mos.strips[0][3] - 10, right, top[3], net)
        r.rect("metal1", left, bottom[1], right, mos.strips[0][1] + 10, net)
        cx = (left + right) // 2
        gy = (top[1] + top[3]) // 2
        r.via("via1", cx, gy, net)
        r.end(net, cx, gy, "up")
        return x + mos.diff[2]

    def tap(self, r, x, net, kind, direction, y=0):
        diff, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
        r.rect(diff, x - 60, y - 60, x + 60, y + 60, net)
        r.rect("locali", x - 17, y - 40, x + 17, y + 40, net)
        r.rect(contact, x - 17, y - 17, x + 17, y + 17, net)
        r.rect("viali", x - 17, y - 17, x + 17, y + 17, net)
        r.via("via1", x, y, net)
        r.end(net, x, y, direction)
        return x + 60

    def bars(self, r, spans):
        """Tap bars above a row keep every diffusion within latch-up distance of its well tap."""
        y = r.extent(cells_only=True)[3] + 150
        r.bar_y = y
        for x1, x2, kind, net, *side in spans:
            diff, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
            self.tap(r, x2 - 60 if side else x1 + 60, net, kind, "up", y)
            r.rect(diff, x1, y - 50, x2, y + 50, net)
            r.rect("locali", x1 + 20, y - 35, x2 - 20, y + 35, net)
            for cx in range(x1 + 260, x2 - 220, 200):
                r.rect(contact, cx - 17, y - 17, cx + 17, y + 17, net)

    def resistor(self, r, name, x, top_net, bottom_net, cell=None):
        """Top-aligned at the row origin, top pad up, bottom pad down."""
        cell = cell or self.cell(name)
        pads = cell.components("metal1")
        folded = not pads
        if folded:
            # the folded generator leaves its end contacts without metal
            pads = cell.components("xpolycontact")
        low, high = min(pads, key=lambda p: p[1]), max(pads, key=lambda p: p[1])
        x -= cell.box[0]
        y = -high[3]
        r.items.append(("cell", cell, name, x, y))
        if folded:
            for pad in (low, high):
                cx = x + (pad[0] + pad[2]) // 2
                r.rect("metal1", cx - 25, y + pad[1] + 5, cx + 25, y + pad[3] - 5)
                r.rect("viali", cx - 19, y + pad[1] + 17, cx + 19, y + pad[3] - 18)
        for pad, net, direction in ((high, top_net, "up"), (low, bottom_net, "down")):
            cx = x + (pad[0] + pad[2]) // 2
            cy = y + (pad[1] + pad[3]) // 2
            r.via("via1", cx, cy, net)
            r.end(net, cx, cy, direction)
        return x + cell.box[2]

    def mim(self, r, name, x, top_dir, bottom_dir):
        """Top plate leaves on metal4 and lands on its track with via3, bottom plate on a metal3 tab."""
        cell = self.cell(name)
        top_net, bottom_net = self.devices[name]["pins"]
        plate = cell.extent("metal3")
        contact = cell.extent("mimcapcontact")
        x -= plate[0]
        r.items.append(("cell", cell, name, x, 0))
        cx = x + (contact[0] + contact[2]) // 2
        if top_dir == "down":
            r.end(top_net, cx, contact[1] + 20, "down", "metal4")
        else:
            r.end(top_net, cx, contact[3] - 20, "up", "metal4")
        bx = x + (plate[0] + plate[2]) // 2 + 400
        if bottom_dir == "up":
            r.rect("metal3", bx - 60, plate[3] - 10, bx + 60, plate[3] + 200, bottom_net)
            vy = plate[3] + 150
        else:
            r.rect("metal3", bx - 60, plate[1] - 200, bx + 60, plate[1] + 10, bottom_net)
            vy = plate[1] - 150
        r.via("via2", bx, vy, bottom_net)
        r.end(bottom_net, bx, vy, bottom_dir)
        return x + plate[2], plate


def main():
    netlist, outdir = sys.argv[1], sys.argv[2]
    devices = read_netlist(netlist)
    cells_dir = os.path.abspath(os.path.join(outdir, "cells"))
    os.makedirs(cells_dir, exist_ok=True)

    def key(device):
        model = device["model"]
        if "res_high_po" in model:
            tag = {0.35: "0p35", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}[device["w"]]
            if device["l"] > 60:
                # the 100 um sense resistors are folded in five so that they fit the row. Magic
                # extracts a fold 3.64 um shorter than its drawn segments, so the segments make it up.
                return ("sky130_fd_pr__res_high_po_" + tag,
                        "w %g l %.3f nx 5 snake 1 guard 0" % (device["w"], (device["l"] + 3.64) / 5))
            return ("sky130_fd_pr__res_high_po_" + tag, "w %g l %g nx 1 guard 0" % (device["w"], device["l"]))
        if "cap_mim" in model:
            # Magic extracts the metal4 over the top-plate contact as parallel capacitance to the
            # bottom plate (13.6 fF a 300 fF unit at full cover), so the contact is kept narrow
            return (model, "w %g l %g ccov 10" % (device["w"], device["l"]))
        nf = device["nf"]
        return (model, "w %g l %g nf %d m 1 guard 0 topc 1 botc %d" % (device["w"] / nf, device["l"], nf, nf > 1))

    dummy_resistor = {"model": "sky130_fd_pr__res_high_po", "w": 1.41, "l": 7.2}
    keys = []
    for device in list(devices.values()) + [dummy_resistor]:
        if key(device) not in keys:
            keys.append(key(device))
    script = ["drc off", "snap internal", "cd %s" % cells_dir]
    for index, (generator, params) in enumerate(keys):
        script.append('puts "CELL %d [magic::gencell_makecell sky130::%s %s]"' % (index, generator, params))
    script += ["writeall force", "quit -noprompt"]
    generated = magic(script, outdir, "cells")
    names = dict(re.findall(r"^CELL (\d+) (\S+)", generated, re.M))
    if len(names) != len(keys):
        raise SystemExit("magic generated %d of %d cells" % (len(names), len(keys)))
    cells = {k: Cell(names[str(i)], os.path.join(cells_dir, names[str(i)] + ".mag")) for i, k in enumerate(keys)}

    builder = Builder(devices, cells, key)
    shapes, instances, labels = floorplan(builder, cells[key(dummy_resistor)])
    problems = check(shapes)
    for problem in problems[:40]:
        print("overlap:", problem)
    lines = ["drc off", "snap internal", "addpath %s" % cells_dir, "cellname create sampler", "load sampler"]
    for cell, name, x, y in instances:
        lines += ["box values %d %d %d %d" % (x, y, x, y), "getcell %s child 0 0" % cell, "identify %s" % name]
    for layer in PAINT_ORDER:
        for shape in shapes:
            if shape[0] == layer:
                lines += ["box values %d %d %d %d" % shape[1:5], "paint %s" % layer]
    for index, (text, layer, x, y, port) in enumerate(labels):
        lines += ["box values %d %d %d %d" % (x - 10, y - 10, x + 10, y + 10), "label %s c %s" % (text, layer)]
        if port:
            lines.append("port make %d" % (index + 1))
    lines += ["select top cell", "cd %s" % os.path.abspath(outdir), "save sampler",
              "gds write sampler.gds",
              "flatten sampler_flat", "load sampler_flat", "select top cell",
              "extract do local", "extract no resistance", "extract all",
              "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0",
              "ext2spice -o sampler_magic.spice",
              'puts "BOX [box values]"', "quit -noprompt"]
    print(magic(lines, outdir, "sampler").strip().splitlines()[-1])
    if problems:
        raise SystemExit("%d wiring overlaps" % len(problems))
    merge(os.path.join(outdir, "sampler_magic.spice"), os.path.join(outdir, "sampler_extracted.spice"))


def merge(source, target):
    """Magic's flat extraction with the parallel fingers of each device folded into one instance.

    A finger count N becomes m=N and mult=N, which simulates like N fingers with one mismatch
    draw and keeps each whole-circuit run near the schematic's device count.
    """
    text = open(source).read().replace("\n+", " ")
    header = re.search(r"^\.subckt\s+\S+\s+(.*)$", text, re.M)
    if not header:
        raise SystemExit("no subcircuit in %s" % source)
    groups = {}
    others = []
    for line in text.splitlines():
        line = re.sub(r"[#/]", "_", line.split("$")[0].strip())
        words = line.split()
        if not words or words[0][0] not in "XC":
            continue
        if words[0][0] == "X" and "fet" in words[5]:
            d, g, src, body, model = words[1:6]
            params = dict(w.split("=") for w in words[6:])
            if src < d:
                d, src = src, d
                params["ad"], params["as"] = params["as"], params["ad"]
                params["pd"], params["ps"] = params["ps"], params["pd"]
            key = (model, d, g, src, body, params["w"], params["l"])
            group = groups.setdefault(key, [0, 0.0, 0.0, 0.0, 0.0])
            group[0] += 1
            for k, name in enumerate(("ad", "as", "pd", "ps")):
                group[k + 1] += float(params[name])
        else:
            others.append(line)
    # a node that only capacitors reach leaves the operating point singular
    wired = set(header.group(1).split())
    for model, d, g, src, body, w, l in groups:
        wired.update((d, g, src, body))
    for line in others:
        if line.startswith("X"):
            wired.update(word for word in line.split()[1:] if "=" not in word)
    floating = sorted({n for line in others if line.startswith("C") for n in line.split()[1:3]} - wired)
    if floating:
        raise SystemExit("nodes reached only by capacitors: %s" % " ".join(floating[:10]))
    lines = ["* sampler, extracted by Magic with parallel fingers merged", ".subckt sampler " + header.group(1)]
    for k, (key, (count, ad, as_, pd, ps)) in enumerate(sorted(groups.items())):
        model, d, g, src, body, w, l = key
        lines.append("XM%d %s %s %s %s %s w=%s l=%s ad=%.4g as=%.4g pd=%.4g ps=%.4g mult=%d m=%d"
                     % (k, d, g, src, body, model, w, l, ad / count, as_ / count, pd / count, ps / count,
                        count, count))
    lines += others + [".ends"]
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def magic(lines, outdir, tag):
    path = os.path.abspath(os.path.join(outdir, tag + ".tcl"))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, path],
                         capture_output=True, text=True, cwd=outdir)
    with open(os.path.join(outdir, tag + ".log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit("magic failed, see %s.log" % tag)
    return run.stdout


def floorplan(b, dummy_resistor):
    devices = b.devices

    # driver nfets with substrate taps
    nrow = Row("drivers_n")
    x = 0
    drivers = [n for n, d in devices.items() if d["model"] == "sky130_fd_pr__nfet_01v8" and n not in EDGE_N]
    for k, name in enumerate(drivers):
        if k % 8 == 0:
            x = b.tap(nrow, x + 300, "vss", "p", "down") + 300
        x = b.single(nrow, name, x + 200)
    nrow.width = x + 300
    b.bars(nrow, [(0, nrow.width, "p", "vss")])

    # pfets, one well for each body net
    prow = Row("drivers_p")
    x = 0
    edge_p = [name for body, names in EDGE_P for name in names]
    for body in ("vdd", "vgh"):
        start = x
        x = b.tap(prow, x + 400, body, "n", "down") + 200
        for name, d in devices.items():
            if "pfet" in d["model"] and d["pins"][3] == body and not name.startswith("Mb") and name not in edge_p:
                x = b.single(prow, name, x + 200)
        prow.wells.append((start, x + 300, body))
        x += 300 + um(2.0)
    prow.width = x
    b.bars(prow, [(x1 + 150, x2 - 150, "n", body) for x1, x2, body in prow.wells])

    # resistors: input side, then each trim array between dummies
    rrow = Row("resistors")
    x = 0
    for name in ("Rb_p", "Rb_n", "Riso_p", "Riso_n", "R2_p", "R2_n"):
        top_net, bottom_net = devices[name]["pins"][:2]
        x = b.resistor(rrow, name, x + um(2.5), top_net, bottom_net)
    for stage in "12":
        x = b.resistor(rrow, "Rd%s_l" % stage, x + um(3.0), "vss", "vss", dummy_resistor)
        for segment in "32m10":
            for side in "pn":
                name = "Rm%s_%s" % (stage, side) if segment == "m" else "Rt%s_%s%s" % (stage, side, segment)
                top_net, bottom_net = devices[name]["pins"][:2]
                x = b.resistor(rrow, name, x + um(2.5), top_net, bottom_net)
        x = b.resistor(rrow, "Rd%s_r" % stage, x + um(2.5), "vss", "vss", dummy_resistor)
    rrow.width = x + um(2.0)

    # trim switches and interdigitated cross arms, all in one deep n-well
    unit_cell = b.cell("Mx1_p0")
    unit = Mos(unit_cell)
    space = 80
    dnw_rows = []

    def array(r, names, gate, even_dir, odd_dir, x):
        left = x
        for name in names:
            mos, origin = b.fingers(r, name, x, even_dir, odd_dir, unit_cell)
            x = origin + mos.diff[2] + space
        first = left + unit.strips[0][0] - unit.diff[0]
        last = x - space - unit.diff[2] + unit.strips[-1][2]
        b.straps(r, unit, first, last, gate, "up")
        return x - space

    ring_x = -um(0.5) - um(0.8)
    for stage in "12":
        trim = Row("trim" + stage)
        if stage == "1":
            b.tap(trim, ring_x, "vdd", "n", "down")
        x = b.tap(trim, um(1.0), "bulk", "p", "up") + um(1.0)
        x = b.dummy(trim, unit_cell, "Dt%s_l" % stage, x, "bulk")
        for segment in "3210":
            count = devices["Mt%s_p%s_0" % (stage, segment)]["m"]
            names = ["Mt%s_%s%s_0" % (stage, "pn"[k % 2], segment) for k in range(2 * count)]
            x = array(trim, names, "gtr" + segment, "down", "up", x + um(1.2))
        x = b.dummy(trim, unit_cell, "Dt%s_r" % stage, x + um(1.2), "bulk")
        trim.width = b.tap(trim, x + um(1.0), "bulk", "p", "up") + um(0.5)
        b.bars(trim, [(um(0.5), trim.width - um(0.5), "p", "bulk")])
        cross = Row("cross" + stage)
        x = b.tap(cross, um(1.0), "bulk", "p", "up") + um(1.0)
        x = b.dummy(cross, unit_cell, "Dx%s_l" % stage, x, "bulk")
        names = ["Mx%s_%s0" % (stage, "pn"[k % 2]) for k in range(2 * devices["Mx%s_p0" % stage]["m"])]
        x = array(cross, names, "gbr", "up", "down", x + um(1.2))
        x = b.dummy(cross, unit_cell, "Dx%s_r" % stage, x + um(1.2), "bulk")
        cross.width = b.tap(cross, x + um(1.0), "bulk", "p", "up") + um(0.5)
        b.bars(cross, [(um(0.5), cross.width - um(0.5), "p", "bulk")])
        dnw_rows += [trim, cross]

    # bulk decoupling
    crow = Row("bulk_cap")
    x, _ = b.mim(crow, "Cbulk", um(2.0), "down", "down")
    crow.width = x + um(2.0)

    left_stack = [nrow, prow, rrow] + dnw_rows + [crow]
    margins = {"resistors": (um(3.0), um(3.0)), "trim1": (um(4.0), um(4.0)), "bulk_cap": (um(6.0), um(6.0))}

    # a short gbs and gbt, because the level shifters' 0.5 um pull-ups set the sampling edge
    edge = Row("edge")
    x = b.tap(edge, um(1.0), "vss", "p", "down") + um(1.0)
    spans = [[um(0.5)]]
    for name in EDGE_N:
        x = b.single(edge, name, x + 300, d_dir="up")
    x += um(2.0)
    spans[-1] += [x - um(1.5), "p", "vss"]
    for body, names in EDGE_P:
        start = x
        x = b.tap(edge, x + 400, body, "n", "down") + 200
        for name in names:
            x = b.single(edge, name, x + 300, d_dir="up")
        edge.wells.append((start, x + 300, body))
        spans.append([start + 150, x + 150, "n", body])
        x += 300 + um(2.0)
    edge.width = x
    b.bars(edge, spans)

    # sampling capacitors, common centroid under a vcm shield, with their bottom-plate switches
    sw = Row("switches")
    x = um(4.0)
    x = b.tap(sw, x, "vss", "p", "down") + um(1.0)
    spans = [[um(3.5)]]
    # mirrored about the pmos well so that both sides load their nets alike
    for side, order in (("p", ("Mbs", "Mbt")), ("n", ("Mbt", "Mbs"))):
        for switch in order:
            mos, origin = b.fingers(sw, "%s_%s" % (switch, side), x, "up", "down")
            gate = "gbs" if switch == "Mbs" else "gbt"
            b.straps(sw, mos, origin + mos.strips[0][0], origin + mos.strips[-1][2], gate, "down")
            x = origin + mos.diff[2] + um(2.0)
        if side == "p":
            start = x
            spans[-1] += [x - um(1.5), "p", "vss"]
            x = b.tap(sw, x + 400, "vdd", "n", "down") + 200
            for name in ("Mbsp_p", "Mbtp_p", "Mbtp_n", "Mbsp_n"):
                x = b.single(sw, name, x + 300, s_dir="down", d_dir="up")
            sw.wells.append((start, x + 300, "vdd"))
            spans.append([start + 150, x + 150, "n", "vdd"])
            x += 300 + um(2.0)
            spans.append([x - um(0.5)])
    x = b.tap(sw, x, "vss", "p", "down") + um(1.0)
    sw.width = x
    spans[-1] += [x - um(0.5), "p", "vss", "right"]
    b.bars(sw, spans)
    caps = Row("caps")
    guard = um(1.5)
    gap = um(4.5)
    x = gap
    guards = [x - gap // 2]
    for name in ("Cs1_p", "Cs1_n", "Cs2_n", "Cs2_p"):
        x, plate = b.mim(caps, name, x, "down", "up")
        guards.append(x + gap // 2)
        x += gap
    caps.width = x
    edge.x = (sw.width - edge.width) // 2
    cap_rows = [edge, sw, caps]
    plate_low, plate_high = plate[1], plate[3]

    # nets shared with the capacitor block run on spines right of the left stack, the others on
    # short metal4 jumpers between their own tracks
    left = channels_of(left_stack)
    upper = channels_of(cap_rows)
    for channel in upper:
        for track in channel["tracks"]:
            if track["net"] == "vcm":
                track["xs"].append(guards[0])
    count = defaultdict(int)
    for channel in left + upper:
        for track in channel["tracks"]:
            count[track["net"]] += 1
    in_caps = {t["net"] for channel in upper for t in channel["tracks"]}
    in_left = {t["net"] for channel in left for t in channel["tracks"]}
    order = spine_sequence({n for n in in_caps if count[n] > 1 and n in in_left})
    width = max(max(r.width for r in left_stack), max(x for ch in left for t in ch["tracks"] for x in t["xs"]))
    spine_x = width + um(3.0)
    # every spine lies between two vss shields, so no two spines couple
    reach = {net: spine_x + (2 * k + 1) * SPINE_STEP for k, net in enumerate(order)}
    shields = [spine_x + 2 * k * SPINE_STEP for k in range(len(order) - 1)]
    tab_x = [x for net, x, y, d, kind in crow.ends if kind == "metal4"]
    last = len(left) - 1
    jumpers = assign_jumpers(left, {n for n in count if count[n] > 1 and n not in in_caps},
                             [(x, last, last) for x in tab_x], width)
    # nets that stay in the capacitor block join on columns of their own, clear of the top-plate
    # stubs below the capacitors and of the vcm guard
    below_caps = len(upper) - 2
    plate_x = [caps.x + x for net, x, y, d, kind in caps.ends if kind == "metal4"]
    jumpers.update(assign_jumpers(upper, {n for n in in_caps if count[n] > 1 and n not in in_left},
                                  [(x, below_caps, below_caps) for x in plate_x] +
                                  [(guards[0], 0, len(upper) - 1)], sw.width))
    reach.update(jumpers)
    right_edge = max(r.width for r in cap_rows) + um(2.0)
    for channel in left + upper:
        extend_tracks(channel, reach, right_edge, {"sump", "sumn"})
    for channel in left:
        add_shields(channel, "vss", reach)
    for channel in upper:
        add_shields(channel, "vcm", {"vcm": guards[0]})
    place(left_stack, left, margins, 0)
    top = max([t["y"] for t in left[-1]["tracks"]] + [crow.y + crow.extent()[3]])
    place(cap_rows, upper, {"caps": (um(6.0), um(2.5))}, top + um(6.0))

    shapes, instances, labels = [], [], []
    for r in left_stack + cap_rows:
        emit(r, shapes, instances)
    all_channels = left + upper
    columns = wire(all_channels, shapes, reach)
    low = min(min(ys) for net, ys in columns.items() if net in order) - 45
    high = max(max(ys) for net, ys in columns.items() if net in order) + 45
    for x in shields:
        shapes.append(("metal4", x - SPINE // 2, low, x + SPINE // 2, high, "vss"))
        for c in all_channels:
            for t in c["tracks"]:
                if t["net"] == "vss" and t["x1"] <= x <= t["x2"]:
                    shapes.extend(via_shapes("via3", x, t["y"], "vss"))
    vcm_riser = guards[0]
    cap_y = caps.y
    low = min(t["y"] for c in upper for t in c["tracks"] if t["net"] == "vcm")
    high_vcm = max(t["y"] for c in upper for t in c["tracks"] if t["net"] == "vcm")
    for k, gx in enumerate(guards):
        x1, x2 = gx - guard // 2, gx + guard // 2
        bottom = low - 50 if k == 0 else cap_y + plate_low
        top = max(cap_y + plate_high + 280, high_vcm + 50 if k == 0 else 0)
        shapes.append(("metal4", x1, bottom, x2, top, "vcm"))
        shapes += via_shapes("via4", gx, cap_y + (plate_low + plate_high) // 2, "vcm")
    shapes += via_shapes("via3", vcm_riser, low, "vcm")
    for c in upper:
        for t in c["tracks"]:
            if t.get("shield"):
                shapes += via_shapes("via3", vcm_riser, t["y"], "vcm")
    # the bridge outputs cross above the other side's plates, so a vcm strip lies between them
    strip = cap_y + plate_high + 120
    shapes.append(("metal4", guards[0] - guard // 2, strip, guards[-1] + guard // 2, strip + 160, "vcm"))
    shield_low = sw.y + sw.extent()[1]
    shield_high = max(t["y"] for t in upper[-1]["tracks"]) + um(1.0)
    shapes.append(("metal5", 0, shield_low, caps.width, shield_high, "vcm"))

    # wells
    for r in [prow, edge, sw]:
        low_y = r.extent(cells_only=True)[1]
        for x1, x2, body in r.wells:
            shapes.append(("nwell", r.x + x1, r.y + low_y - 40, r.x + x2, r.y + r.bar_y + 120, body))
    cells_box = [r.extent() for r in dnw_rows]
    hole = (-um(0.5), dnw_rows[0].y + cells_box[0][1] - um(0.6),
            max(r.width for r in dnw_rows) + um(0.5), dnw_rows[-1].y + cells_box[-1][3] + um(0.6))
    outer = grow(hole, um(1.2))
    shapes.append(("dnwell",) + outer + ("vdd",))
    ring = grow(outer, um(0.4))
    for part in ((ring[0], ring[1], hole[0], ring[3]), (hole[2], ring[1], ring[2], ring[3]),
                 (hole[0], ring[1], hole[2], hole[1]), (hole[0], hole[3], hole[2], ring[3])):
        shapes.append(("nwell",) + part + ("vdd",))
    shapes.append(("pwell",) + hole + ("bulk",))

    # ports and probed nets
    ports = ["vdd", "vss", "vboost", "vgh", "inp", "inn", "vcm", "sump", "sumn", "bs", "bt", "br",
             "trim0", "trim1", "trim2", "trim3"]
    probed = ["a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n", "botp", "botn",
              "gbs", "gbs_b", "gbt", "gbt_b"] + [
        "t%s%s%d" % (stage, side, bit) for stage in "12" for side in "pn" for bit in range(4)]
    for net in ports + probed:
        found = [t for c in all_channels for t in c["tracks"] if t["net"] == net]
        if not found:
            raise SystemExit("port %s has no track" % net)
        track = found[0]
        x = track["x2"] - 60 if net in ("sump", "sumn") else track["x1"] + 60
        labels.append((net, "metal3", x, track["y"], net in ports))
    return shapes, instances, labels


def grow(box, d):
    return (box[0] - d, box[1] - d, box[2] + d, box[3] + d)


def channels_of(rows):
    """Tracks of the channels below, between and above the rows: the row below sends its up ends
    to the lower half, the row above its down ends to the upper half, so stubs never cross."""
    channels = []
    below = None
    for r in rows + [None]:
        tracks, stubs = [], []

        def track(net, half):
            for t in tracks:
                if t["net"] == net and t["half"] == half:
                    return t
            tracks.append({"net": net, "half": half, "xs": []})
            return tracks[-1]

        if below is not None:
            for net, x, y, d, kind in below.ends:
                if d == "up":
                    t = track(net, "lower")
                    t["xs"].append(below.x + x)
                    stubs.append((net, below.x + x, below, y, t, kind))
        lower = {t["net"] for t in tracks}
        if r is not None:
            for net, x, y, d, kind in r.ends:
                if d == "down":
                    half = "lower" if kind == "metal4" and net in lower else "upper"
                    t = track(net, half)
                    t["xs"].append(r.x + x)
                    stubs.append((net, r.x + x, r, y, t, kind))
        channels.append({"tracks": tracks, "stubs": stubs, "below": below, "above": r})
        if r is None:
            break
        below = r
    return channels


def assign_jumpers(channels, nets, blocked, width):
    """One metal4 column a net, near the middle of its stubs, never sharing a column with another
    net over the same channels."""
    used = defaultdict(list)
    for x, first, last in blocked:
        for k in range(-2, 3):
            used[x // 200 + k].append((first, last))
    jumpers = {}
    # signal-path columns first, each with two free columns either side
    for net in sorted(nets, key=lambda n: (n not in QUIET, n)):
        reserve = 2 if net in QUIET else 0
        found = [k for k, c in enumerate(channels) for t in c["tracks"] if t["net"] == net]
        span = (min(found), max(found))
        xs = sorted(x for c in channels for t in c["tracks"] if t["net"] == net for x in t["xs"])
        want = xs[len(xs) // 2] // 200
        for step in range(0, width // 200):
            choices = [want + step, want - step] if step else [want]
            free = [slot for slot in choices if 1 <= slot <= width // 200 and
                    all(a > span[1] + 1 or b < span[0] - 1
                        for near in range(slot - reserve, slot + reserve + 1) for a, b in used[near])]
            if free:
                for near in range(free[0] - reserve, free[0] + reserve + 1):
                    used[near].append(span)
                jumpers[net] = free[0] * 200
                break
        else:
            raise SystemExit("no jumper column for %s" % net)
    return jumpers


def extend_tracks(channel, reach, right_edge, to_right):
    spread = {}
    for t in channel["tracks"]:
        xs = t["xs"] + ([reach[t["net"]]] if t["net"] in reach else [])
        t["x1"], t["x2"] = min(xs), max(xs)
        if t["net"] in to_right:
            t["x2"] = right_edge
        spread.setdefault(t["net"], []).append(t)
    for a, b in PAIRS:
        if a in spread and b in spread:
            group = spread[a] + spread[b]
            x1, x2 = min(t["x1"] for t in group), max(t["x2"] for t in group)
            for t in group:
                t["x1"], t["x2"] = x1, x2


def add_shields(channel, net, reach):
    """A shield track below, between and above the signal-path tracks of each half, reaching
    the shield net's spine."""
    for half in ("lower", "upper"):
        group = [t for t in channel["tracks"] if t["net"] in QUIET and t["half"] == half]
        if not group:
            continue
        x1 = min([t["x1"] for t in group] + [reach[net]])
        x2 = max([t["x2"] for t in group] + [reach[net]])
        for k in range(len(group) + 1):
            channel["tracks"].append({"net": net, "half": half, "xs": [], "x1": x1, "x2": x2, "shield": True})


def place(rows, channels, margins, y0):
    """Packs each half of every channel into as few tracks as the spans allow, then stacks the
    rows bottom to top."""
    y = y0
    for k, channel in enumerate(channels):
        start = y + GAP if k else y
        slot = 0
        for half in ("lower", "upper"):
            ends = []
            quiet = sorted((t for t in channel["tracks"] if t["half"] == half and t["net"] in QUIET),
                           key=lambda t: QUIET.index(t["net"]))
            shields = [t for t in channel["tracks"] if t["half"] == half and t.get("shield")]
            for t in sorted((t for t in channel["tracks"] if t["half"] == half and t["net"] not in QUIET
                             and not t.get("shield")), key=lambda t: t["x1"]):
                for index, end in enumerate(ends):
                    if end + um(1.0) < t["x1"]:
                        ends[index] = t["x2"]
                        t["y"] = start + (slot + index) * TRACK_PITCH
                        break
                else:
                    ends.append(t["x2"])
                    t["y"] = start + (slot + len(ends) - 1) * TRACK_PITCH
            slot += len(ends)
            for t in [x for pair in zip(shields, quiet) for x in pair] + shields[len(quiet):]:
                t["y"] = start + slot * TRACK_PITCH
                slot += 1
        top = start + max(slot - 1, 0) * TRACK_PITCH + GAP
        r = channel["above"]
        if r is None:
            break
        low, high = r.extent()[1], r.extent()[3]
        below, above = margins.get(r.name, (0, 0))
        r.y = top + below - low
        y = r.y + high + above


def spine_sequence(nets):
    first = [n for n in SPINE_ORDER if n in nets]
    last = [n for n in CAP_NETS if n in nets]
    middle = sorted(n for n in nets if n not in first and n not in last)
    return first + middle + last


def via_shapes(kind, x, y, net):
    cut, lx, ly, ux, uy = VIA[kind]
    half = cut // 2
    return [(LOWER[kind], x - lx, y - ly, x + lx, y + ly, net),
            (UPPER[kind], x - ux, y - uy, x + ux, y + uy, net),
            (kind, x - half, y - half, x + half, y + half, net)]


def emit(r, shapes, instances):
    for item in r.items:
        if item[0] == "cell":
            instances.append((item[1].name, item[2], r.x + item[3], r.y + item[4]))
        elif item[0] == "rect":
            shapes.append((item[1], r.x + item[2], r.y + item[3], r.x + item[4], r.y + item[5], item[6]))
        else:
            shapes.extend(via_shapes(item[1], r.x + item[2], r.y + item[3], item[4]))


def wire(channels, shapes, reach):
    columns = defaultdict(list)
    for c in channels:
        for net, x, r, y, t, kind in c["stubs"]:
            y = r.y + y
            if kind == "metal4":
                shapes.append(("metal4", x - 60, min(y, t["y"]), x + 60, max(y, t["y"]), net))
                shapes.extend(via_shapes("via3", x, t["y"], net))
            else:
                shapes.append(("metal2", x - STUB // 2, min(y, t["y"]), x + STUB // 2, max(y, t["y"]), net))
                shapes.extend(via_shapes("via2", x, t["y"], net))
        for t in c["tracks"]:
            net, y = t["net"], t["y"]
            shapes.append(("metal3", t["x1"] - 40, y - TRACK // 2, t["x2"] + 40, y + TRACK // 2, net))
            if net in reach:
                shapes.extend(via_shapes("via3", reach[net], y, net))
                columns[net].append(y)
    for net, ys in columns.items():
        if len(ys) > 1:
            x = reach[net]
            shapes.append(("metal4", x - SPINE // 2, min(ys) - 45, x + SPINE // 2, max(ys) + 45, net))
    return columns


def check(shapes):
    """Different nets on one metal closer than its spacing: the script's own wiring slips."""
    problems = []
    for layer, gap in SPACING.items():
        items = [s for s in shapes if s[0] == layer and s[5] is not None]
        grid = defaultdict(list)
        for s in items:
            for gx in range((s[1] - gap) // 2000, (s[3] + gap) // 2000 + 1):
                for gy in range((s[2] - gap) // 2000, (s[4] + gap) // 2000 + 1):
                    grid[gx, gy].append(s)
        seen = set()
        for bucket in grid.values():
            for i, a in enumerate(bucket):
                for b in bucket[i + 1:]:
                    if a[5] != b[5] and touch(a[1:5], b[1:5], gap - 1) and (a, b) not in seen:
                        seen.add((a, b))
                        problems.append("%s %s/%s at %.2f %.2f" % (layer, a[5], b[5], a[1] / UM, a[2] / UM))
    return problems


if __name__ == "__main__":
    main()
