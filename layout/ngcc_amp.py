#!/usr/bin/env python3
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice/ngcc_amp.spice")


def read_schematic(path):
    """MOS as kind, total width, length and fingers, and capacitors as width and length (um)."""
    devices, capacitors = {}, {}
    with open(path) as handle:
        for line in handle:
            words = line.split("$")[0].split()
            if not words or words[0][0].upper() != "X":
                continue
            values = {key: float(value.rstrip("u")) for key, value in
                      (word.split("=") for word in words if "=" in word)}
            model = [word for word in words if "=" not in word][-1]
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                devices[words[0]] = (model[-4:], values["w"], values["l"], int(values.get("ng", 1)))
            elif model == "cap_cmim":
                capacitors[words[0]] = (values["w"], values["l"])
            else:
                raise SystemExit(f"{path}: {words[0]} is a {model}, which the core does not draw")
    return devices, capacitors


SIZES, CAPACITORS = read_schematic(SCHEMATIC)
CAP_SIDE = max(side for sizes in CAPACITORS.values() for side in sizes)
# neighbouring top plates 5.7 um apart couple by 1.0 fF, against 2.4 fF at 2.1 um
CAP_GAP = 5.8

LAYER = {"poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
CUT = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN_TEXT = {3: (30, 25), 4: (50, 25)}

GRID = 0.005
WIRE = 0.3
TRACK = 0.2
RAIL = 1.0
TIE = 1.6
BREAK = 0.42
ROW_GAP = 1.3

library = gdstk.Library(unit=1e-6, precision=1e-9)
top = library.new_cell("ngcc_amp")
pcells = {}
drawn = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(layer, x0, y0, x1, y1, cell=None):
    corner, opposite = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
    (cell or top).add(gdstk.rectangle(corner, opposite, layer=layer[0], datatype=layer[1]))


def pad(metal, x, y, cell=None):
    half = 0.155 if metal == 1 else 0.2
    box(LAYER[metal], x - half, y - half, x + half, y + half, cell)


def cut(level, x, y, cell=None):
    half = 0.21 if level == 5 else 0.095
    box(CUT[level], x - half, y - half, x + half, y + half, cell)


def stack(x, y, low, high, cell=None):
    for level in range(low, high):
        cut(level, x, y, cell)
        pad(level, x, y, cell)
        pad(level + 1, x, y, cell)


def hwire(metal, y, x0, x1, width=WIRE):
    box(LAYER[metal], x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2)


def spine(x, *points):
    ys = [y for point in points for y in (point if isinstance(point, list) else [point])]
    box(LAYER[3], x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)
    return x, (min(ys) + max(ys)) / 2


def um(value):
    return f"{value:g}u"


def pcell(kind, **params):
    """A kit PCell, made by KLayout in a batch run of its own and cached under build/layout."""
    name = kind + "_" + "_".join(f"{key}{value}" for key, value in params.items()).replace(".", "p")
    if name in pcells:
        return pcells[name]
    path = os.path.join(ROOT, "build/layout/pcells", name + ".gds")
    if not os.path.exists(path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        text = ",".join(f"{key}={value}" for key, value in params.items())
        environment = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-rd", f"kind={kind}", "-rd", f"params={text}", "-rd", f"name={name}",
                        "-rd", f"out={path}.part.gds", "-r", os.path.join(ROOT, "layout/pcell.py")],
                       check=True, env=environment, stdout=subprocess.DEVNULL)
        os.replace(path + ".part.gds", path)
    cell = next(cell for cell in gdstk.read_gds(path).cells if cell.name == name)
    # drop the kit's device texts, so that only the ports carry labels
    cell.remove(*cell.labels)
    library.add(cell)
    pcells[name] = cell
    return cell


def finger_width(device):
    return round(SIZES[device][1] / SIZES[device][3], 4)


def fingers(device, gate, drain, source, side, count=None):
    return [(device, gate, drain, source, side)] * (count or SIZES[device][3])


def chain(*groups):
    """Units (device, gate, left net, right net, gate side), turned so that neighbours share a strip."""
    flat = [finger for group in groups for finger in group]
    units = []
    for index, (device, gate, drain, source, side) in enumerate(flat):
        if units and units[-1][3] in (drain, source):
            left = units[-1][3]
        elif index + 1 < len(flat) and flat[index + 1][2] == drain:
            left = source
        else:
            left = drain
        units.append((device, gate, left, source if left == drain else drain, side))
    return units


def abba(a, b, repeats):
    return chain(*[[a], [b], [b], [a]] * repeats)


