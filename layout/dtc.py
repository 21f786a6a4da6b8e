import itertools
import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "dtc.spice"
OUTPUT = ROOT / "build" / "gds" / "dtc.gds"

LAYERS = {
    "via3": (70, 44), "met4": (71, 20),
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "urpm": (79, 20), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

# row and channel geometry, um
WIDEST = 4.0
PITCH = 0.46
GAP = 0.34
TRACK_PITCH = 0.7
SHIELD = 0.3
TRACK_WIDTH = 0.37
STUB = 0.28
RAIL = (0.0, 0.9)
TAP = (0.24, 0.66)
NDIFF = 1.15
BELOW = -0.25
ZONE = 8.0

SUPPLIES = {"VDD", "VSS"}
PORTS = ["IN", "OUT", "D0", "D1", "D2", "D3", "D4", "D5", "D6",
         "L0", "L1", "L2", "L3", "IBDTC", "VDD", "VSS"]
ARRAY_NETS = ["vcap", "ramp", "sc1", "sc2"] + [f"bottom{bit}" for bit in range(7)]
# nets kept on the lowest tracks, above the ramp's, so their stubs from the nmos row are short
LOW = ["sc1", "sc2", "held", "amp_in", "sense", "gate", "tail", "vref", "src_a", "src_b", "mirror"]

# nets that set the delay, kept clear of the bit drivers' stubs
QUIET = ["tail", "ramp", "sense", "sc1", "sc2", "sm1", "sm2", "held", "amp_in", "gate", "vref",
         "mirror", "src_a", "src_b"]

# placement groups. the two large gate capacitors go in the row below the VSS rail ahead of
# the reference cluster, so that row is free for the resistors from the cluster on
CAPACITORS = [r"XMcref$", r"XMcgate$"]
RAMP = [r"XMload\d$", r"XMclra$", r"XMthn$", r"XMthp$", r"XMrun$", r"XMdis$"]
VCAP = [r"XMjoin$", r"XMpren$", r"XMpre$", r"XMclrb$", r"XMpark$", r"XMbuf\d.$", r"XMcopy.$"]
PAIR = [r"XMpk1.$", r"XMcon1$", r"XMcop1$", r"XMrc.1$", r"XMsm.1$", "MIRROR"]
LOOP = [
    r"XMalvc$", "RESISTORS", r"XMhs.$", r"XMha.$", r"XMva.$", r"XMsb.$", r"XMin.$",
    r"XMsense$", r"XMdg.$", r"XMpbw$", r"XMmir.$", r"XMtail.$", r"XMbias.?$", r"XMclp.$",
    r"XMalv.$", r"XMrst.$", r"XMpb.$", r"XMrsb.$",
]
PHASES = [r"XMin\d.$", r"XMdl\d.$", r"XMjoin.$", r"XMrun.$", r"XMpark.$", r"XMchg.$", r"XMchgb.$", r"XMrel.$"]
DRIVERS = [pattern for bit in range(7) for pattern in (rf"XMdrv{bit}.$", rf"XMlat{bit}.$")]
LOGIC = [r"XMtgl.*", r"XMlt\d+.$", r"XMsmp.$", r"XMa..$", r"XMf..$"]

# placement order, left to right
ORDER = RAMP + VCAP + ["LANES"] + DRIVERS + CAPACITORS + PAIR + LOOP + PHASES + LOGIC


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Canvas:
    def __init__(self, cell, rise=0.0, mirror=None):
        self.cell = cell
        self.rise = rise
        self.mirror = mirror

    def rect(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            x0, x1 = 2 * self.mirror - x0, 2 * self.mirror - x1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0 + self.rise), snap(y1 + self.rise)))
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y + self.rise)), layer=number, texttype=texttype))

    def via1(self, x, y):
        self.square("via", x, y, 0.15)
        self.rect("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.17)
        self.rect("met1", x - 0.145, y - 0.175, x + 0.145, y + 0.175)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)


# netlist

