import os
import subprocess

import gdstk

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)

BUILD = "build"
DEVICES = os.path.join(BUILD, "devices")
OUTPUT = os.path.join(BUILD, "gds", "gilbert_core.gds")
HERE = os.path.dirname(os.path.abspath(__file__))

GRID = 0.005
BUS = 0.36
TRUNK = 0.36
EDGE = 41.0
RING = 38.4


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


# kit pcells, one klayout run each

def make_device(name, pcell, parameters):
    path = os.path.join(DEVICES, name + ".gds")
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    environment.update(DEVICE_NAME=name, DEVICE_PCELL=pcell, DEVICE_GDS=path, DEVICE_PARAMETERS=parameters)
    subprocess.run(["klayout", "-zz", "-r", os.path.join(HERE, "devices.py")], env=environment, check=True)
    cell = gdstk.read_gds(path).cells[0]

    # pin shapes and device text go, so that only the top cell carries ports
    cell.filter([(layer, 2) for layer in range(256)])
    cell.remove(*cell.labels)
    return cell


# one finger with its own diffusion: strips at 0.15 and width - 0.15, gate in between

class Unit:
    def __init__(self, device, width, length, nets, gate_up=False):
        self.device = device
        self.width = width
        self.length = length
        self.source, self.gate, self.drain = nets
        self.gate_up = gate_up
        self.size = length + 0.68