class Row:
    """Single-finger PCells side by side with a tie at each end, in a cell of its own.

    Every strip drops to the M2 track of its net, and the gates of one net meet on an
    M1 bar on one side of the row. A dummy is one more finger at each end with every
    terminal on the rail.
    """

    def __init__(self, name, units, tracks, rail, dummy_side="top", tie_below=0.0):
        devices = {unit[0] for unit in units}
        shapes = {(SIZES[device][0], finger_width(device), SIZES[device][2]) for device in devices}
        if len(shapes) != 1:
            raise SystemExit(f"{', '.join(sorted(devices))} share a row but differ in kind, finger width or length")
        kind, width, length = shapes.pop()
        for unit in units:
            drawn[unit[0]] = drawn.get(unit[0], 0) + 1
        units = [(None, rail, rail, rail, dummy_side)] + units + [(None, rail, rail, rail, dummy_side)]

        self.cell = library.new_cell(name)
        self.width = width
        device = pcell(kind, w=um(width), l=um(length), ng="1")
        # under 0.3 um the PCell widens the active area at the contacts, so height and pitch are read from it
        active = device.get_polygons(layer=1, datatype=0)
        self.height = max(point[1] for polygon in active for point in polygon.points)
        pitch = max(point[0] for polygon in active for point in polygon.points) - 0.3
        strips, gates = {}, []
        position = TIE
        for index, (name, gate, left, right, side) in enumerate(units):
            if index:
                position += pitch if units[index - 1][3] == left else pitch + 0.3 + BREAK
            self.cell.add(gdstk.Reference(device, (snap(position), 0)))
            strips[snap(position + 0.15)] = left
            strips[snap(position + pitch + 0.15)] = right
            outer = position + 0.15 if index == 0 else position + pitch + 0.15
            gates.append((snap(position + 0.15 + pitch / 2), name, gate, side, outer))
        self.size = snap(position + pitch + 0.3 + TIE)

        # ties, reaching down into the row below where tie_below says so
        tie_kind = "ntap1" if kind == "pmos" else "ptap1"
        if tie_below is not None:
            tie = pcell(tie_kind, w="1u", l=um(max(width, 1.0) + tie_below))
            for tie_x in (0, self.size - 1.0):
                self.cell.add(gdstk.Reference(tie, (snap(tie_x), -tie_below)))
                strips[snap(tie_x + 0.5)] = rail
        if kind == "pmos":
            # one implant over the whole row, since the gaps at the dummies are below pSD.b
            box(LAYER["nwell"], -0.24, -0.31, self.size + 0.24, max(self.height, 1.0) + 0.31, self.cell)
            box(LAYER["psd"], TIE - 0.18, -0.3, self.size - TIE + 0.18, self.height + 0.3, self.cell)

        # source and drain tracks, beyond the far side of the gates where the finger is too narrow for them
        spacing = (width - 0.8) / max(len(tracks) - 1, 1)
        if self.height >= 1.0 and spacing >= 0.6:
            self.tracks = {net: snap(0.4 + index * spacing) for index, net in enumerate(tracks)}
        else:
            sides = {unit[4] for unit in units}
            if len(sides) != 1:
                raise SystemExit(f"{self.cell.name} is too narrow for gates on both sides")
            out = -1 if sides.pop() == "top" else 1
            edge = 0 if out < 0 else self.height
            self.tracks = {net: snap(edge + out * (0.5 + index * 0.6)) for index, net in enumerate(tracks)}
            for strip_x, net in strips.items():
                box(LAYER[1], strip_x - 0.08, self.height / 2, strip_x + 0.08, self.tracks[net], self.cell)
        self.spans = {}
        for strip_x, net in strips.items():
            low, high = self.spans.get(net, (strip_x, strip_x))
            self.spans[net] = (min(low, strip_x), max(high, strip_x))
        for net, track_y in self.tracks.items():
            box(LAYER[2], self.spans[net][0] - 0.15, track_y - TRACK / 2, self.spans[net][1] + 0.15, track_y + TRACK / 2,
                self.cell)
        for strip_x, net in strips.items():
            cut(1, strip_x, self.tracks[net], self.cell)
            pad(1, strip_x, self.tracks[net], self.cell)

        # gate contacts on poly pads beyond the active area
        self.bars = {}
        for gate_x, name, gate, side, outer in gates:
            edge, out = (self.height, 1) if side == "top" else (0, -1)
            half = max(length, 0.3) / 2
            box(LAYER["poly"], gate_x - half, edge + out * 0.1, gate_x + half, edge + out * 0.5, self.cell)
            box(LAYER["cont"], gate_x - 0.08, edge + out * 0.26, gate_x + 0.08, edge + out * 0.42, self.cell)
            box(LAYER[1], gate_x - 0.13, edge + out * 0.21, gate_x + 0.13, edge + out * 0.47, self.cell)
            if name is None:
                box(LAYER[1], outer - 0.08, edge - out * 0.1, outer + 0.08, edge + out * 0.47, self.cell)
                box(LAYER[1], outer - 0.08, edge + out * 0.21, gate_x, edge + out * 0.47, self.cell)
                continue
            bar_y = snap(edge + out * 0.34)
            if self.bars.get(gate, (bar_y,))[0] != bar_y:
                raise SystemExit(f"{gate} has gates on both sides of {self.cell.name}")
            low, high = self.bars.get(gate, (bar_y, gate_x, gate_x))[1:]
            self.bars[gate] = (bar_y, min(low, gate_x), max(high, gate_x))
        for bar_y, low, high in self.bars.values():
            box(LAYER[1], low - 0.13, bar_y - 0.13, high + 0.13, bar_y + 0.13, self.cell)

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        self.right, self.top = self.x + self.size, self.y + self.height
        top.add(gdstk.Reference(self.cell, (self.x, self.y)))
        return self

    def tap(self, net, x):
        """Joins the track and the gate bar of a net to an M3 spine at x, by M2 stubs."""
        ys = []
        if net in self.tracks:
            y = self.y + self.tracks[net]
            low, high = (self.x + end for end in self.spans[net])
            hwire(2, y, min(x, low), max(x, high), TRACK)
            stack(x, y, 2, 3)
            ys.append(y)
        if net in self.bars:
            bar_y, low, high = self.bars[net]
            y, low, high = self.y + bar_y, self.x + low, self.x + high
            if low <= x <= high:
                stack(x, y, 1, 3)
            else:
                end = low if x < low else high
                stack(end, y, 1, 2)
                hwire(2, y, min(x, end), max(x, end))
                stack(x, y, 2, 3)
            ys.append(y)
        if not ys:
            raise SystemExit(f"{self.cell.name} has no {net}")
        return ys