def parameters(tokens):
    values = {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            values[key.lower()] = float(value)
    return values


def read_devices(path=NETLIST):
    lines = path.read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt dtc "))
    transistors, resistors = [], []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        tokens = line.split()
        model = next(token for token in tokens if token.startswith("sky130_fd_pr__"))
        nets = tokens[1:tokens.index(model)]
        values = parameters(tokens[tokens.index(model) + 1:])
        if "fet" in model:
            drain, gate, source, body = nets
            transistors.append({
                "name": tokens[0], "model": model, "type": "p" if "pfet" in model else "n",
                "drain": drain, "gate": gate, "source": source, "body": body,
                "w": values["w"], "l": values["l"], "m": int(values.get("m", 1)),
            })
        elif "res_" in model:
            resistors.append({"name": tokens[0], "model": model, "a": nets[0], "b": nets[1],
                              "body": nets[2], "l": values["l"]})
    return transistors, resistors


def fingers(device):
    count = math.ceil(device["w"] / WIDEST - 1e-9)
    width = snap(device["w"] / count)
    if abs(width * count - device["w"]) > 0.01 * device["w"] or width < 0.42:
        raise ValueError(f"{device['name']}: no finger split of W={device['w']}")
    return [dict(device, w=width, finger=i) for i in range(count * device["m"])]


def mark_local(expanded):
    # the inner node of a two-device stack is joined in met2 inside the row and never reaches
    # the channel, so no quiet track meets a stub of it
    terminals = {}
    for device in expanded:
        for key in ("source", "drain", "gate"):
            terminals.setdefault(device[key], []).append((device, key))
    groups = {}
    for net, found in terminals.items():
        if net in PORTS or net in ARRAY_NETS or net in LOW:
            continue
        names = sorted({device["name"] for device, _ in found})
        if len(names) != 2 or any(key == "gate" for _, key in found):
            continue
        first = [d for d, _ in found if d["name"] == names[0]]
        second = [d for d, _ in found if d["name"] == names[1]]
        if (len(first) != len(second) or first[0]["type"] != second[0]["type"]
                or first[0]["l"] != second[0]["l"]
                or any(d["source"] == d["drain"] or "local" in d for d in first + second)):
            continue
        for device in first + second:
            device["local"] = net
        groups[net] = (first, second)
    return groups


def stacked(sequence, groups):
    # each stack's fingers go side by side, the local node of one next to its partner's
    for net, (first, second) in groups.items():
        members = {id(d) for d in first + second}
        places = [i for i, item in enumerate(sequence) if isinstance(item, dict) and id(item) in members]
        if len(places) != len(members):
            continue
        chain = []
        for index, (one, two) in enumerate(zip(first, second)):
            left, right = (one, two) if index % 2 == 0 else (two, one)
            chain.append(dict(left, flip=left["source"] == net))
            chain.append(dict(right, flip=right["drain"] == net))
        start = places[0]
        sequence = [item for i, item in enumerate(sequence) if i not in places]
        sequence[start:start] = chain
    return sequence


def ordered(transistors):
    remaining = list(transistors)
    sequence = []
    for pattern in ORDER:
        if pattern in ("RESISTORS", "LANES"):
            sequence.append(pattern)
            continue
        if pattern == "MIRROR":
            # the second reference pair and its select, each device after its partner in the first
            partners = []
            for device in sequence:
                if isinstance(device, dict) and re.match(r"XM(pk1.|con1|cop1|rc.1|sm.1)$", device["name"]):
                    name = device["name"].replace("pk1", "pk2") if "pk1" in device["name"] else device["name"][:-1] + "2"
                    partner = next(d for d in remaining if d["name"] == name)
                    remaining.remove(partner)
                    partners.append((device, partner))
            sequence.append(("MIRROR", partners))
            continue
        for device in [d for d in remaining if re.match(pattern, d["name"])]:
            remaining.remove(device)
            sequence.append(device)
    return sequence + remaining


# placement

def rail_of(device):
    return "VSS" if device["type"] == "n" else "VDD"


def tied(device):
    return device["source"] == device["drain"] != rail_of(device)


def gate_only(device):
    return device["source"] == device["drain"] == rail_of(device)


def columns_of(device, flip=False):
    # a source tied to its own drain joins it under the device and needs no stub, and the
    # later fingers of such a device join the first in li1
    if (tied(device) or gate_only(device)) and device.get("finger", 0) > 0:
        return [None, None, None]
    source, drain = (device["drain"], device["source"]) if flip else (device["source"], device["drain"])
    rail = rail_of(device)
    local = device.get("local")
    source, drain = (None if net == local else net for net in (source, drain))
    return [None if source in (rail, drain) else source, device["gate"], None if drain == rail else drain]


def compatible(first, second):
    return all(a is None or b is None or a == b for a, b in zip(first, second))


def device_geometry(x0, length):
    spacing = max(0.055, snap(PITCH - 0.085 - length / 2))
    source = x0 + 0.145
    gate_left = source + 0.085 + spacing
    drain = gate_left + length + spacing + 0.085
    return {"source": snap(source), "gate_left": snap(gate_left),
            "gate": snap(gate_left + length / 2), "drain": snap(drain),
            "right": snap(drain + 0.145)}


def bands(transistors):
    # 0: the shielded ramp, sc1, sc2 and their ground, 1: nmos side only, 2: both sides,
    # 3: pmos side only
    sides = {}
    for device in transistors:
        for net in columns_of(device):
            if net is not None:
                sides.setdefault(net, set()).add(device["type"])
    for key in RESISTOR_COLUMNS:
        sides.setdefault("VDD" if key == "r1_top" else key, set()).add("n")
    for net in LANE_NETS:
        sides.setdefault(net, set()).add("n")
    sides.setdefault("VDD", set()).add("p")
    for net in set(PORTS) - SUPPLIES:
        sides.setdefault(net, set()).add("p")
    band = {net: {frozenset("n"): 1, frozenset("np"): 2, frozenset("p"): 3}[frozenset(found)]
            for net, found in sides.items()}
    band.update({net: 0 for net in ["VSS", "ramp"] + LOW})
    return band


def unit_columns(devices, geometry):
    columns = []
    for device in devices:
        nets = columns_of(device, device.get("flip", False))
        for net, key in zip(nets, ("source", "gate", "drain")):
            if net is not None:
                columns.append((geometry[key], net, device["type"]))
    return columns


def place(sequence, resistors):
    # the two rows advance apart. an nmos stub and a pmos stub may share an x only where their
    # tracks keep them apart in height, which the bands of the channel settle
    band = bands([d for d in sequence if isinstance(d, dict)]
                 + [second for d in sequence if isinstance(d, tuple) for _, second in d[1]])

    def crossing(net, row, other_net):
        nmos, pmos = (net, other_net) if row == "n" else (other_net, net)
        return band[pmos] == 0 or band[nmos] == band[pmos] == 2

    slots = []
    cursor = {"n": ZONE + 1.0, "p": ZONE + 1.0, "b": ZONE + 1.0}
    used = {"n": [], "p": []}
    blocked = []

    def settle(rows, start, width, relative):
        x = max([start] + [cursor[row] for row in rows])
        while True:
            clash = 0.0
            if "n" in rows:
                for low, high in blocked:
                    if x < high and x + width > low:
                        clash = max(clash, high - x)
            for offset, net, row in relative:
                other = "p" if row == "n" else "n"
                for column, other_net in used[other]:
                    # stubs that run beside the ramp's keep an empty column between
                    clear = 2 * PITCH if "ramp" in (net, other_net) and net != other_net else PITCH
                    if (abs(column - (x + offset)) < clear and crossing(net, row, other_net)
                            and not (other_net == net and column == snap(x + offset))):
                        clash = max(clash, column + clear - (x + offset))
            if clash == 0.0:
                break
            x = snap(x + clash + 0.005)
        for offset, net, row in relative:
            used[row].append((snap(x + offset), net))
        for row in rows:
            cursor[row] = snap(x + width + GAP)
        return snap(x)

    x = settle(["n"], 0.0, 0.6, [(0.0, "VSS", "n")])
    slots.append({"kind": "tie", "net": "VSS", "x": x})
    def mirror(partners):
        # the second half is the first one's mirror image, on the first free axis to its right
        firsts = {first["name"]: second for first, second in partners}
        originals = [slot for slot in slots if slot["kind"] == "devices"
                     and all(device["name"] in firsts for device in slot["devices"])]
        edge = max(slot["geometry"]["right"] for slot in originals)
        axis = snap(edge + GAP / 2)
        while True:
            placed = []
            for slot in originals:
                x = snap(2 * axis - slot["geometry"]["right"])
                mirrored = [dict(firsts[device["name"]], flip=not device.get("flip", False))
                            for device in slot["devices"]]
                placed.append((x, mirrored, device_geometry(x, mirrored[0]["l"])))
            fits = True
            for x, mirrored, geometry in placed:
                for row in {device["type"] for device in mirrored}:
                    fits &= x >= cursor[row]
                if any(device["type"] == "n" for device in mirrored):
                    fits &= not any(x < high and geometry["right"] > low for low, high in blocked)
                for offset, net, row in unit_columns(mirrored, geometry):
                    other = "p" if row == "n" else "n"
                    for column, other_net in used[other]:
                        fits &= not (abs(column - offset) < PITCH and crossing(net, row, other_net))
            if fits:
                break
            axis = snap(axis + 0.005)
        for x, mirrored, geometry in placed:
            slots.append({"kind": "devices", "x": x, "devices": mirrored, "geometry": geometry})
            for offset, net, row in unit_columns(mirrored, geometry):
                used[row].append((offset, net))
            for device in mirrored:
                cursor[device["type"]] = max(cursor[device["type"]], snap(geometry["right"] + GAP))

    exits = set()
    pending = []
    index = 0
    while index < len(sequence):
        item = sequence[index]
        if isinstance(item, tuple):
            mirror(item[1])
            index += 1
            continue
        if item == "LANES":
            relative = [(LANE_PITCH * index, net, "n") for index, net in enumerate(LANE_NETS)]
            x = settle(["b"], cursor["n"], LANE_PITCH * len(LANE_NETS), relative)
            slots.append({"kind": "lanes", "x": x})
            blocked.extend((x + offset - 0.6, x + offset + 0.6) for offset, _, _ in relative)
            index += 1
            continue
        if item == "RESISTORS":
            relative = [(offset, "VDD" if key == "r1_top" else key, "n")
                        for key, offset in RESISTOR_COLUMNS.items()]
            # the block lies in the row below the VSS rail, and its stubs pass through columns
            # left free in the nmos row like the gate capacitors'
            x = settle(["b"], cursor["b"] + 1.0, 5.3, relative)
            slots.append({"kind": "resistors", "x": x})
            blocked.extend((x + offset - 0.6, x + offset + 0.6) for offset, _, _ in relative)
            cursor["b"] = snap(x + resistor_length(resistors) + 1.0)
            index += 1
            continue

        # gate-only capacitors go in a row of their own below the VSS rail. only the first finger
        # has a gate stub, through a column left free in the nmos row, and the later fingers
        # join its gate in li1
        if item["type"] == "n" and gate_only(item):
            geometry = device_geometry(0.0, item["l"])
            relative = [(geometry["gate"], item["gate"], "n")] if item["finger"] == 0 else []
            x = settle(["b"], cursor["n"], geometry["right"], relative)
            geometry = device_geometry(x, item["l"])
            slots.append({"kind": "devices", "x": x, "devices": [dict(item, row="b")], "geometry": geometry})
            if relative:
                blocked.append((geometry["gate"] - 0.6, geometry["gate"] + 0.6))
            index += 1
            continue

        pair = [item]
        following = sequence[index + 1] if index + 1 < len(sequence) else None
        if (isinstance(following, dict) and following["type"] != item["type"]
                and following["l"] == item["l"] and "local" not in item and "local" not in following):
            for flip in (False, True):
                if compatible(columns_of(item), columns_of(following, flip)):
                    pair.append(dict(following, flip=flip))
                    break
        lvt = any("lvt" in d["model"] for d in pair)
        margin = 0.4 if lvt else 0.0
        relative = unit_columns(pair, device_geometry(0.0, item["l"]))
        rows = sorted({d["type"] for d in pair})
        width = device_geometry(0.0, item["l"])["right"]
        x = settle(rows, 0.0, width + 2 * margin, [(o + margin, n, r) for o, n, r in relative])
        geometry = device_geometry(x + margin, item["l"])
        slots.append({"kind": "devices", "x": snap(x + margin), "devices": pair, "geometry": geometry})
        index += len(pair)

        # a signal port leaves through the top edge next to its first device, after the stack
        # the device belongs to, whose met2 joint the port's column would cross
        pending.extend(net for _, net, _ in relative)
        following = sequence[index] if index < len(sequence) else None
        if isinstance(following, dict) and following.get("local") and following.get("local") == item.get("local"):
            continue
        for net in pending:
            if net in PORTS and net not in SUPPLIES and net not in exits:
                exits.add(net)
                slots.append({"kind": "exit", "net": net, "x": settle(["p"], 0.0, 0.6, [(0.0, net, "p")])})
        pending = []
    x = settle(["p"], 0.0, 0.6, [(0.0, "VDD", "p")])
    slots.append({"kind": "tie", "net": "VDD", "x": x})
    x = settle(["n"], 0.0, 0.6, [(0.0, "VSS", "n")])
    slots.append({"kind": "tie", "net": "VSS", "x": x})
    return slots, max(cursor.values()) + 1.0, band


# resistor block: columns of its terminal stubs relative to the slot, from which the block
# reaches right under the nmos row
RESISTOR_COLUMNS = {"src_a": 0.4, "src_b": 1.8, "r1_top": 3.4, "vref": 4.8}

# the bottom nets come from the array in met3 lanes below the block and rise to their tracks
# in columns ahead of the bit drivers, so no quiet stub meets them on the way
LANE_NETS = [f"bottom{bit}" for bit in range(7)]
LANE_PITCH = 0.7
LANE_TOP = -0.6


def stub_columns(slots):
    columns = []
    for slot in slots:
        if slot["kind"] in ("tie", "exit"):
            columns.append({"x": slot["x"], "net": slot["net"], "side": slot["kind"]})
        elif slot["kind"] == "lanes":
            for index, net in enumerate(LANE_NETS):
                columns.append({"x": snap(slot["x"] + LANE_PITCH * index), "net": net, "side": "lane"})
        elif slot["kind"] == "resistors":
            for key, offset in RESISTOR_COLUMNS.items():
                net = "VDD" if key == "r1_top" else key
                columns.append({"x": snap(slot["x"] + offset), "net": net, "side": "res"})
        else:
            geometry = slot["geometry"]
            for device in slot["devices"]:
                nets = columns_of(device, device.get("flip", False))
                for net, key in zip(nets, ("source", "gate", "drain")):
                    if net is not None:
                        columns.append({"x": geometry[key], "net": net, "side": device["type"],
                                        "device": device, "terminal": key})
    return columns


def assign_tracks(columns, right_edge, left_ends, band):
    spans = {}
    for column in columns:
        low, high = spans.get(column["net"], (column["x"], column["x"]))
        spans[column["net"]] = (min(low, column["x"]), max(high, column["x"]))
    for net in ARRAY_NETS:
        if net in spans and net not in LANE_NETS:
            spans[net] = (left_ends.get(net, ZONE - 0.5), spans[net][1])

    # the reference capacitors' tracks lie between VSS shields above the ramp's and end at the
    # same x, so every stub that crosses one crosses the other. the shields start clear of
    # the two pin columns
    end = max(spans["sc1"][1], spans["sc2"][1])
    spans["sc1"] = (spans["sc1"][0], end)
    spans["sc2"] = (spans["sc2"][0], end)
    spans["shield"] = (max(spans["sc1"][0], spans["sc2"][0]) + 0.5, end)
    tracks = {"VSS": [0, 2], "ramp": [1], "sc1": [3], "sc2": [5], "shield": [4, 6]}
    taken = {0: [(-math.inf, math.inf)], 1: [(-math.inf, math.inf)], 2: [(-math.inf, math.inf)]}
    for track, net in ((3, "sc1"), (4, "shield"), (5, "sc2"), (6, "shield")):
        taken[track] = [spans[net]]

    # a net lies above every net of a lower band whose span it overlaps, since only those can
    # have stubs at a common x. vcap goes above every net of its own band it meets, next to the
    # pmos row that holds most of its stubs, so those stubs stay short beside XMpre's gate stubs
    def overlaps(first_span, second_span):
        return first_span[0] - 1.0 < second_span[1] and second_span[0] - 1.0 < first_span[1]

    order = sorted((net for net in spans if net not in tracks),
                   key=lambda net: (band[net], net == "vcap", spans[net][0]))
    for net in order:
        low, high = spans[net]
        below = [tracks[other][0] for other in tracks if other not in ("VSS", "shield")
                 and (band[other] < band[net] or net == "vcap" and band[other] == band[net])
                 and overlaps(spans[other], spans[net])]
        track = max(below + [2]) + 1
        while any(overlaps(span, (low, high)) for span in taken.get(track, [])):
            track += 1
        tracks[net] = [track]
        taken.setdefault(track, []).append((low, high))
    spans["VSS"] = (left_ends.get("VSS", ZONE - 0.5), right_edge)
    return tracks, spans, max(taken) + 1


# drawing

def draw_transistor(canvas, device, geometry, rows):
    kind = device["type"]
    far, sign, tap = rows[device.get("row", kind)]
    edge = far + sign * device["w"]
    left, right = geometry["source"] - 0.145, geometry["right"]
    length = device["l"]
    canvas.rect("diff", left, far, right, edge)

    # gate with its contact beyond the channel-side edge
    gate_left = geometry["gate_left"]
    xg = geometry["gate"]
    pad = max(0.33, length)
    canvas.rect("poly", gate_left, far - sign * 0.13, gate_left + length, edge + sign * 0.155)
    canvas.rect("poly", xg - pad / 2, edge + sign * 0.155, xg + pad / 2, edge + sign * 0.485)
    contact = edge + sign * 0.32
    canvas.square("licon", xg, contact, 0.17)
    canvas.rect("npc", xg - 0.185, edge + sign * 0.135, xg + 0.185, edge + sign * 0.505)
    canvas.rect("li", xg - 0.165, contact - 0.085, xg + 0.165, contact + 0.085)
    ends = {"gate": contact}
    if columns_of(device)[1] is not None:
        canvas.mcon(xg, contact)
        canvas.via1(xg, contact)

    # source and drain contacts
    count = max(1, int((device["w"] - 0.12 - 0.17) / 0.34 + 1e-9) + 1)
    middle = (edge + far) / 2
    first = snap(middle - (count - 1) / 2 * 0.34)
    centres = [round(first + i * 0.34, 3) for i in range(count)]
    nets = columns_of(device, device.get("flip", False))
    joined = tied(device)
    flip = device.get("flip", False)
    for key, net in (("source", nets[0]), ("drain", nets[2])):
        x = geometry[key]
        for y in centres:
            canvas.square("licon", x, y, 0.17)
        low, high = min(centres) - 0.165, max(centres) + 0.165
        low, high = min(low, middle - 0.2), max(high, middle + 0.2)
        if device[{"source": "drain", "drain": "source"}[key] if flip else key] == device.get("local"):
            # the rail-side contact, clear of the channel-side stubs of the other terminals
            canvas.rect("li", x - 0.085, low, x + 0.085, high)
            y = min(centres) if sign > 0 else max(centres)
            canvas.mcon(x, y)
            canvas.via1(x, y)
            ends["local"] = (device["local"], x, y)
            continue
        if joined:
            canvas.rect("li", x - 0.085, far - sign * 0.3, x + 0.085, high if sign > 0 else low)
        if net is None and not joined:
            canvas.rect("li", x - 0.085, tap, x + 0.085, high if sign > 0 else low)
        elif net is not None:
            canvas.rect("li", x - 0.085, low, x + 0.085, high)
            y = max(centres) if sign > 0 else min(centres)
            canvas.mcon(x, y)
            canvas.via1(x, y)
            ends[key] = y

    if joined:
        canvas.rect("li", geometry["source"] - 0.085, far - sign * 0.3, geometry["drain"] + 0.085,
                    far - sign * 0.13)
    if "lvt" in device["model"]:
        canvas.rect("lvtn", left - 0.18, far - sign * 0.18, right + 0.18, edge + sign * 0.18)
    return ends


def resistor_rows(resistors):
    by_name = {r["name"]: r for r in resistors}
    return by_name["XRD"], by_name["XR1"], by_name["XR2"]


def resistor_length(resistors):
    high, one, two = resistor_rows(resistors)
    return max(high["l"] / 2 + 4.16, 3.0 + one["l"] + two["l"] + 6.32)


def draw_resistors(canvas, resistors, x0, top):
    # XRD in two rows joined at the far end, XR1 and XR2 in one row on a shared vref head
    high, one, two = resistor_rows(resistors)
    rows = [(x0, [high["l"] / 2], "rpm", top), (x0, [high["l"] / 2], "rpm", top - 1.4),
            (x0 + 3.0, [one["l"], two["l"]], "urpm", top - 3.6)]
    heads = []
    blocks = {}
    for start, lengths, implant, y in rows:
        x = start
        canvas.rect("licon", x + 0.08, y - 0.095, x + 2.08, y + 0.095)
        canvas.rect("li", x, y - 0.175, x + 2.16, y + 0.175)
        starts = [x]
        x += 2.08
        for index, length in enumerate(lengths):
            canvas.rect("polyres", x, y - 0.175, x + length, y + 0.175)
            x += length
            starts.append(x)
            if index == len(lengths) - 1:
                canvas.rect("licon", x, y - 0.095, x + 2.0, y + 0.095)
                canvas.rect("li", x - 0.08, y - 0.175, x + 2.08, y + 0.175)
                x += 2.08
            else:
                canvas.rect("licon", x + 0.08, y - 0.095, x + 2.08, y + 0.095)
                canvas.rect("li", x - 0.08, y - 0.175, x + 2.24, y + 0.175)
                x += 2.16
        canvas.rect("poly", start, y - 0.175, x, y + 0.175)
        low, high_x, bottom, upper = blocks.get(implant, (start, x, y, y))
        blocks[implant] = (min(low, start), max(high_x, x), min(bottom, y), max(upper, y))
        canvas.rect("psdm", start - 0.11, y - 0.285, x + 0.11, y + 0.285)
        canvas.rect("npc", start - 0.095, y - 0.27, x + 0.095, y + 0.27)
        heads.append((starts, y))

    for implant, (low, high_x, bottom, upper) in blocks.items():
        canvas.rect(implant, low - 0.2, bottom - 0.635, high_x + 0.2, upper + 0.635)

    # far ends of XRD joined in li1
    far = heads[0][0][-1]
    canvas.rect("li", far - 0.08, heads[1][1] - 0.175, far + 2.08, heads[0][1] + 0.175)

    def terminal(row, index, offset):
        x, y = heads[row][0][index] + offset, heads[row][1]
        canvas.mcon(x, y)
        canvas.via1(x, y)
        return x, y

    ends = {high["a"]: terminal(0, 0, 0.4), high["b"]: terminal(1, 0, 1.8),
            "r1_top": terminal(2, 0, 0.4), "r2_bottom": terminal(2, 2, 1.0)}

    # vref comes back along its row in met1 to a column beside the VDD head, with no contact there
    x_vref, y_row = heads[2][0][1] + 1.08, heads[2][1]
    canvas.mcon(x_vref, y_row)
    column = x0 + 3.0 + 1.8
    canvas.rect("met1", column - 0.145, y_row - 0.145, x_vref, y_row + 0.145)
    canvas.via1(column, y_row)
    ends[one["b"]] = (column, y_row)
    return ends


def lane_level(index, rise):
    # strip coordinates of a lane, which lies below the array's lowest pin
    return snap(min(LANE_TOP, -rise - 0.6) - LANE_PITCH * index)


def track_level(channel, track):
    # the ramp keeps an extra gap to the VSS tracks either side of it
    return snap(channel + track * TRACK_PITCH + SHIELD * (min(track, 2)))


def drop_columns(pins, columns, right_edge, band, channel):
    # the array's pins inside the channel's height take the columns nearest the array, in an
    # order where no pin's met3 runs into another net's track
    inside = sorted(net for net in pins if net.startswith("sc"))
    rest = sorted((net for net in pins if net not in inside + LANE_NETS + ["ramp", "VSS"]),
                  key=lambda net: (net != "vcap", net))
    for first in itertools.permutations(inside):
        # vcap keeps an empty column from the sc drops, which would otherwise differ by its
        # coupling to the nearer one
        drops = {net: snap(0.8 + 0.7 * (i + (i >= len(first)))) for i, net in enumerate(list(first) + rest)}
        left_ends = {net: x + 0.115 for net, x in drops.items()}
        left_ends.update(ramp=0.3, VSS=0.65)
        tracks, spans, count = assign_tracks(columns, right_edge, left_ends, band)
        rise = sum(pins["ramp"][1::2]) / 2 - track_level(channel, 1)
        level = {net: track_level(channel, tracks[net][0]) + rise for net in drops}
        crossed = False
        for net, x in drops.items():
            y0, y1 = pins[net][1], pins[net][3]
            for other, column in drops.items():
                near = y0 - 0.5 - TRACK_WIDTH / 2 < level[other] < y1 + 0.5 + TRACK_WIDTH / 2
                crossed |= other != net and column < x + 0.7 and near
        if not crossed:
            return tracks, spans, count, drops
    raise ValueError("every order of the array pins crosses a track")


def draw_strip(cell, netlist=NETLIST, pins=None, ceiling=None):
    transistors, resistors = read_devices(netlist)
    expanded = [finger for device in transistors for finger in fingers(device)]
    groups = mark_local(expanded)
    slots, right_edge, band = place(stacked(ordered(expanded), groups), resistors)
    columns = stub_columns(slots)

    # rows and channel, from the VSS rail up; the ramp track lines up with the ramp pin
    channel = NDIFF + WIDEST + 0.44 + 0.75
    if pins:
        tracks, spans, count, drops = drop_columns(pins, columns, right_edge, band, channel)
    else:
        tracks, spans, count = assign_tracks(columns, right_edge, {}, band)
    track_y = {t: track_level(channel, t) for t in range(count)}
    rise = snap(sum(pins["ramp"][1::2]) / 2 - track_y[1]) if pins else 0.0
    canvas = Canvas(cell, rise)
    pdiff_top = snap(track_y[count - 1] + 0.75 + 0.44 + WIDEST)
    left, right = ZONE - 0.5, right_edge + 0.5

    # rails, taps and wells
    vss_rail = RAIL
    vdd_rail = (snap(pdiff_top + NDIFF - RAIL[1]), snap(pdiff_top + NDIFF))
    edge = snap(vdd_rail[1] + 0.5)
    if ceiling is not None:
        edge = max(edge, snap(ceiling - rise))
    ntap = (snap(vdd_rail[1] - TAP[1]), snap(vdd_rail[1] - TAP[0]))
    for rail, tap, implant in ((vss_rail, TAP, "psdm"), (vdd_rail, ntap, "nsdm")):
        canvas.rect("met1", left, rail[0], right, rail[1])
        canvas.rect("tap", left + 0.2, tap[0], right - 0.2, tap[1])
        canvas.rect("li", left + 0.2, tap[0], right - 0.2, tap[1])
        canvas.rect(implant, left + 0.075, tap[0] - 0.125, right - 0.075, tap[1] + 0.125)
        x = left + 0.4
        while x < right - 0.4:
            canvas.square("licon", x, sum(tap) / 2, 0.17)
            canvas.square("mcon", x, sum(tap) / 2, 0.17)
            x += 0.51
    canvas.rect("nsdm", left, NDIFF - 0.125, right, NDIFF + WIDEST + 0.125)
    pieces = []
    for slot in slots:
        widths = [d["w"] for d in slot.get("devices", []) if d["type"] == "p"]
        if widths:
            pieces.append((slot["x"] - GAP / 2, slot["geometry"]["right"] + GAP / 2, max(widths)))
    pieces.sort()
    for (x0, x1, width), following in zip(pieces, pieces[1:] + [None]):
        if following and following[0] - x1 < 1.0:
            x1 = following[0]
        canvas.rect("psdm", x0, pdiff_top - width - 0.125, x1, pdiff_top + 0.125)
    canvas.rect("nwell", left - 0.2, pdiff_top - WIDEST - 0.6, right + 0.2, vdd_rail[1] + 0.2)
    rows = {"n": (NDIFF, 1, sum(TAP) / 2), "p": (pdiff_top, -1, sum(ntap) / 2),
            "b": (BELOW, -1, sum(TAP) / 2)}
    below = [slot for slot in slots if slot["kind"] == "devices" and slot["devices"][0].get("row") == "b"]
    groups = []
    for slot in sorted(below, key=lambda slot: slot["x"]):
        x0, x1, width = slot["x"] - 0.125, slot["geometry"]["right"] + 0.125, slot["devices"][0]["w"]
        if groups and x0 - groups[-1][1] < 1.0:
            groups[-1] = [groups[-1][0], x1, max(groups[-1][2], width)]
        else:
            groups.append([x0, x1, width])
    for x0, x1, width in groups:
        canvas.rect("nsdm", x0, BELOW + 0.125, x1, BELOW - width - 0.125)

    # devices
    ends = {}
    previous = {}
    resistor_slot = None
    for slot in slots:
        if slot["kind"] == "resistors":
            resistor_slot = slot
        if slot["kind"] != "devices":
            continue
        for device in slot["devices"]:
            ends[id(device)] = draw_transistor(canvas, device, slot["geometry"], rows)
            if tied(device) and device["finger"] > 0:
                before = previous[device["name"]]
                far, sign, _ = rows[device["type"]]
                gate = far + sign * (device["w"] + 0.32)
                canvas.rect("li", before["gate"], gate - 0.085, slot["geometry"]["gate"], gate + 0.085)
                canvas.rect("li", before["drain"], far - sign * 0.3, slot["geometry"]["source"],
                            far - sign * 0.13)
            if gate_only(device) and device["finger"] > 0:
                far, sign, _ = rows[device.get("row", device["type"])]
                gate = far + sign * (device["w"] + 0.32)
                canvas.rect("li", previous[device["name"]]["gate"], gate - 0.085, slot["geometry"]["gate"],
                            gate + 0.085)
            previous[device["name"]] = slot["geometry"]

    # stack nodes joined in met2 inside the row
    straps = {}
    for device_ends in ends.values():
        if "local" in device_ends:
            net, x, y = device_ends["local"]
            straps.setdefault((net, y), []).append(x)
    for (net, y), xs in straps.items():
        canvas.rect("met2", min(xs) - 0.14, y - 0.16, max(xs) + 0.14, y + 0.16)

    # resistors below the VSS rail
    resistor_ends = draw_resistors(canvas, resistors, resistor_slot["x"], -0.9)
    r2_x, r2_y = resistor_ends["r2_bottom"]
    canvas.rect("met2", r2_x - STUB / 2, r2_y - 0.16, r2_x + STUB / 2, sum(vss_rail) / 2 + 0.16)
    canvas.via1(r2_x, sum(vss_rail) / 2)

    # stubs from terminals to their tracks
    for column in columns:
        net, x = column["net"], column["x"]
        if column["side"] == "tie":
            start = sum(vss_rail) / 2 if net == "VSS" else sum(vdd_rail) / 2
            canvas.via1(x, start)
        elif column["side"] == "exit":
            start = edge
            canvas.label("met2", net, x, edge - 0.2)
        elif column["side"] == "lane":
            start = lane_level(LANE_NETS.index(net), rise)
            canvas.via2(x, start)
            canvas.rect("met3", x - 0.3, start - 0.185, x + 0.235, start + 0.185)
            canvas.rect("met2", x - STUB / 2, start - 0.185, x + STUB / 2, start)
        elif column["side"] == "res":
            key = "r1_top" if net == "VDD" else net
            start = resistor_ends[key][1]
        else:
            start = ends[id(column["device"])][column["terminal"]]
        numbers = tracks[net]
        if net == "VSS" and spans["shield"][0] <= x <= spans["shield"][1]:
            numbers = numbers + tracks["shield"]
        levels = [track_y[t] for t in numbers]
        low, high = min(levels + [start]), max(levels + [start])
        canvas.rect("met2", x - STUB / 2, low - 0.16 if start == low else low - 0.185,
                    x + STUB / 2, high + (0.16 if start == high else 0.185) * (start != edge))
        for level in levels:
            canvas.via2(x, level)

    # a quiet track that passes the bit drivers goes up to met4 there, over a met3 VSS plate
    # that fills the channel's lower tracks and screens it from the drivers' met2 stubs
    drivers = [slot for slot in slots if slot["kind"] == "devices" and any(
        re.match(pattern, device["name"]) for device in slot["devices"] for pattern in DRIVERS)]
    starts = [slot["x"] for slot in drivers + [slot for slot in slots if slot["kind"] == "lanes"]]
    region = (min(starts) - 0.6, max(slot["geometry"]["right"] for slot in drivers) + 0.45)
    bridged = [net for net in QUIET if net in tracks
               and spans[net][0] < region[0] - 0.6 and spans[net][1] > region[1] + 0.2]
    for net in bridged:
        if any(region[0] - 0.2 < column["x"] < region[1] + 0.2 for column in columns if column["net"] == net):
            raise ValueError(f"{net} has a stub among the bit drivers")
    # sc1 and sc2 keep their own heights over the plate, and any other net drops to the free
    # height between the lower VSS tracks, so none runs beside a driver track at the plate edge
    levels = {net: tracks[net][0] for net in bridged if net in ("sc1", "sc2")}
    spare = [1]
    for net in bridged:
        if net not in levels:
            if not spare:
                raise ValueError(f"no height over the plate for {net}")
            levels[net] = spare.pop()
    plate_top = max(list(levels.values()) + [2]
                    + [number for number in tracks["shield"] if spans["shield"][1] > region[1]])
    # the plate reaches up to three tracks past the highest line where those tracks are free
    def free(track):
        return not any(track in tracks[net] and spans[net][0] - 1.0 < region[1] and spans[net][1] + 1.0 > region[0]
                       for net in spans if net not in bridged + ["VSS", "shield"])
    ceiling = plate_top + 3
    while plate_top < ceiling and free(plate_top + 1) and free(plate_top + 2):
        plate_top += 1
    for net in spans:
        if (net not in bridged + ["VSS", "shield"] and tracks[net][0] <= plate_top
                and spans[net][0] - 1.0 < region[1] and spans[net][1] + 1.0 > region[0]):
            raise ValueError(f"{net} lies under the met4 bridge")
    if bridged:
        # the plate is wide metal, so it keeps 0.4 um to the track ends and the track above
        canvas.rect("met3", region[0] + 0.45, track_y[0] - TRACK_WIDTH / 2, region[1] - 0.45,
                    track_y[plate_top + 1] - TRACK_WIDTH / 2 - 0.4)
    # met4 VSS lines between the quiet lines, tied down to the plate at both ends
    if bridged:
        for track in range(0, plate_top + 1, 2):
            y = track_y[track]
            canvas.rect("met4", region[0] + 0.55, y - TRACK_WIDTH / 2, region[1] - 0.55, y + TRACK_WIDTH / 2)
            for x in (region[0] + 0.75, region[1] - 0.75):
                canvas.square("via3", x, y, 0.2)
    for net in bridged:
        own, y = track_y[tracks[net][0]], track_y[levels[net]]
        reach = 0.2 if own == y else 0.9
        canvas.rect("met4", region[0] - reach - 0.2, y - TRACK_WIDTH / 2, region[1] + reach + 0.2,
                    y + TRACK_WIDTH / 2)
        for x in (region[0] - reach, region[1] + reach):
            canvas.square("via3", x, own, 0.2)
            canvas.rect("met4", x - TRACK_WIDTH / 2, min(own, y) - TRACK_WIDTH / 2, x + TRACK_WIDTH / 2,
                        max(own, y) + TRACK_WIDTH / 2)

    # tracks
    for net, numbers in tracks.items():
        low, high = spans[net]
        # a track with a single stub still meets the met3 minimum area
        reach = 0.35 if high - low < 0.1 else 0.3
        pieces = [(low - reach, high + reach)]
        if net in bridged:
            pieces = [(low - reach, region[0]), (region[1], high + reach)]
        for t in numbers:
            for start, end in pieces:
                canvas.rect("met3", start, track_y[t] - TRACK_WIDTH / 2, end, track_y[t] + TRACK_WIDTH / 2)

    # port labels
    for net in PORTS:
        if net == "VSS":
            canvas.label("met1", net, right - 1.0, sum(vss_rail) / 2)
        elif net == "VDD":
            canvas.label("met1", net, right - 1.0, sum(vdd_rail) / 2)
    if not pins:
        for net in ARRAY_NETS:
            canvas.label("met3", net, spans[net][0], track_y[tracks[net][0]])
        return

    # array pins: met3 out to a column of their own, met2 to the track
    top = Canvas(cell)
    absolute = {net: track_y[numbers[0]] + rise for net, numbers in tracks.items()}
    for net, x in drops.items():
        x0, y0, x1, y1 = pins[net]
        middle = (y0 + y1) / 2
        top.rect("met3", x1 - 0.2, y0, x + 0.185, y1)
        top.via2(x, middle)
        low, high = sorted((middle, absolute[net]))
        top.rect("met2", x - STUB / 2, low - 0.185, x + STUB / 2, high + 0.185)
        top.via2(x, absolute[net])

    # bottom pins: met3 to a column of their own, met2 down to the lane, met3 lane to the column
    # that rises to the track
    lanes = {column["net"]: column["x"] for column in columns if column["side"] == "lane"}
    first = max(drops.values()) + 0.7
    for index, net in enumerate(LANE_NETS):
        x = snap(first + 0.7 * index)
        x0, y0, x1, y1 = pins[net]
        middle = (y0 + y1) / 2
        lane = lane_level(index, rise) + rise
        top.rect("met3", x1 - 0.2, y0, x + 0.185, y1)
        top.via2(x, middle)
        top.rect("met2", x - STUB / 2, lane - 0.185, x + STUB / 2, middle + 0.185)
        top.via2(x, lane)
        top.rect("met3", x - 0.185, lane - 0.185, lanes[net], lane + 0.185)

    # array ground joins the lower VSS track
    x0, y0, x1, y1 = pins["VSS"]
    top.rect("met3", x1, y0, 0.95, track_y[0] + rise)


# capacitor array

MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
GRID = 0.005

# unit capacitor and its met3 island
UNIT = 2.09
UNIT_SIDE = 0.175
UNIT_TOP = 0.14
UNIT_TAB = 0.42
# met3 that is not a capacitor's own plate keeps 1.34 from capm (Magic), so the pitch is
# the capm, its own island margin and that gap
PITCH_X = 3.61
PITCH_Y = 3.85
INNER_COLUMNS = 16
INNER_ROWS = 8
BITS = 7

# bit lines under each column
SLOT_FIRST = 0.17
SLOT_PITCH = 0.35
LINE_WIDTH = 0.14
VIA = 0.2
CUT_TO_CAPM = 0.14
# Magic counts met4 over a capm as met4 to met3 capacitance, although the top plate lies
# between them, so met4 covers no more of a capm than its vias need
TOP_CUTS = (0.3, 0.8)

# block plan, right edge at x = 0
BUS_PITCH = 0.8
PIN_PITCH = 1.5
BUS_HEIGHT = 0.5
ARRAY_BOTTOM = 6.7
SMALL_BOTTOM = 10.9
SMALL_RIGHT = -1.94
SMALL_GAP = 1.2
PIN_WIDTH = 0.5
C0_SIDE = 33.0
CF_SIDE = 6.8
CS_SIDE = 7.1
# the sense capacitors keep the slot of their first size, so the plate and pins stay put
CS_SLOT = 8.1
SC_PIN_OFFSET = 0.7


def dac_plan():
    # common centroid: every unit pairs with its point mirror about the array centre. the msb
    # takes one colour of the checkerboard, which the mirror keeps. the other colour's pairs are
    # ranked by distance from the centre and dealt out in ruler order, so each bit spreads over
    # every radius. the lsb sits next to the centre and its mirror is the spare dummy
    centre_x = (INNER_COLUMNS - 1) / 2
    centre_y = (INNER_ROWS - 1) / 2

    def mirror(p):
        return (INNER_COLUMNS - 1 - p[0], INNER_ROWS - 1 - p[1])

    plan = {}
    for column in range(INNER_COLUMNS):
        for row in range(INNER_ROWS):
            if (column + row) % 2 == 0:
                plan[(column, row)] = BITS - 1
    half = [(column, row) for column in range(INNER_COLUMNS // 2) for row in range(INNER_ROWS)
            if (column + row) % 2 == 1]
    half.sort(key=lambda p: ((p[0] - centre_x) ** 2 + (p[1] - centre_y) ** 2, -p[1], -p[0]))
    plan[half[0]] = 0
    plan[mirror(half[0])] = "spare"
    for rank, position in enumerate(half[1:], start=1):
        trailing = (rank & -rank).bit_length() - 1
        bit = BITS - 2 - trailing
        plan[position] = bit
        plan[mirror(position)] = bit
    return plan


def draw_array(cell):
    def snap(value):
        return round(round(value / GRID) * GRID, 3)

    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                 layer=layer[0], datatype=layer[1]))

    def cut(layer, x, y):
        box(layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    plan = dac_plan()
    columns = INNER_COLUMNS + 2
    rows = INNER_ROWS + 2

    small_left = SMALL_RIGHT - CS_SLOT
    origin_x = small_left - SMALL_GAP - (PITCH_X * (columns - 1) + UNIT)
    top = ARRAY_BOTTOM + PITCH_Y * (rows - 1) + UNIT

    def capm_of(column, row):
        x0 = origin_x + PITCH_X * column
        y0 = ARRAY_BOTTOM + PITCH_Y * row
        return x0, y0, x0 + UNIT, y0 + UNIT

    def role(column, row):
        if column in (0, columns - 1) or row in (0, rows - 1):
            return "dummy"
        return plan[(column - 1, row - 1)]

    # bit line slots, one per net present in a column
    slots = {}
    for column in range(1, columns - 1):
        present = {role(column, row) for row in range(1, rows - 1)}
        nets = sorted(n for n in present if n != "spare") + (["spare"] if "spare" in present else [])
        if len(nets) > BITS:
            raise ValueError(f"column {column} needs {len(nets)} bit lines")
        island_x0 = capm_of(column, 0)[0] - UNIT_SIDE
        # lines kept to the middle of the column, away from the vcap straps in the gaps
        first = (BITS - len(nets)) // 2
        for index, net in enumerate(nets, start=first):
            slots[(column, net)] = island_x0 + SLOT_FIRST + SLOT_PITCH * index

    # bus heights, bottom0 lowest
    bus_y = {bit: BUS_PITCH * bit for bit in range(BITS)}
    line_top = {}

    # units and dummies
    for column in range(columns):
        for row in range(rows):
            x0, y0, x1, y1 = capm_of(column, row)
            net = role(column, row)
            box(CAPM, x0, y0, x1, y1)
            box(MET3, x0 - UNIT_SIDE, y0 - UNIT_TAB, x1 + UNIT_SIDE, y1 + UNIT_TOP)
            middle = (y0 + y1) / 2
            for offset in TOP_CUTS:
                cut(VIA3, x0 + offset, middle)
            if net not in ("dummy", "spare"):
                stub_end = x0 + TOP_CUTS[-1] + VIA / 2 + 0.065
                box(MET4, x0 - (PITCH_X - UNIT) / 2, middle - 0.2, stub_end, middle + 0.2)
            tab_y = y0 - CUT_TO_CAPM - VIA / 2

            via2_x = []
            if net != "dummy":
                slot_x = slots[(column, net)]
                via2_x.append(slot_x)
                line_top[(column, net)] = max(line_top.get((column, net), 0), y0 - 0.055)
            if net in ("dummy", "spare"):
                # shorted dummy: the top plate comes down to the island's own tab
                box(MET4, x0 + 0.1, y0 - 0.405, x1 - 0.2, middle + 0.2)
                if row == 0 and (column, "spare") in slots:
                    via2_x.append(slots[(column, "spare")])
                # clear of the spare line's via2, never stacked on it
                for candidate in ((x0 + x1) / 2, x0 + 0.52, x1 - 0.52):
                    if all(abs(candidate - x) >= 0.3 for x in via2_x):
                        cut(VIA3, candidate, tab_y)
                        break
            for x in via2_x:
                cut(VIA2, x, tab_y)
                box(MET2, x - 0.14, tab_y - 0.185, x + 0.14, tab_y + 0.185)

    # ring of dummies joined in met3 to one VSS plate
    for column in range(columns - 1):
        for row in (0, rows - 1):
            left = capm_of(column, row)
            right = capm_of(column + 1, row)
            box(MET3, left[2] + UNIT_SIDE, left[1] - UNIT_TAB, right[0] - UNIT_SIDE, left[3] + UNIT_TOP)
    for column in (0, columns - 1):
        for row in range(rows - 1):
            lower = capm_of(column, row)
            upper = capm_of(column, row + 1)
            box(MET3, lower[0] - UNIT_SIDE, lower[3] + UNIT_TOP, lower[2] + UNIT_SIDE, upper[1] - UNIT_TAB)

    # bit lines down to the buses, spare line down to the bottom dummy
    bus_left = {}
    for (column, net), x in slots.items():
        upper = line_top[(column, net)]
        if net == "spare":
            lower = capm_of(column, 0)[1] - CUT_TO_CAPM - VIA / 2 - 0.185
        else:
            centre = bus_y[net] + BUS_HEIGHT / 2
            lower = centre - 0.185
            cut(VIA2, x, centre)
            box(MET2, x - 0.14, lower, x + 0.14, centre + 0.185)
            bus_left[net] = min(bus_left.get(net, 0), x - 0.2)
        box(MET2, x - LINE_WIDTH / 2, lower, x + LINE_WIDTH / 2, upper)

    pins = {}
    # buses fan out to the pin pitch at the right edge, the top bus turning first
    for bit in range(BITS):
        pin_y = PIN_PITCH * bit
        turn = -1.25 - 0.9 * (bit - 1)
        if bit == 0:
            box(MET3, bus_left[bit], 0, 0, BUS_HEIGHT)
        else:
            box(MET3, bus_left[bit], bus_y[bit], turn + 0.25, bus_y[bit] + BUS_HEIGHT)
            box(MET3, turn - 0.25, bus_y[bit], turn + 0.25, pin_y + BUS_HEIGHT)
            box(MET3, turn - 0.25, pin_y, 0, pin_y + BUS_HEIGHT)
        pins[f"bottom{bit}"] = (-PIN_WIDTH, pin_y, 0.0, pin_y + BUS_HEIGHT)

    # vcap: a met4 strap in every column gap, each unit tied to the strap on its left
    gap = PITCH_X - UNIT
    straps = [capm_of(column, 0)[2] + gap / 2 for column in range(columns - 1)]
    vcap_bus_y0 = top + 0.3
    vcap_bus_y1 = top + 1.3
    strap_bottom = (capm_of(0, 1)[1] + capm_of(0, 1)[3]) / 2 - 0.2
    for x in straps:
        box(MET4, x - 0.2, strap_bottom, x + 0.2, vcap_bus_y1)

    # C0 left of the array, top plate to the vcap bus
    c0_x1 = origin_x - SMALL_GAP
    c0_x0 = c0_x1 - C0_SIDE
    c0_y0 = top - C0_SIDE
    box(CAPM, c0_x0, c0_y0, c0_x1, top)
    box(MET3, c0_x0 - 0.14, c0_y0 - 0.14, c0_x1 + 0.14, top + 0.14)
    box(MET3, c0_x1 + 0.14, c0_y0 - 0.14, origin_x - UNIT_SIDE, top + 0.14)
    row_y = top - CUT_TO_CAPM - 0.1 - VIA / 2
    for index in range(int(C0_SIDE - 1.0)):
        cut(VIA3, c0_x0 + 1.0 + index, row_y)
    for index in range(1, int(C0_SIDE / 2) - 1):
        cut(VIA3, (c0_x0 + c0_x1) / 2, row_y - 2.0 * index)
    box(MET4, c0_x0 + 0.8, row_y - 0.2, c0_x1 - 0.8, vcap_bus_y1)
    box(MET4, (c0_x0 + c0_x1) / 2 - 0.2, row_y - 2.0 * (int(C0_SIDE / 2) - 2) - 0.2,
         (c0_x0 + c0_x1) / 2 + 0.2, row_y)
    box(MET4, c0_x0 + 0.2, vcap_bus_y0, 0, vcap_bus_y1)
    box(MET3, -PIN_WIDTH, vcap_bus_y0, 0, vcap_bus_y0 + 0.6)
    cut(VIA3, -PIN_WIDTH / 2, vcap_bus_y0 + 0.3)
    pins["vcap"] = (-PIN_WIDTH, vcap_bus_y0, 0.0, vcap_bus_y0 + 0.6)

    # ramp and sense capacitors at the right edge on one VSS plate
    cf = (SMALL_RIGHT - CF_SIDE, SMALL_BOTTOM, SMALL_RIGHT, SMALL_BOTTOM + CF_SIDE)
    cs1 = (small_left, cf[3] + SMALL_GAP, SMALL_RIGHT, cf[3] + SMALL_GAP + CS_SLOT)
    cs2 = (small_left, cs1[3] + SMALL_GAP, SMALL_RIGHT, cs1[3] + SMALL_GAP + CS_SLOT)
    plate = (small_left - 0.14, SMALL_BOTTOM - 0.14, SMALL_RIGHT + 0.14, cs2[3] + 0.14)
    box(MET3, *plate)
    box(MET3, capm_of(columns - 1, 0)[2] + UNIT_SIDE, plate[1], plate[0], plate[3])

    # VSS pin below the ramp pin, and a VSS finger above it as a shield
    ramp_y0 = plate[1] + 1.5
    box(MET3, plate[2], plate[1], 0, ramp_y0 - 0.4)
    box(MET3, plate[2], ramp_y0 + 0.6 + 0.4, 0, ramp_y0 + 0.6 + 0.9)
    pins["VSS"] = (-PIN_WIDTH, plate[1], 0.0, plate[1] + 0.5)

    box(CAPM, *cf)
    for index in range(3):
        cut(VIA3, cf[2] - 0.4 - 0.5 * index, ramp_y0 + 0.3)
    box(MET4, cf[2] - 1.565, ramp_y0 + 0.1, 0, ramp_y0 + 0.5)
    box(MET3, -PIN_WIDTH, ramp_y0, 0, ramp_y0 + 0.6)
    cut(VIA3, -PIN_WIDTH / 2, ramp_y0 + 0.3)
    pins["ramp"] = (-PIN_WIDTH, ramp_y0, 0.0, ramp_y0 + 0.6)

    # Cs1 and Cs2 mirror each other about the gap between them, with their pins beside it
    # and as far apart as their tracks in the strip, so both drops are equally long
    axis = (cs1[3] + cs2[1]) / 2
    # each capacitor sits at the gap side of its slot, so the pair stays a mirror image
    for net, capm, sign in (("sc1", (SMALL_RIGHT - CS_SIDE, cs1[3] - CS_SIDE, SMALL_RIGHT, cs1[3]), -1),
                            ("sc2", (SMALL_RIGHT - CS_SIDE, cs2[1], SMALL_RIGHT, cs2[1] + CS_SIDE), 1)):
        box(CAPM, *capm)
        cut_y = axis + sign * (SMALL_GAP / 2 + 0.9)
        pin_y = axis + sign * SC_PIN_OFFSET
        for index in range(3):
            cut(VIA3, capm[2] - 0.4 - 0.5 * index, cut_y)
        box(MET4, capm[2] - 1.565, cut_y - 0.2, 0, cut_y + 0.2)
        box(MET4, -PIN_WIDTH, min(cut_y, pin_y) - 0.2, 0, max(cut_y, pin_y) + 0.2)
        box(MET3, -PIN_WIDTH, pin_y - 0.3, 0, pin_y + 0.3)
        cut(VIA3, -PIN_WIDTH / 2, pin_y)
        pins[net] = (-PIN_WIDTH, pin_y - 0.3, 0.0, pin_y + 0.3)

    return {net: tuple(snap(v) for v in box) for net, box in pins.items()}


def main(argv):
    paths = [arg for arg in argv[1:] if not arg.startswith("--")]
    output = Path(paths[0]) if paths else OUTPUT
    netlist = Path(paths[1]) if len(paths) > 1 else NETLIST
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("dtc")
    pins = None
    if "--strip" not in argv:
        pins = draw_array(cell)
    # signal ports leave at the block's top edge, which the array sets
    draw_strip(cell, netlist, pins, cell.bounding_box()[1][1] if pins else None)
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main(sys.argv)