def place_row(top, units, x0, y0, pitch):
    spots = []
    for index, unit in enumerate(units):
        x = snap(x0 + index * pitch)
        top.add(gdstk.Reference(unit.device, (x, y0)))
        left = x + 0.15
        right = x + unit.size - 0.15
        centre = x + unit.size / 2

        # gate head with one contact
        if unit.gate_up:
            head = y0 + unit.width + 0.35
            rect(top, GATPOLY, x + 0.34, y0 + unit.width, x + 0.34 + unit.length, head + 0.15)
        else:
            head = y0 - 0.35
            rect(top, GATPOLY, x + 0.34, head - 0.15, x + 0.34 + unit.length, y0)
        rect(top, CONT, centre - 0.08, head - 0.08, centre + 0.08, head + 0.08)
        rect(top, METAL1, centre - 0.155, head - 0.205, centre + 0.155, head + 0.205)
        spots.append(dict(unit=unit, left=left, right=right, centre=centre, head=head, bottom=y0, top=y0 + unit.width))
    return spots


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL1, x - 0.155, y - 0.205, x + 0.155, y + 0.205)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vertical(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def bus(cell, y, x0, x1):
    rect(cell, METAL2, min(x0, x1) - 0.3, y - BUS / 2, max(x0, x1) + 0.3, y + BUS / 2)


class Router:
    def __init__(self, top):
        self.top = top
        self.trunks = {}
        self.pins = []

    def trunk(self, net, x):
        self.trunks.setdefault(net, {}).setdefault(x, [])

    def connect(self, net, y, xs, port=None):
        # metal2 bus over every x, out to the net's trunks and its port edge
        reach = list(xs)
        for x in self.trunks.get(net, {}):
            self.trunks[net][x].append(y)
            via2(self.top, x, y)
            reach.append(x)
        if port is not None:
            edge = -EDGE if port < 0 else EDGE
            reach.append(edge)
            self.pins.append((net, METAL2_PIN, edge, y))
        bus(self.top, y, min(reach), max(reach))

    def draw_trunks(self):
        for net, columns in self.trunks.items():
            for x, ys in columns.items():
                if ys:
                    vertical(self.top, METAL3, x, min(ys) - 0.3, max(ys) + 0.3, TRUNK)


def strip_to(cell, x, y_from, y_to):
    vertical(cell, METAL1, x, y_from, y_to, 0.16)


def wire_row(router, spots, buses, ports=None):
    ports = ports or {}
    by_net = {}
    for spot in spots:
        unit = spot["unit"]
        for net, x, is_gate in ((unit.source, spot["left"], False), (unit.drain, spot["right"], False),
                                (unit.gate, spot["centre"], True)):
            if net not in buses or (is_gate and net == "vss"):
                continue
            y = buses[net]
            if is_gate:
                vertical(router.top, METAL1, x, spot["head"], y, 0.2)
            elif not spot["bottom"] <= y <= spot["top"]:
                strip_to(router.top, x, spot["bottom"] if y < spot["bottom"] else spot["top"], y)
            via1(router.top, x, y)
            by_net.setdefault(net, []).append(x)
    for net, xs in by_net.items():
        router.connect(net, buses[net], xs, ports.get(net))


def tie_dummies(cell, spots):
    # gate, source and drain joined at the gate head
    for spot in spots:
        unit = spot["unit"]
        if unit.gate != "vss":
            continue
        head = spot["head"]
        for x in (spot["left"], spot["right"]):
            strip_to(cell, x, spot["bottom"] if head < spot["bottom"] else spot["top"], head)
        rect(cell, METAL1, spot["left"] - 0.08, head - 0.205, spot["right"] + 0.08, head + 0.205)


def ptap(cell, x0, y0, x1, y1):
    rect(cell, ACTIV, x0, y0, x1, y1)
    rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    contacts(cell, x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    rect(cell, ACTIV, x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)


def contacts(cell, x0, y0, x1, y1):
    rect(cell, METAL1, x0, y0, x1, y1)
    along_x = x1 - x0 > y1 - y0
    length = (x1 - x0) if along_x else (y1 - y0)
    count = int((length - 0.3) / 0.5) + 1
    start = (length - (count - 1) * 0.5) / 2
    for index in range(count):
        offset = start + index * 0.5
        x = x0 + offset if along_x else (x0 + x1) / 2
        y = (y0 + y1) / 2 if along_x else y0 + offset
        rect(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def row_start(count, pitch, size):
    return snap(-((count - 1) * pitch + size) / 2)


def main():
    os.makedirs(DEVICES, exist_ok=True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)

    tail = make_device("tail", "nmos", "w=60u l=4u ng=15")
    pair = make_device("pair_finger", "nmos", "w=10u l=1u ng=1")
    quad = make_device("quad_finger", "nmos", "w=0.6u l=1u ng=1")
    bleed = make_device("bleed_finger", "pmos", "w=8u l=4u ng=1")
    resistor = make_device("degeneration", "rhigh", "w=6u l=1.11u b=0")

    library = gdstk.Library("gilbert_core")
    top = library.new_cell("gilbert_core")
    for device in (tail, pair, quad, bleed, resistor):
        library.add(device)
    router = Router(top)

    # trunks, p side left and n side right as mirror images
    for net, x in (("tail", -34.5), ("tail", 34.5), ("srcp", -35.5), ("srcn", 35.5), ("mixp", -36.5), ("mixn", 36.5)):
        router.trunk(net, x)

    # tail, 15 fingers in one strip
    tail_y = 2.5
    tail_x = -33.0
    top.add(gdstk.Reference(tail, (tail_x, tail_y)))
    gates = []
    for finger in range(15):
        x0 = tail_x + 0.34 + finger * 4.38
        centre = x0 + 2.0
        head = tail_y - 0.35
        rect(top, GATPOLY, x0, head - 0.15, x0 + 4.0, tail_y)
        rect(top, CONT, centre - 0.08, head - 0.08, centre + 0.08, head + 0.08)
        rect(top, METAL1, centre - 0.155, head - 0.205, centre + 0.155, head + 0.205)
        vertical(top, METAL1, centre, head, 1.5, 0.2)
        via1(top, centre, 1.5)
        gates.append(centre)
    router.connect("vtail", 1.5, gates, port=-1)
    sources, drains = [], []
    for strip in range(16):
        x = tail_x + 0.15 + strip * 4.38
        if strip % 2 == 0:
            via1(top, x, tail_y + 1.0)
            sources.append(x)
        else:
            via1(top, x, tail_y + 3.0)
            drains.append(x)
    router.connect("vss", tail_y + 1.0, sources + [-RING - 0.3, RING + 0.3])
    via1(top, -RING - 0.3, tail_y + 1.0)
    via1(top, RING + 0.3, tail_y + 1.0)
    router.connect("tail", tail_y + 3.0, drains)

    # degeneration, dummy strip at each end
    resistor_y = 9.5
    bottom_terminal = resistor_y - 0.28
    top_terminal = resistor_y + 1.39
    for index, net in enumerate(("vss", "srcp", "srcn", "vss")):
        x0 = -15.0 + index * 8.0
        top.add(gdstk.Reference(resistor, (x0, resistor_y)))
        if net == "vss":
            outer = x0 + 0.17 if index == 0 else x0 + 5.83
            rect(top, METAL1, outer - 0.15, 8.0, outer + 0.15, resistor_y + 1.52)
            continue
        for offset in (1.0, 3.0, 5.0):
            via1(top, x0 + offset, bottom_terminal)
            via1(top, x0 + offset, top_terminal)
        router.connect("tail", bottom_terminal, [x0 + 1.0, x0 + 5.0])
        router.connect(net, top_terminal, [x0 + 1.0, x0 + 5.0])

    # input pair, common centroid with a dummy at each end
    pair_y = 15.5
    pattern = "ABBA" * 5
    units = [Unit(pair, 10.0, 1.0, ("vss", "vss", "vss"))]
    for letter in pattern:
        units.append(Unit(pair, 10.0, 1.0, ("srcp", "rfp", "mixp") if letter == "A" else ("srcn", "rfn", "mixn")))
    units.append(Unit(pair, 10.0, 1.0, ("vss", "vss", "vss")))
    spots = place_row(top, units, row_start(len(units), 2.1, 1.68), pair_y, 2.1)
    tie_dummies(top, spots)
    wire_row(router, spots, {"rfp": pair_y - 1.0, "rfn": pair_y - 1.8, "srcp": pair_y + 1.0,
                             "srcn": pair_y + 2.0, "vss": pair_y + 5.0, "mixp": pair_y + 8.0,
                             "mixn": pair_y + 9.0},
             ports={"rfp": -1, "rfn": 1})
    for x in (-RING - 0.3, RING + 0.3):
        via1(top, x, pair_y + 5.0)
    router.connect("vss", pair_y + 5.0, [-RING - 0.3, RING + 0.3])

    # switching quad, A B C D D C B A
    # each device is two 0.6 um fingers in parallel, which LVS merges into the schematic's 1.2 um
    quad_y = 32.0
    devices = {"A": ("mixp", "lop", "ifn"), "B": ("mixp", "lon", "ifp"),
               "C": ("mixn", "lop", "ifp"), "D": ("mixn", "lon", "ifn")}
    units = [Unit(quad, 0.6, 1.0, ("vss", "vss", "vss"))]
    units += [Unit(quad, 0.6, 1.0, devices[letter]) for letter in "ABCDDCBA"]
    units.append(Unit(quad, 0.6, 1.0, ("vss", "vss", "vss")))
    spots = place_row(top, units, row_start(len(units), 2.1, 1.68), quad_y, 2.1)
    tie_dummies(top, spots)
    for spot in (spots[0], spots[-1]):
        strip_to(top, spot["left"], spot["head"], 27.0)
    wire_row(router, spots, {"mixp": quad_y - 1.0, "mixn": quad_y - 1.8, "lop": quad_y - 2.6,
                             "lon": quad_y - 3.4, "ifp": quad_y + 1.4, "ifn": quad_y + 2.2},
             ports={"lop": -1, "lon": 1, "ifp": -1, "ifn": 1})

    # p-tap ring round the nmos, with strips between the rows
    strips = (0.0, 7.4, 12.5, 26.5, 35.5)
    pieces = [(-RING - 0.6, y0, RING + 0.6, y0 + 0.6) for y0 in strips]
    for below, above in zip(strips, strips[1:]):
        pieces += [(-RING - 0.6, below + 0.6, -RING, above), (RING, below + 0.6, RING + 0.6, above)]
    for piece in pieces:
        ptap(top, *piece)
    router.pins.append(("vss", METAL1_PIN, 0.0, 0.3))

    # bleed pmos, ABBA ABBA in one n-well
    bleed_y = 39.8
    units = [Unit(bleed, 8.0, 4.0, ("vdd", "vbp", "mixp" if letter == "A" else "mixn"), gate_up=True)
             for letter in "ABBAABBA"]
    bleed_x = row_start(len(units), 5.1, 4.68)
    spots = place_row(top, units, bleed_x, bleed_y, 5.1)
    rect(top, PSD, bleed_x - 0.18, bleed_y - 0.3, -bleed_x + 0.18, bleed_y + 8.3)
    inner = -bleed_x + 1.2
    ntap(top, -inner - 0.6, 38.0, inner + 0.6, 38.6)
    ntap(top, -inner - 0.6, 49.6, inner + 0.6, 50.2)
    ntap(top, -inner - 0.6, 38.6, -inner, 49.6)
    ntap(top, inner, 38.6, inner + 0.6, 49.6)
    rect(top, NWELL, -inner - 1.1, 37.5, inner + 1.1, 50.7)
    wire_row(router, spots, {"vdd": bleed_y + 1.0, "mixp": bleed_y + 3.0, "mixn": bleed_y + 5.0,
                             "vbp": bleed_y + 9.0},
             ports={"vdd": -1, "vbp": -1})
    for x in (-inner - 0.3, inner + 0.3):
        via1(top, x, bleed_y + 1.0)
    router.connect("vdd", bleed_y + 1.0, [-inner - 0.3, inner + 0.3])

    router.draw_trunks()

    # port pins and labels on metal
    for net, layer, x, y in router.pins:
        rect(top, layer, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
        top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=layer[1]))

    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