def pair(name, a, b, gates, drains, tail):
    """Two rows of ABBA, the lower one mirrored, so that both devices share one centroid."""
    repeats, rest = divmod(SIZES[a][3], 4)
    if rest or SIZES[b][3] != SIZES[a][3]:
        raise SystemExit(f"{a} and {b} need equal fingers in fours for two ABBA rows")
    a_top, a_bottom = (a, gates[0], drains[0], tail, "top"), (a, gates[0], drains[0], tail, "bottom")
    b_top, b_bottom = (b, gates[1], drains[1], tail, "top"), (b, gates[1], drains[1], tail, "bottom")
    tracks = [drains[0], tail, drains[1]]
    # the ties of the upper row reach through the lower one
    upper = Row(name + "_upper", abba(a_top, b_bottom, repeats), tracks, tail, "top", finger_width(a) + 0.86)
    lower = Row(name + "_lower", abba(b_top, a_bottom, repeats), tracks, tail, "bottom", None)
    return upper, lower


def place_pair(rows, x, top_edge):
    upper, lower = rows
    upper.place(x, top_edge - upper.width)
    # 0.86 um between the rows merges the INP bars of both
    lower.place(x, upper.y - 0.86 - lower.width)
    box(LAYER["nwell"], x - 0.24, lower.y - 0.31, upper.right + 0.24, upper.top + 0.31)
    box(LAYER["psd"], x + TIE - 0.18, lower.top, upper.right - TIE + 0.18, upper.y)
    return upper, lower


def switch(name, device, gate, node, rail, node_side="left"):
    """One finger between two dummies, with the strip of its node on the given side."""
    ends = (node, rail) if node_side == "left" else (rail, node)
    return Row(name, chain(fingers(device, gate, *ends, "top")), [node, rail], rail)


def main(path):
    # first stage and feedforward input
    gmf1 = pair("gmf1", "XM19", "XM20", ("INN", "INP"), ("OUT", "NF"), "TAILF")
    gm1 = pair("gm1", "XM2", "XM3", ("INN", "INP"), ("N1A", "N1B"), "TAIL1")
    tails = Row("tails", chain(fingers("XM18", "VBP", "TAILF", "VDD", "top"), fingers("XM1", "VBP", "TAIL1", "VDD", "top")),
                ["VDD", "TAILF", "TAIL1"], "VDD")
    nf_mirror = Row("nf_mirror", chain(fingers("XM21", "NF", "NF", "VSS", "top"), fingers("XM22", "NF", "OUT", "VSS", "top")),
                    ["VSS", "OUT", "NF"], "VSS")
    stage1_mirror = Row("stage1_mirror", chain(fingers("XM4", "N1A", "N1A", "VSS", "top"),
                                               fingers("XM5", "N1A", "N1B", "VSS", "top")), ["VSS", "N1A", "N1B"], "VSS")

    # second and third stages with their feedforward twins
    # XM6 at the row's right end, next to the D6 spine, with its D6 track lowest
    gm2_input = Row("gm2_input", chain(fingers("XM10", "N1B", "OUT", "VSS", "bottom"),
                                       fingers("XM6", "N1B", "D6", "VSS", "bottom")), ["D6", "VSS", "OUT"], "VSS")
    cascode = Row("cascode", chain(fingers("XM33", "VBC", "P2", "D6", "bottom")), ["VSS", "P2", "D6"], "VSS")
    gm2_mirror = Row("gm2_mirror", abba(("XM7", "P2", "P2", "VDD", "bottom"), ("XM8", "P2", "V02", "VDD", "bottom"),
                                        SIZES["XM7"][3] // 2), ["VDD", "P2", "V02"], "VDD")
    gm2_sink = Row("gm2_sink", chain(fingers("XM9", "VBN", "V02", "VSS", "bottom")), ["VSS", "V02"], "VSS")
    gm3_input = Row("gm3_input", chain(fingers("XM11", "V02", "P3", "VSS", "top"),
                                       fingers("XM15", "V02", "OUT", "VSS", "top")), ["VSS", "OUT", "P3"], "VSS")
    gm3_mirror = Row("gm3_mirror", abba(("XM12", "P3", "P3", "VDD", "bottom"), ("XM13", "P3", "V03", "VDD", "bottom"),
                                        SIZES["XM12"][3] // 2), ["P3", "VDD", "V03"], "VDD")
    # two rows keep every sink finger within 20 um of a tie (LU.b)
    half = SIZES["XM14"][3] // 2
    gm3_sinks = [Row(f"gm3_sink{index}", chain(fingers("XM14", "VBN", "V03", "VSS", "bottom", count)), ["VSS", "V03"], "VSS")
                 for index, count in enumerate((half, SIZES["XM14"][3] - half))]

    # output stage
    gm4 = Row("gm4", chain(fingers("XM16", "V03", "OUT", "VSS", "bottom")), ["VSS", "OUT"], "VSS")
    # the servo's replica finger in the middle of the source's own row
    split = SIZES["XM17"][3] // 2
    source = Row("source", chain(fingers("XM17", "PG", "OUT", "VDD", "top", split),
                                 fingers("XMsr", "PG", "DR", "VDD", "top"),
                                 fingers("XM17", "PG", "OUT", "VDD", "top", SIZES["XM17"][3] - split)),
                 ["OUT", "VDD", "DR"], "VDD")
    pg_diode = Row("pg_diode", chain(fingers("XM23", "PG", "PG", "VDD", "top")), ["VDD", "PG"], "VDD")
    pg_sink = Row("pg_sink", chain(fingers("XM24", "VBN", "PG", "VSS", "bottom")), ["VSS", "PG"], "VSS", "bottom")

    # output current servo
    servo_gate = Row("servo_gate", chain(fingers("XMsg", "SO", "PG", "VSS", "bottom")), ["VSS", "PG"], "VSS")
    servo_tail = Row("servo_tail", chain(fingers("XMst", "VBP", "SV", "VDD", "top")), ["SV", "VDD"], "VDD")
    # the gates on opposite sides, so that the DR and INP stubs never cross
    servo_pair = Row("servo_pair", chain(fingers("XMsa", "DR", "SO", "SV", "top"), fingers("XMsb", "INP", "SD", "SV", "bottom")),
                     ["SO", "SV", "SD"], "SV")
    servo_mirror = Row("servo_mirror", chain(fingers("XMsd", "SD", "SD", "VSS", "top"), fingers("XMsm", "SD", "SO", "VSS", "top")),
                       ["SD", "SO", "VSS"], "VSS")
    servo_sink = Row("servo_sink", chain(fingers("XMsk", "VBN", "DR", "VSS", "bottom")), ["VSS", "DR"], "VSS", "bottom")

    # power-down inverter and holds
    inverter_n = switch("inverter_n", "XM26", "EN", "ENB", "VSS", "right")
    inverter_p = switch("inverter_p", "XM25", "EN", "ENB", "VDD", "right")
    n1b_hold = switch("n1b_hold", "XM27", "ENB", "N1B", "VSS")
    v02_hold = switch("v02_hold", "XM28", "ENB", "V02", "VSS")
    v03_hold = switch("v03_hold", "XM29", "ENB", "V03", "VSS", "right")
    p2_hold = switch("p2_hold", "XM30", "EN", "P2", "VDD", "right")
    p3_hold = switch("p3_hold", "XM31", "EN", "P3", "VDD")
    pg_hold = switch("pg_hold", "XM32", "EN", "PG", "VDD")
    so_hold = switch("so_hold", "XM34", "ENB", "SO", "VSS")
    dr_hold = switch("dr_hold", "XM35", "ENB", "DR", "VSS")
    sv_hold = switch("sv_hold", "XM36", "ENB", "SV", "VSS")

    wrong = {device: drawn.get(device, 0) for device, size in SIZES.items() if drawn.get(device, 0) != size[3]}
    if wrong:
        raise SystemExit(f"fingers drawn differ from the schematic: {wrong}")
    if sorted(CAPACITORS) != ["XC1", "XC2", "XC3", "XC4", "XCs"]:
        raise SystemExit(f"the schematic has capacitors {', '.join(sorted(CAPACITORS))}, the layout XC1 to XC4 and XCs")

    # first column, under Cm1
    stage_top = -5.3
    gmf1_upper, gmf1_lower = place_pair(gmf1, 6.0, stage_top)
    # 2.4 um between the cells leaves 1.92 um between the wells, over the 1.8 um of NW.b1
    gm1_upper, gm1_lower = place_pair(gm1, gmf1_upper.right + 2.4, stage_top)
    tails.place(6.0, min(gm1_lower.y, gmf1_lower.y) - 2.6 - tails.width)
    nf_mirror.place(6.0, tails.y - 1.2 - nf_mirror.width)
    stage1_mirror.place(gm1_upper.x, tails.y - 1.2 - stage1_mirror.width)
    x_n1a = max(gm1_upper.right, stage1_mirror.right) + 0.8
    x_n1b = x_n1a + 0.8
    gm2_input.place(x_n1b + 1.2, stage_top - gm2_input.width)
    x_d6 = gm2_input.right + 0.7

    # second column, under Cm2, with the cascode between the Gm2 mirror and the Gm3 input
    gm2_mirror.place(x_d6 + 0.9, stage_top - gm2_mirror.width)
    # low enough that its D6 and P2 tracks clear the Gm2 input's D6 track and the P2 hold's
    cascode.place(gm2_mirror.x, min(gm2_mirror.y - ROW_GAP, gm2_input.y - 0.7) - cascode.width)
    gm3_input.place(gm2_mirror.x, cascode.y - ROW_GAP - gm3_input.width)
    gm2_sink.place(gm2_mirror.x, gm3_input.y - ROW_GAP - gm2_sink.width)
    x_v02 = max(gm2_mirror.right, gm3_input.right) + 0.7
    x_vdd2 = x_v02 + 0.8
    x_p3 = x_vdd2 + 0.8

    # third column, under Cm3
    cap_x = [4.6 + index * (CAP_SIDE + CAP_GAP) for index in range(3)]
    x_v03 = cap_x[2] + 1.0
    x_p3_right = x_v03 + 0.7
    gm4.place(x_v03 + 1.4, stage_top - gm4.width)
    gm3_mirror.place(gm4.x, gm4.y - ROW_GAP - gm3_mirror.width)
    gm3_sinks[0].place(gm4.x, gm3_mirror.y - ROW_GAP - gm3_sinks[0].width)
    gm3_sinks[1].place(gm4.x, gm3_sinks[0].y - ROW_GAP - gm3_sinks[1].width)

    # holds beside the nodes they hold, in two bands with the inverter among them
    # 2.3 um keeps the buried layer of the upper n-well ties 1 um off the N+ above (NBL.e)
    upper, lower = gm2_input.y - 2.3, gm2_input.y - 5.5
    p2_hold.place(x_n1b + 0.8, upper)
    n1b_hold.place(x_n1b + 1.3, lower)
    v02_hold.place(x_p3 + 0.85, upper)
    p3_hold.place(v02_hold.x + 0.8, lower)
    x_vdd_hold = p3_hold.right + 0.6
    x_vss_hold = x_vdd_hold + 0.8
    inverter_n.place(x_vss_hold + 0.6, upper)
    x_en = inverter_n.x + inverter_n.bars["EN"][1]
    inverter_p.place(x_en - inverter_p.bars["EN"][1], lower)
    # clear of the V03 stubs of Gm4 and the Gm3 mirror
    v03_hold.place(x_v03 - 0.7 - v03_hold.size, lower - 0.7)

    # miller capacitors, each with a TopMetal1 tab from its top plate down to the stage below
    drop = -3.6
    for index, (x, tab) in enumerate(zip(cap_x, (x_n1b, x_v02, x_v03))):
        width, length = CAPACITORS[f"XC{index + 1}"]
        top.add(gdstk.Reference(pcell("cmim", w=um(width), l=um(length)), (snap(x), 0)))
        if not x + 1.0 <= tab <= x + width - 1.0:
            raise SystemExit(f"the tab of Cm{index + 1} at x = {tab:.2f} misses its plate")
        box(LAYER[6], tab - 1.0, drop - 0.7, tab + 1.0, 1.5)
        box(LAYER[5], tab - 0.6, drop - 0.6, tab + 0.6, drop + 0.6)
        cut(5, tab, drop)
        cut(4, tab, drop)
        stack(tab, drop, 3, 4)

    # XC4 beside Cm3, its top plate joined to that of Cm3 over a TopMetal1 bridge
    # both top plates are V03, so XC4 stands closer than CAP_GAP
    width, length = CAPACITORS["XC4"]
    x_c4 = cap_x[2] + CAP_SIDE + 4.0
    top.add(gdstk.Reference(pcell("cmim", w=um(width), l=um(length)), (snap(x_c4), CAP_SIDE - length)))
    middle = CAP_SIDE - length / 2
    box(LAYER[6], cap_x[2] + CAP_SIDE - 1.0, middle - 1.0, x_c4 + 1.0, middle + 1.0)

    # output source under XC4, its PG bar running on to the diode, the hold and the sink
    source.place(cap_x[2] + CAP_SIDE + 1.0, 0.2)
    bar_y = source.y + source.bars["PG"][0]
    pg_diode.place(source.right + 2.0, bar_y - pg_diode.tracks["PG"])
    pg_hold.place(pg_diode.right + 2.0, bar_y - pg_hold.tracks["PG"])
    pg_sink.place(pg_hold.right + 0.8, bar_y - pg_sink.tracks["PG"])
    x = pg_diode.x + pg_diode.bars["PG"][1]
    spine(x, pg_diode.tap("PG", x))
    end = source.x + source.bars["PG"][2]
    stack(end, bar_y, 1, 2)
    hwire(2, bar_y, end, pg_sink.x + pg_sink.spans["PG"][1])
    low, high = source.spans["OUT"]
    out_vias = [source.x + low + step * 2.76 for step in range(int((high - low) / 2.76) + 1)]

    # output current servo in a column beside the Gm3 sinks, under the left half of the source
    column = max(sink.right for sink in gm3_sinks) + 1.4
    servo_gate.place(column, stage_top - servo_gate.width)
    # 2.5 um keeps the buried layer of the tail's ties 1 um off the N+ above (NBL.e), and 4.5 um
    # keeps the VDD and SV wells 1.8 um apart (NW.b1)
    servo_tail.place(column, servo_gate.y - 2.5)
    servo_pair.place(column, servo_tail.y - 4.5)
    servo_mirror.place(column, servo_pair.y - 2.5)
    servo_sink.place(column, servo_mirror.y - 2.5 - servo_sink.width)
    so_hold.place(column, servo_sink.y - 2.0)
    dr_hold.place(column, so_hold.y - 2.7)
    sv_hold.place(column, dr_hold.y - 2.7)

    # SO beside the column, PG and DR up through the source between its OUT via stacks, the rest
    # under XCs
    x_so = max(part.right for part in (servo_gate, servo_tail, servo_pair, servo_mirror, servo_sink)) + 0.7
    via = min(x for x in out_vias if x > x_so)
    x_pg, x_dr = via + 0.98, via + 1.78
    x_sd, x_sv, x_vdd_servo, x_inp_servo, x_vbp_servo, x_vbn_servo, x_vss_servo = (x_dr + 0.8 * (index + 1)
                                                                                  for index in range(7))
    spine(x_pg, source.tap("PG", x_pg), servo_gate.tap("PG", x_pg))
    stack(x_pg, bar_y, 3, 5)
    box(LAYER[5], x_pg - 0.2, bar_y, x_pg + 0.2, CAP_SIDE - length - 0.3)
    spine(x_dr, source.tap("DR", x_dr), servo_pair.tap("DR", x_dr), servo_sink.tap("DR", x_dr), dr_hold.tap("DR", x_dr))
    x_so, y_so = spine(x_so, *[part.tap("SO", x_so) for part in (servo_gate, servo_pair, servo_mirror, so_hold)])
    spine(x_sd, servo_pair.tap("SD", x_sd), servo_mirror.tap("SD", x_sd))
    spine(x_sv, servo_tail.tap("SV", x_sv), servo_pair.tap("SV", x_sv), sv_hold.tap("SV", x_sv))

    # OUT bus along the lower edge of the capacitor row, reaching up under the output source
    left, right = cap_x[0] - 0.6, cap_x[2] + CAP_SIDE + 0.6
    bus_low, bus_high = -2.6, -0.6
    bus_y = (bus_low + bus_high) / 2
    out_track = source.y + source.tracks["OUT"]
    box(LAYER[5], left, bus_low, right, bus_high)
    box(LAYER[4], left, bus_low + 0.2, right, bus_high - 0.2)
    box(LAYER[4], right - 1.0, bus_low + 0.2, source.x + source.spans["OUT"][1] + 0.2, out_track + 0.4)
    for step in range(int(right - left - 1.0)):
        cut(4, left + 0.6 + step, bus_y)
    for x in out_vias:
        stack(x, out_track, 2, 4)

    # supplies down the left edge and along a Metal4 rail over the stages
    x_vdd, x_vbp, vdd_rail = 1.0, 2.4, -4.6
    x_vdd_source = source.right + 1.0
    vdd = spine(x_vdd, vdd_rail, tails.tap("VDD", x_vdd))
    hwire(4, vdd_rail, x_vdd, x_vdd_source, RAIL)
    stack(x_vdd, vdd_rail, 3, 4)
    for x, rows in ((x_vdd_source, [source, pg_diode, pg_hold]), (p2_hold.right + 0.6, [p2_hold]),
                    (x_vdd_hold, [p3_hold, inverter_p]), (x_vdd_servo, [servo_tail])):
        spine(x, vdd_rail, *[part.tap("VDD", x) for part in rows])
        stack(x, vdd_rail, 3, 4)

    # first column
    x_inn, x_inp = gmf1_upper.right + 0.8, gmf1_upper.right + 1.6
    inn = spine(x_inn, *[part.tap("INN", x_inn) for part in (gmf1_upper, gmf1_lower, gm1_upper, gm1_lower)])
    # INP runs on to the servo beside the VSS rail and VBP under the EN lines, because the two
    # lines side by side coupled by 18 fF
    ground = min(stage1_mirror.y, nf_mirror.y, gm3_sinks[1].y) - 2.0
    inp_y, vbp_y = ground + 1.0, lower - 5.7
    inp = spine(x_inp, gmf1_upper.tap("INP", x_inp), gm1_upper.tap("INP", x_inp), inp_y)
    vbp = spine(x_vbp, tails.tap("VBP", x_vbp), vbp_y)
    spine(x_inp_servo, servo_pair.tap("INP", x_inp_servo), inp_y)
    spine(x_vbp_servo, servo_tail.tap("VBP", x_vbp_servo), vbp_y)
    for y, ends in ((inp_y, (x_inp, x_inp_servo)), (vbp_y, (x_vbp, x_vbp_servo))):
        hwire(4, y, *ends)
        for x in ends:
            stack(x, y, 3, 4)
    centre = (gmf1_upper.x + gmf1_upper.right) / 2
    spine(centre, gmf1_upper.tap("TAILF", centre), gmf1_lower.tap("TAILF", centre), tails.tap("TAILF", centre))
    x = centre - 1.6
    spine(x, gmf1_upper.tap("NF", x), gmf1_lower.tap("NF", x), nf_mirror.tap("NF", x))
    x = centre + 1.6
    spine(x, bus_y, gmf1_upper.tap("OUT", x), gmf1_lower.tap("OUT", x), nf_mirror.tap("OUT", x))
    stack(x, bus_y, 3, 4)
    centre = (gm1_upper.x + gm1_upper.right) / 2
    spine(centre, gm1_upper.tap("TAIL1", centre), gm1_lower.tap("TAIL1", centre), tails.tap("TAIL1", centre))
    n1a = spine(x_n1a, gm1_upper.tap("N1A", x_n1a), gm1_lower.tap("N1A", x_n1a), stage1_mirror.tap("N1A", x_n1a))
    n1b = spine(x_n1b, drop, gm1_upper.tap("N1B", x_n1b), gm1_lower.tap("N1B", x_n1b), stage1_mirror.tap("N1B", x_n1b),
          gm2_input.tap("N1B", x_n1b), n1b_hold.tap("N1B", x_n1b))
    spine(x_d6, gm2_input.tap("D6", x_d6), cascode.tap("D6", x_d6))
    x = (gm2_input.x + gm2_input.right) / 2
    spine(x, bus_y, gm2_input.tap("OUT", x))
    stack(x, bus_y, 3, 4)

    # second column
    spine(x_v02, drop, gm2_mirror.tap("V02", x_v02), gm3_input.tap("V02", x_v02), gm2_sink.tap("V02", x_v02),
          v02_hold.tap("V02", x_v02))
    spine(x_vdd2, vdd_rail, gm2_mirror.tap("VDD", x_vdd2))
    stack(x_vdd2, vdd_rail, 3, 4)
    # P2 drops from the mirror straight onto the cascode below it
    x_p2 = gm2_mirror.x + gm2_mirror.bars["P2"][1]
    spine(x_p2, gm2_mirror.tap("P2", x_p2), cascode.tap("P2", x_p2), p2_hold.tap("P2", x_p2))
    x_vbc = cascode.x + cascode.bars["VBC"][1]
    vbc = spine(x_vbc, cascode.tap("VBC", x_vbc))
    x = (gm2_mirror.x + gm2_mirror.right) / 2
    spine(x, bus_y, gm3_input.tap("OUT", x))
    stack(x, bus_y, 3, 4)
    p3_y = gm3_mirror.y + gm3_mirror.bars["P3"][0]
    spine(x_p3, gm3_input.tap("P3", x_p3), p3_hold.tap("P3", x_p3), p3_y)
    hwire(4, p3_y, x_p3, x_p3_right)
    stack(x_p3, p3_y, 3, 4)

    # third column
    spine(x_v03, drop, gm4.tap("V03", x_v03), gm3_mirror.tap("V03", x_v03), *[sink.tap("V03", x_v03) for sink in gm3_sinks],
          v03_hold.tap("V03", x_v03))
    spine(x_p3_right, gm3_mirror.tap("P3", x_p3_right), p3_y)
    stack(x_p3_right, p3_y, 3, 4)
    x = (gm4.x + gm4.right) / 2
    spine(x, bus_y, gm4.tap("OUT", x))
    stack(x, bus_y, 3, 4)
    x = gm3_mirror.right + 0.7
    spine(x, vdd_rail, gm3_mirror.tap("VDD", x))
    stack(x, vdd_rail, 3, 4)

    # EN and ENB on Metal4 under the holds, one spine up to each gate
    en_y, enb_y = lower - 2.8, lower - 3.6
    x_enb = inverter_n.right + 0.6
    spine(x_en, en_y, inverter_n.tap("EN", x_en), inverter_p.tap("EN", x_en))
    spine(x_enb, enb_y, inverter_n.tap("ENB", x_enb), inverter_p.tap("ENB", x_enb))
    en, enb = [x_en], [x_enb]
    for gate, y, xs, rows in (("EN", en_y, en, (p2_hold, p3_hold, pg_hold)),
                              ("ENB", enb_y, enb, (n1b_hold, v02_hold, v03_hold, so_hold, dr_hold, sv_hold))):
        for part in rows:
            x = part.x + part.bars[gate][1]
            spine(x, y, part.tap(gate, x))
            xs.append(x)
        hwire(4, y, min(xs), max(xs))
        for x in xs:
            stack(x, y, 3, 4)

    # VBN and VSS along the bottom
    vbn_y = gm3_sinks[1].y - 1.4
    # the Gm2 sink reaches under the holds, so its VBN spine stands at its left end
    x_vbn2, x_vbn3, x_vbn4 = gm2_sink.x - 0.7, max(sink.right for sink in gm3_sinks) + 0.7, pg_sink.right + 0.7
    spine(x_vbn2, gm2_sink.tap("VBN", x_vbn2), vbn_y)
    spine(x_vbn3, *[sink.tap("VBN", x_vbn3) for sink in gm3_sinks], vbn_y)
    spine(x_vbn4, pg_sink.tap("VBN", x_vbn4), vbn_y)
    spine(x_vbn_servo, servo_sink.tap("VBN", x_vbn_servo), vbn_y)
    hwire(4, vbn_y, x_vbn2, x_vbn4)
    for x in (x_vbn2, x_vbn3, x_vbn4, x_vbn_servo):
        stack(x, vbn_y, 3, 4)
    for x, rows in ((nf_mirror.x + 0.5, [nf_mirror]), (stage1_mirror.x + 0.5, [stage1_mirror]),
                    (gm2_input.right - 0.5, [gm2_input, n1b_hold]), (gm3_input.x + 0.5, [cascode, gm3_input, gm2_sink]),
                    (x_vss_hold, [v02_hold, inverter_n]), (v03_hold.x - 0.6, [v03_hold]),
                    (gm4.right - 0.5, [gm4] + gm3_sinks), (x_vbn4 + 0.8, [pg_sink]),
                    (x_vss_servo, [servo_gate, servo_mirror, servo_sink, so_hold, dr_hold, sv_hold])):
        spine(x, ground, *[part.tap("VSS", x) for part in rows])
        stack(x, ground, 3, 4)

    # XCs under the source, its bottom plate on the VSS rail and a TopMetal1 tab from its top plate to SO
    width, length = CAPACITORS["XCs"]
    x_cs = x_so + 3.6
    top.add(gdstk.Reference(pcell("cmim", w=um(width), l=um(length)), (snap(x_cs), snap(ground + 0.1))))
    box(LAYER[6], x_so - 0.7, y_so - 1.0, x_cs + 1.5, y_so + 1.0)
    box(LAYER[5], x_so - 0.6, y_so - 0.6, x_so + 0.6, y_so + 0.6)
    cut(5, x_so, y_so)
    cut(4, x_so, y_so)
    stack(x_so, y_so, 3, 4)
    hwire(4, ground, left, max(x_vbn4 + 0.8, x_cs + width), RAIL)
    # Via4 between the edges of the plate and of the MIM
    for step in range(int(width)):
        cut(4, x_cs + 0.5 + step, ground - 0.2)

    # ports
    ports = [("VDD", 3, vdd), ("VBP", 3, vbp), ("INN", 3, inn), ("INP", 3, inp), ("N1A", 3, n1a), ("N1B", 3, n1b),
             ("VBC", 3, vbc), ("OUT", 4, (left + 2.0, bus_y)), ("VSS", 4, (left + 2.0, ground)),
             ("VBN", 4, ((x_vbn2 + x_vbn3) / 2, vbn_y)), ("EN", 4, ((min(en) + max(en)) / 2, en_y))]
    for text, metal, (x, y) in ports:
        top.add(gdstk.Label(text, (snap(x), snap(y)), layer=PIN_TEXT[metal][0], texttype=PIN_TEXT[metal][1]))

    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"ngcc_amp: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build/layout/ngcc_amp.gds"))
