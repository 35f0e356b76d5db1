import os
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

Mos = namedtuple("Mos", "model nets w l nf units")
Mim = namedtuple("Mim", "nets w l")
Res = namedtuple("Res", "nets w l segments", defaults=(1,))

# cbuf devices: nets as in spice/cbuf.spice (drain gate source body for a transistor, top plate first
# for a capacitor), then sizes in um; a transistor has finger width and length, fingers per unit and
# units, so w x nf x units is the schematic's width, and M4, M4R, M6, M7 and MP3C stand for their
# numbered units; a res_high_po has its width and length, and a long one the number of segments that
# the generator snakes it into, each of that length
CBUF = {
    "M1": Mos("nfet", "RGO Y tail tail", 5, 0.5, 2, 4),
    "M2": Mos("nfet", "VDD VCM tail tail", 5, 0.5, 2, 4),
    "MTAIL": Mos("nfet", "tail NB VSS VSS", 4, 2, 1, 1),
    "MLOAD": Mos("pfet", "RGO PB VDD VDD", 4, 4, 2, 1),
    "M3": Mos("nfet", "CMO RGI Y Y", 5, 0.5, 20, 1),
    "M4C": Mos("nfet", "Y NC drain4 VSS", 5, 1, 8, 1),
    "M4": Mos("nfet", "drain4 PGI VSS VSS", 5, 1, 4, 4),
    "MP3A": Mos("pfet", "CMO gate3 VDD VDD", 4, 2, 1, 1),
    "MP3B": Mos("pfet", "CMO gate3 VDD VDD", 4, 2, 1, 1),
    "M8A": Mos("nfet", "VDD CMI gate3 gate3", 4, 2, 2, 1),
    "MI3A": Mos("nfet", "gate3 NB VSS VSS", 4, 2, 1, 1),
    "MP3C": Mos("pfet", "copy3 gate3 VDD VDD", 4, 2, 1, 2),
    "MN3": Mos("nfet", "copy3 copy3 source3 VSS", 4, 2, 1, 2),
    "MN3F": Mos("nfet", "PGO copy3 source3f VSS", 4, 2, 1, 2),
    "MPQ": Mos("pfet", "stack2 PB VDD VDD", 4, 2, 2, 1),
    "MQ1": Mos("nfet", "stack1 stack1 VSS VSS", 3.5, 0.5, 2, 1),
    "MQ2": Mos("nfet", "stack2 stack2 stack1 VSS", 3.5, 0.5, 2, 1),
    "M5": Mos("nfet", "X stack2 PGO VSS", 4.5, 0.5, 2, 1),
    "M4R": Mos("nfet", "replica PGI VSS VSS", 5, 1, 4, 2),
    "M4RC": Mos("nfet", "SMO NC replica VSS", 5, 1, 4, 1),
    "M6": Mos("pfet", "SMO gate6 VDD VDD", 5, 3, 3, 2),
    "M7": Mos("pfet", "X gate6 VDD VDD", 5, 3, 3, 4),
    "M8": Mos("nfet", "VDD SMI gate6 gate6", 4, 2, 2, 1),
    "MI3": Mos("nfet", "gate6 NB VSS VSS", 4, 2, 2, 1),
    "MPD3": Mos("pfet", "gate3 EN VDD VDD", 0.42, 0.5, 1, 1),
    "MPD6": Mos("pfet", "gate6 EN VDD VDD", 0.42, 0.5, 1, 1),
    "RN3": Res("source3 VSS", 0.69, 43),
    "RN3F": Res("source3f VSS", 0.69, 39.5),
    "XCC": Mim("RGO VCM", 30, 30),
    "XCF": Mim("Y PGI", 28, 28),
    "XCA_1": Mim("SMO VDD", 28, 28),
    "XCA_2": Mim("SMO VDD", 28, 28),
    "XCA_3": Mim("SMO VDD", 28, 28),
    "XCD3": Mim("CMO VDD", 6, 6),
    "XCPB": Mim("PB VDD", 30, 30),
    "XCPC_1": Mim("PC VDD", 30, 30),
    "XCPC_2": Mim("PC VDD", 30, 30),
    "XCPC_3": Mim("PC VDD", 30, 30),
}
CBUF_PORTS = "VDD VSS Y X VCM RGO RGI PGO PGI NB NC PB PC EN SMO SMI CMO CMI".split()

# vbuf devices, in the same form; a device under l = 0.26 um is drawn as single fingers, because the
# generator staggers the gate contacts of a multi-finger one to both ends, where the straps run
VBUF = {
    "MH1": Mos("nfet", "tr X ns ns", 5, 0.5, 2, 2),
    "MH2": Mos("nfet", "tl ZS ns ns", 5, 0.5, 2, 2),
    "tail_n": Mos("nfet", "ns ntail VSS VSS", 4, 2, 2, 1),
    "ML1": Mos("pfet", "br X ps ps", 10, 0.15, 1, 2),
    "ML2": Mos("pfet", "bl ZS ps ps", 10, 0.15, 1, 2),
    "handover": Mos("pfet", "low_sense VLOW ps ps", 10, 0.15, 1, 8),
    "tail_p": Mos("pfet", "ps PB VDD VDD", 4, 2, 1, 1),
    "low_diode": Mos("nfet", "low_sense low_sense VSS VSS", 2, 2, 1, 1),
    "low_mirror": Mos("nfet", "low_share low_sense VSS VSS", 2, 2, 1, 2),
    "low_source": Mos("pfet", "low_share PB VDD VDD", 4, 2, 1, 1),
    "low_idle": Mos("nfet", "low_share DRIVEB VSS VSS", 0.42, 0.5, 1, 1),
    "low_turn": Mos("nfet", "low_share low_share VSS VSS", 2, 2, 1, 1),
    "low_pull": Mos("nfet", "low_up low_share VSS VSS", 2, 2, 1, 1),
    "low_up": Mos("pfet", "low_up low_up VDD VDD", 2, 1, 1, 1),
    "low_push": Mos("pfet", "low_gate low_up VDD VDD", 4, 1, 4, 1),
    "low_load": Res("low_gate VSS", 0.35, 20.03, 8),
    "low_clamp": Mos("nfet", "low_gate low_gate VSS VSS", 2, 0.15, 1, 1),
    "low_keep": Mos("nfet", "sl7 DRIVE VSS VSS", 0.42, 16, 1, 1),
    "high_x": Mos("nfet", "high_sense X hs VSS", 4, 1, 1, 1),
    "high_ref": Mos("nfet", "VDD VHIGH hs VSS", 4, 1, 1, 1),
    "high_tail": Mos("nfet", "hs ntail VSS VSS", 1, 2, 1, 1),
    "high_diode": Mos("pfet", "high_sense high_sense VDD VDD", 2, 1, 1, 1),
    "high_mirror": Mos("pfet", "high_down high_sense VDD VDD", 2, 1, 1, 1),
    "high_turn": Mos("nfet", "high_down high_down VSS VSS", 1, 2, 1, 1),
    "high_pull": Mos("nfet", "high_gate high_down VSS VSS", 4, 2, 4, 1),
    "high_load": Res("VDD high_gate", 0.35, 20.03, 8),
    "high_clamp": Mos("pfet", "high_gate high_gate VDD VDD", 5, 0.2, 1, 1),
    "high_keep": Mos("pfet", "sh7 DRIVEB VDD VDD", 0.42, 16, 1, 1),
    "tail_n_pass": Mos("nfet", "NB DRIVE ntail VSS", 1, 0.15, 1, 1),
    "tail_n_off": Mos("nfet", "ntail DRIVEB VSS VSS", 1, 0.15, 1, 1),
    "mirror_left": Mos("pfet", "tl ml VDD VDD", 5, 0.5, 2, 2),
    "mirror_right": Mos("pfet", "tr ml VDD VDD", 5, 0.5, 2, 2),
    "cascode_tl": Mos("pfet", "ml PC tl VDD", 5, 1, 2, 2),
    "cascode_tr": Mos("pfet", "gp PC tr VDD", 5, 1, 2, 2),
    "sink_left": Mos("nfet", "bl NB VSS VSS", 4, 2, 1, 2),
    "sink_right": Mos("nfet", "br NB VSS VSS", 4, 2, 1, 2),
    "cascode_bl": Mos("nfet", "ml NC bl VSS", 4, 1, 2, 1),
    "cascode_br": Mos("nfet", "gn NC br VSS", 4, 1, 2, 1),
    "float_p": Mos("pfet", "gn vbp gp gp", 10, 0.18, 1, 10),
    "float_n": Mos("nfet", "gp vbn gn VSS", 5, 0.5, 2, 1),
    "replica_mp": Mos("pfet", "pr pr VDD VDD", 10, 0.18, 1, 1),
    "replica_float_p": Mos("pfet", "vbp vbp pr pr", 10, 0.18, 1, 5),
    "replica_sink": Mos("nfet", "vbp NB VSS VSS", 2, 2, 1, 1),
    "replica_source": Mos("pfet", "vbn PB VDD VDD", 4, 2, 1, 1),
    "replica_float_n": Mos("nfet", "vbn vbn nr VSS", 5, 0.5, 1, 1),
    "replica_mn": Mos("nfet", "nr nr VSS VSS", 5, 0.25, 1, 1),
    "MP_switch": Mos("pfet", "sh DRIVEB VDD VDD", 10, 0.2, 1, 3),
    "MP": Mos("pfet", "Z gp sh VDD", 10, 0.18, 1, 12),
    "MN": Mos("nfet", "Z gn sl VSS", 8, 0.25, 1, 6),
    "MN_switch": Mos("nfet", "sl DRIVE VSS VSS", 10, 0.15, 1, 2),
    "MH7_switch": Mos("pfet", "sh7 high_gate VDD VDD", 10, 0.2, 1, 6),
    "MH7": Mos("pfet", "Z gp sh7 VDD", 10, 0.18, 1, 12),
    "ML7": Mos("nfet", "Z gn sl7 VSS", 8, 0.25, 1, 3),
    "ML7_switch": Mos("nfet", "sl7 low_gate VSS VSS", 10, 0.15, 1, 2),
    "precharge_gp_n": Mos("nfet", "gp DRIVEB pr VSS", 1, 0.15, 1, 1),
    "precharge_gp_p": Mos("pfet", "gp DRIVE pr VDD", 1, 0.2, 1, 1),
    "precharge_gn": Mos("nfet", "gn DRIVEB nr VSS", 1, 0.15, 1, 1),
    "C1": Mim("gp miller_p", 20, 20),
    "C2": Mim("gn miller_n", 20, 20),
    "zero_p": Res("miller_p Z", 0.35, 20),
    "zero_n": Res("miller_n Z", 0.35, 20),
}
VBUF_PORTS = "VDD VSS X Z ZS VHIGH VLOW DRIVE DRIVEB NB NC PB PC".split()

# nets that the core joins between the two blocks, on the lowest tracks of both channels in this order
JOINED = "VSS X VDD NB NC PB PC".split()

# A ladder tap takes the gate strap next to the devices, and a net that swings with the signal the
# farthest one, so that no tap strap runs beside X or Z. What a tap picks up reaches VCM through the
# ladder and the mid-rail driver, and returns to Y through the photodiode's capacitance.
TAPS = {"VHIGH", "VLOW"}
SWINGING = {"X", "Z", "ZS"}

# The tracks that both rows of cbuf use take this order, so that copy3, a node of the class-AB loop, has
# only VCM and SMO (4.8 pF to VDD) beside it. On the extracted core a coupling from copy3 to CMO
# or to stack2 (the gate of M5) costs about a degree of that loop's margin for every 5 fF.
LOOP_TRACKS = "PGI RGO Y VCM copy3 SMO CMO gate3 gate6 stack2".split()

# layers
NWELL, DNWELL, DIFFUSION, POLY, PSDM, LOCAL = (64, 20), (64, 18), (65, 20), (66, 20), (94, 20), (67, 20)
MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
METALS = [MET1, MET2, MET3, MET4]
CUTS = {MET1: (VIA1, 0.15), MET2: (VIA2, 0.2), MET3: (VIA3, 0.2)}
LABEL = {MET2: (69, 5)}

# wiring, um
STRAP = 0.4            # met2 straps in a group and tracks in the channel
STRAP_PITCH = 0.6
STUB = 0.4             # met3 stubs from the bottom row, met4 from the top row
STUB_PITCH = 0.7
UNIT_GAP = 0.4
GROUP_GAP = 1.5
RING_MARGIN = 0.6      # from a group's devices and straps to its tap ring's centre line
ISOLATION = 1.6        # from an isolated p-well's tap ring to the edge of its deep n-well
WALL = 0.06            # between deep n-wells that share a wall, so that their tap rings coincide


def nm(value):
    return int(round(value * 200)) * 5


def um(value):
    return value / 1000


def box(x1, y1, x2, y2):
    return db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))


# devices from Magic's generators

def unit_name(device):
    if isinstance(device, Mim):
        return f"mim_{device.w:g}x{device.l:g}".replace(".", "p")
    if isinstance(device, Res):
        return f"res_w{device.w:g}_l{device.l:g}_x{device.segments}".replace(".", "p")
    return f"{device.model}_w{device.w:g}_l{device.l:g}_nf{device.nf}".replace(".", "p")


def magic(script, name, written):
    # Magic goes on past a Tcl error, so a missing GDS is the sign of one
    for file in written:
        (OUT / file).unlink(missing_ok=True)
    path = OUT / f"{name}.tcl"
    path.write_text(script + "quit -noprompt\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), path.name],
                            cwd=OUT, capture_output=True, text=True, timeout=600)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode or not all((OUT / file).exists() for file in written):
        sys.exit(f"magic failed; see {OUT / name}.log")


def generate(devices):
    script, unique = [], {unit_name(device): device for device in devices}
    for name, device in unique.items():
        if isinstance(device, Mim):
            kind, params = "cap_mim_m3_1", f"w {device.w} l {device.l}"
        elif isinstance(device, Res):
            kind, params = f"res_high_po_{device.w:.2f}".replace(".", "p"), f"l {device.l} guard 0"
            if device.segments > 1:
                params += f" nx {device.segments} snake 1"
        else:
            # gate contacts on one side only, the channel's; the source and drain straps take the other
            kind, params = f"{device.model}_01v8", f"w {device.w} l {device.l} nf {device.nf} guard 0 topc 1 botc 0"
        script.append(f"load {name} -silent\nbox 0 0 0 0\n"
                      f"sky130::sky130_fd_pr__{kind}_draw [dict merge [sky130::sky130_fd_pr__{kind}_defaults] {{{params}}}]\n"
                      f"gds write {name}.gds\n")
    magic("".join(script), "devices", [f"{name}.gds" for name in unique])


def draw_rings(name, rings):
    script = [f"load {name} -silent\ntech unlock *\n"]
    for kind, area in rings:
        corners = " ".join(f"{um(value):.3f}um" for value in (area.left, area.bottom, area.right, area.top))
        script.append(f"box {corners}\n" + {"ptap": "sky130::subconn_guard_draw\n",
                                               "ntap": "sky130::guard_ring_draw nsc nsd\n",
                                               "isolation": "sky130::deep_nwell_draw\n",
                                               "nwell": "paint nwell\n",
                                               "well": "paint nwell\n",
                                               "dnwell": "paint dnwell\n"}[kind])
    magic("".join(script) + f"gds write {name}.gds\n", name, [f"{name}.gds"])


class Unit:
    def __init__(self, layout, cell):
        self.cell = cell
        self.box = cell.bbox()
        self.diffusion = db.Region(cell.begin_shapes_rec(layout.layer(*DIFFUSION))).bbox()
        metal = [shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*MET1))).each()]
        self.heads = sorted(metal, key=lambda one: one.bottom)
        self.stripes = sorted((one for one in metal if one.top <= self.diffusion.top), key=lambda one: one.left)
        self.pads = sorted((one for one in metal if one.bottom > self.diffusion.top), key=lambda one: one.left)
        self.local = [shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*LOCAL))).each()]
        self.plates = sorted((shape.bbox() for shape in db.Region(cell.begin_shapes_rec(layout.layer(*MET4))).each()),
                             key=lambda one: -one.area())


class Part:
    """Shapes, instances, rings and exits, drawn with the channel above."""

    def __init__(self):
        self.shapes = {}
        self.instances = []
        self.rings = []
        self.exits = []  # (net, layer, area from which a stub may leave for the channel)
        self.labels = []
        self.wells = []  # (body net, area inside an isolated p-well)

    def add(self, layer, area):
        self.shapes.setdefault(layer, db.Region()).insert(area)

    def extent(self):
        found = sum((move * cell.bbox() for cell, move in self.instances), db.Box())
        found = sum((region.bbox() for region in self.shapes.values()), found)
        grow = {"ptap": 250, "ntap": 500, "isolation": 400, "nwell": 0, "well": 0, "dnwell": 0}
        return sum((area.enlarged(grow[kind], grow[kind]) for kind, area in self.rings), found)

    def moved(self, move):
        other = Part()
        other.shapes = {layer: region.transformed(move) for layer, region in self.shapes.items()}
        other.instances = [(cell, move * place) for cell, place in self.instances]
        other.rings = [(kind, move * area) for kind, area in self.rings]
        other.exits = [(net, layer, move * area) for net, layer, area in self.exits]
        other.wells = [(net, move * area) for net, area in self.wells]
        return other

    def merge(self, other):
        for layer, region in other.shapes.items():
            self.shapes.setdefault(layer, db.Region()).insert(region)
        self.instances += other.instances
        self.rings += other.rings
        self.exits += other.exits
        self.wells += other.wells


def via(part, x, y, lower, upper):
    for layer in METALS[METALS.index(lower):METALS.index(upper) + 1]:
        # a met1 pad 0.26 um wide clears the stripe beside it in a single finger (0.44 um), and met3 needs 0.24 um2
        half = {MET1: (0.13, 0.16), MET3: (0.2, 0.3)}.get(layer, (0.2, 0.2))
        part.add(layer, box(x - half[0], y - half[1], x + half[0], y + half[1]))
        if layer != upper:
            cut, side = CUTS[layer]
            part.add(cut, box(x - side / 2, y - side / 2, x + side / 2, y + side / 2))


def ring_strip(part, net, area, offset=0.0):
    """Contacts and met1 on the channel side of a tap ring, whose li runs offset above area's top edge."""
    y, left, right = um(area.top) + offset, um(area.left) + 0.4, um(area.right) - 0.4
    strip = box(left, y - 0.16, right, y + 0.16)
    part.add(MET1, strip)
    x = left + 0.1
    while x + 0.27 <= right:
        part.add(MCON, box(x, y - 0.085, x + 0.17, y + 0.085))
        x += 0.5
    part.exits.append((net, MET1, strip))


def strap(part, net, y, left, right, ends):
    """A met2 strap at y, with a met1 leg and a via down to each end (a stripe or a gate pad)."""
    part.add(MET2, box(left, y - STRAP / 2, right, y + STRAP / 2))
    part.exits.append((net, MET2, box(left, y - STRAP / 2, right, y + STRAP / 2)))
    for end in ends:
        centre = um(end.center().x)
        reach = um(end.bottom) + (0.1 if end.bottom > nm(y) else 0.0)
        part.add(MET1, box(centre - 0.13, y, centre + 0.13, reach))
        via(part, centre, y, MET1, MET2)


def group(table, units, pattern, letters=None, source_between=False):
    """Units in a row inside one ring, e.g. 'D A B B A D' with {'A': 'M1', 'B': 'M2'}; D is a dummy, tied to the source."""
    part, letters = Part(), letters or {}
    names = [letters.get(letter, letter) for letter in pattern.split()]
    # a device named once stands for all of its units
    counts = {name: names.count(name) for name in names}
    names = [one for name in names for one in [name] * (table[name].units if name != "D" and counts[name] == 1 else 1)]
    for name in set(names) - {"D"}:
        if names.count(name) != table[name].units:
            sys.exit(f"{name} has {table[name].units} units but {pattern} places {names.count(name)}")
    first = table[next(name for name in names if name != "D")]
    source, body = first.nets.split()[2:]
    stripes, gates, x = [], [], 0.0
    for name in names:
        unit = units[unit_name(first if name == "D" else table[name])]
        drain, gate, own_source = [source] * 3 if name == "D" else table[name].nets.split()[:3]
        move = db.Trans(nm(x) - unit.box.left, -unit.diffusion.top)
        part.instances.append((unit.cell, move))
        stripes += [(own_source if n % 2 == 0 else drain, move * one) for n, one in enumerate(unit.stripes)]
        gates += [(gate, move * one) for one in unit.pads]
        x += um(unit.box.width()) + UNIT_GAP

    # every strap and ring sends a stub to the channel, so a small group is widened to let them pass
    isolated = first.model == "nfet" and body != "VSS"
    exits = len({net for net, _ in stripes}) + len({net for net, _ in gates}) + 1 + isolated
    left, right = um(part.extent().left), um(part.extent().right)
    spare = max(0.0, exits * STUB_PITCH + 0.7 - (right - left)) / 2
    left, right = left - spare, right + spare

    # source and drain straps below the diffusion, gate straps above the pads
    bottom = min(um(one.bottom) for _, one in stripes)
    order = list(dict.fromkeys(net for net, _ in stripes))
    if source_between:
        order.remove(source)
        order.insert(1, source)
    for n, net in enumerate(order):
        strap(part, net, bottom - 0.45 - n * STRAP_PITCH, left, right, [one for other, one in stripes if other == net])
    top = max(um(one.top) for _, one in gates)
    order = sorted(dict.fromkeys(net for net, _ in gates), key=lambda net: (net not in TAPS) + (net in SWINGING))
    for n, net in enumerate(order):
        strap(part, net, top + 0.45 + n * STRAP_PITCH, left, right, [one for other, one in gates if other == net])

    # tap ring on the body; an nfet whose body is not VSS gets deep n-well and an n-well ring on VDD,
    # and a pfet whose body is not VDD gets an n-well of its own
    inner = part.extent().enlarged(nm(RING_MARGIN), nm(RING_MARGIN))
    if first.model == "pfet":
        part.rings += [("nwell" if body == "VDD" else "well", inner.enlarged(nm(0.5), nm(0.5))), ("ntap", inner)]
    else:
        part.rings.append(("ptap", inner))
    ring_strip(part, body, inner)
    if isolated:
        well = inner.enlarged(nm(ISOLATION), nm(ISOLATION))
        part.rings.append(("isolation", well))
        part.wells.append((body, inner))
        ring_strip(part, "VDD", well, 0.03)
    return part


def capacitor(table, units, name):
    part, unit = Part(), units[unit_name(table[name])]
    part.instances.append((unit.cell, db.Trans()))
    # the generator brings both plates to met4: the top plate over the capm, the bottom one in a strip beside it
    for net, plate in zip(table[name].nets.split(), unit.plates):
        part.exits.append((net, MET4, plate))
    return part


def resistor(table, units, name):
    """A res_high_po bar in a p-tap ring. Its heads reach out to opposite sides, so that their stubs pass each other."""
    part, unit = Part(), units[unit_name(table[name])]
    part.instances.append((unit.cell, db.Trans()))
    heads = unit.heads
    if not heads:
        # the snaked generator leaves its two heads in li alone, so they get contacts and met1 here
        heads = []
        for head in sorted(unit.local, key=lambda one: one.left):
            x, low, high = um(head.center().x), um(head.bottom), um(head.top)
            y = low + 0.18
            while y + 0.26 <= high:
                part.add(MCON, box(x - 0.085, y - 0.085, x + 0.085, y + 0.085))
                y += 0.36
            part.add(MET1, box(x - 0.16, low + 0.03, x + 0.16, high - 0.03))
            heads.append(box(x - 0.16, low + 0.03, x + 0.16, high - 0.03))
    for net, head, side in zip(table[name].nets.split(), heads, (1, -1)):
        x, y = um(head.center().x), um(head.center().y)
        part.add(MET1, box(x, y - 0.16, x + side * 1.4, y + 0.16))
        part.exits.append((net, MET1, box(x, y - 0.16, x + side * 1.4, y + 0.16)))
    inner = part.extent().enlarged(nm(RING_MARGIN), nm(RING_MARGIN))
    part.rings.append(("ptap", inner))
    ring_strip(part, "VSS", inner)
    return part


def resistor_pair(table, units, names):
    """Two matched res_high_po bars turned along the row, at the generator's own bar spacing, in one p-tap ring."""
    part, implant = Part(), db.Box()
    for n, name in enumerate(names):
        unit = units[unit_name(table[name])]
        layout = unit.cell.layout()
        poly = db.Region(unit.cell.begin_shapes_rec(layout.layer(*POLY))).bbox()
        move = db.Trans(0, nm(n * (table[name].w + 0.48))) * db.Trans(db.Trans.R90, -poly.center().x, 0)
        part.instances.append((unit.cell, move))
        implant += move * db.Region(unit.cell.begin_shapes_rec(layout.layer(*PSDM))).bbox()
        for net, head in zip(table[name].nets.split(), unit.heads):
            part.exits.append((net, MET1, move * head))
    # one p+ implant over both bars, which the generator also draws for a pair; apart they are too close
    part.add(PSDM, implant)
    inner = part.extent().enlarged(nm(RING_MARGIN), nm(RING_MARGIN))
    part.rings.append(("ptap", inner))
    ring_strip(part, "VSS", inner)
    return part


# cbuf placement

def cbuf_bottom(units):
    return [
        group(CBUF, units, "MTAIL"),
        # error pair, interdigitated and common-centroid in its own p-well on tail
        group(CBUF, units, "D A B B A A B B A D", {"A": "M1", "B": "M2"}),
        group(CBUF, units, "M3"),
        group(CBUF, units, "M8A"),
        group(CBUF, units, "M8"),
        group(CBUF, units, "D A B B A D", {"A": "MN3", "B": "MN3F"}),
        group(CBUF, units, "MQ1 MQ2 M5"),
        group(CBUF, units, "MI3A MI3"),
        resistor_pair(CBUF, units, ["RN3", "RN3F"]),
        # sink side of the X mirror: the two M4R units at the centre of the four M4 units
        group(CBUF, units, "D A A R R A A D", {"A": "M4", "R": "M4R"}),
        group(CBUF, units, "M4C M4RC"),
        capacitor(CBUF, units, "XCPC_1"),
        capacitor(CBUF, units, "XCPC_2"),
        capacitor(CBUF, units, "XCPC_3"),
    ]


def cbuf_top(units):
    return [
        capacitor(CBUF, units, "XCC"),
        group(CBUF, units, "MLOAD MPQ"),
        capacitor(CBUF, units, "XCD3"),
        # the M3 copy: MP3A and MP3B between the two MP3C units, and the VDD strap between copy3 and CMO
        group(CBUF, units, "D C A B C D", {"A": "MP3A", "B": "MP3B", "C": "MP3C"}, source_between=True),
        group(CBUF, units, "MPD3 MPD6"),
        # source side of the X mirror: the two M6 units at the centre of the four M7 units
        group(CBUF, units, "D B B A A B B D", {"A": "M6", "B": "M7"}),
        capacitor(CBUF, units, "XCF"),
        capacitor(CBUF, units, "XCA_1"),
        capacitor(CBUF, units, "XCA_2"),
        capacitor(CBUF, units, "XCA_3"),
        capacitor(CBUF, units, "XCPB"),
    ]


# vbuf placement

def vbuf_bottom(units):
    return [
        # input pair, common-centroid in its own p-well on ns
        group(VBUF, units, "D A B B A D", {"A": "MH1", "B": "MH2"}),
        group(VBUF, units, "tail_n tail_n_pass tail_n_off"),
        group(VBUF, units, "D A B B A D", {"A": "sink_left", "B": "sink_right"}),
        group(VBUF, units, "cascode_bl cascode_br"),
        group(VBUF, units, "float_n replica_float_n replica_mn replica_sink"),
        group(VBUF, units, "precharge_gp_n precharge_gn"),
        group(VBUF, units, "MN ML7"),
        group(VBUF, units, "MN_switch ML7_switch"),
        # steering of the rail devices: the pair about VHIGH side by side, low_diode between the two
        # low_mirror units
        group(VBUF, units, "high_x high_ref high_tail high_turn high_pull"),
        group(VBUF, units, "A B A", {"A": "low_mirror", "B": "low_diode"}),
        group(VBUF, units, "low_idle low_turn low_pull low_clamp low_keep"),
        resistor(VBUF, units, "high_load"),
        resistor(VBUF, units, "low_load"),
        # the miller resistors are about as tall as the capacitors beside them
        resistor(VBUF, units, "zero_p"),
        capacitor(VBUF, units, "C1"),
        capacitor(VBUF, units, "C2"),
        resistor(VBUF, units, "zero_n"),
    ]


def vbuf_top(units):
    # the pfets on VDD come first, so that their common n-well keeps clear of the wells on ps, gp and pr
    return [
        group(VBUF, units, "D A B B A D", {"A": "mirror_left", "B": "mirror_right"}),
        group(VBUF, units, "A B B A", {"A": "cascode_tl", "B": "cascode_tr"}),
        group(VBUF, units, "MP MH7"),
        group(VBUF, units, "MP_switch MH7_switch"),
        group(VBUF, units, "tail_p low_source replica_source"),
        group(VBUF, units, "high_diode high_mirror"),
        group(VBUF, units, "replica_mp precharge_gp_p"),
        group(VBUF, units, "low_up low_push high_clamp high_keep"),
        # input pair below VLOW: ML1 and ML2 common-centroid, the handover split on both sides
        group(VBUF, units, "D H H H H A B B A H H H H D", {"A": "ML1", "B": "ML2", "H": "handover"}),
        group(VBUF, units, "float_p"),
        group(VBUF, units, "replica_float_p"),
    ]


# assembly

def row(parts, flip):
    """Parts side by side with their channel sides on y = 0; the top row is mirrored to face down."""
    placed, right, last_well = Part(), 0, None
    turn = db.Trans.M0 if flip else db.Trans.R0
    for part in parts:
        extent = turn * part.extent()
        well = next((turn * area for kind, area in part.rings if kind == "isolation"), None)
        if well and last_well:
            shift = last_well.right + nm(WALL) - well.left
        else:
            shift = right + nm(GROUP_GAP) - extent.left
        move = db.Trans(shift, -(extent.bottom if flip else extent.top)) * turn
        placed.merge(part.moved(move))
        right, last_well = placed.extent().right, well and move * part.rings[-1][1]
    return placed


def channel(bottom, top, ports):
    """Met2 tracks between the rows, one for each net; every exit reaches its track by one straight stub."""
    sides = {port: set() for port in ports}
    for side, part in (("bottom", bottom), ("top", top)):
        for net, _, _ in part.exits:
            sides.setdefault(net, set()).add(side)
    # nets of the top row alone take the upper tracks, those of the bottom row the lower ones, and the
    # joined nets the lowest
    joined = [net for net in reversed(JOINED) if net in sides]
    order = sorted(set(sides) - set(joined), key=lambda net: (sides[net] == {"bottom"}, sides[net] == {"bottom", "top"},
                                                            LOOP_TRACKS.index(net) if net in LOOP_TRACKS else -1, net))
    order += joined
    base = um(bottom.extent().top) + 0.8
    tracks = {net: base + (len(order) - 1 - n) * STRAP_PITCH for n, net in enumerate(order)}
    top = top.moved(db.Trans(0, nm(base + len(order) * STRAP_PITCH + 0.6) - top.extent().bottom))

    wires, taken, reach = Part(), {MET3: [], MET4: []}, {}

    def free(layer, x, low, high):
        return all(abs(x - other) >= STUB_PITCH or high + 0.4 < start or low - 0.4 > end for other, start, end in taken[layer])

    exits = sorted(((side, *one) for side, part in (("bottom", bottom), ("top", top)) for one in part.exits),
                   key=lambda one: one[3].width())
    for side, net, layer, area in exits:
        stub, track = (MET3 if side == "bottom" and layer != MET4 else MET4), tracks[net]
        start = um(area.center().y)
        if layer == MET4:
            start = um(area.top if side == "bottom" else area.bottom)
        low, high = sorted((start, track))
        margin = 0.5 if layer == MET4 else 0.35
        x, last = um(area.left) + margin, um(area.right) - margin
        if last < x:
            x = last = um(area.center().x)
        while not (free(stub, x, low - 0.3, high + 0.3) and (stub == MET3 or free(MET3, x, track - 0.3, track + 0.3))):
            x += 0.05
            if x > last + 1e-6:
                sys.exit(f"no room for a stub of {net} from {area}")
        taken[stub].append((x, low - 0.3, high + 0.3))
        if stub == MET4:
            taken[MET3].append((x, track - 0.3, track + 0.3))
            if layer != MET4:
                taken[MET3].append((x, start - 0.3, start + 0.3))
        if layer != MET4:
            via(wires, x, start, layer, stub)
        wires.add(stub, box(x - STUB / 2, low - 0.2, x + STUB / 2, high + 0.2))
        via(wires, x, track, MET2, stub)
        reach.setdefault(net, []).append(x)

    wires.tracks = {}
    for net, y in tracks.items():
        xs = reach.get(net, [um(bottom.extent().left) + 1.0])
        wires.add(MET2, box(min(xs) - 0.5, y - STRAP / 2, max(xs) + 0.5, y + STRAP / 2))
        wires.tracks[net] = (y, min(xs) - 0.5, max(xs) + 0.5)
        if net in ports:
            wires.labels.append((net, MET2, min(xs) - 0.3, y))
    wires.merge(bottom)
    wires.merge(top)
    return wires


def write(layout, name, block):
    # one n-well under every pfet group on VDD, and one deep n-well, of one height, under the isolated p-wells
    rings = [(kind, area) for kind, area in block.rings if kind != "nwell"]
    wells = [area for kind, area in block.rings if kind == "nwell"]
    deep = sum((area for kind, area in rings if kind == "isolation"), db.Box())
    rings = [(kind, db.Box(area.left, deep.bottom, area.right, deep.top) if kind == "isolation" else area) for kind, area in rings]
    rings = [("nwell", sum(wells, db.Box()))] * bool(wells) + [("dnwell", deep)] * (not deep.empty()) + rings
    draw_rings(f"{name}_rings", rings)
    layout.read(str(OUT / f"{name}_rings.gds"))

    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(layout.cell(f"{name}_rings").cell_index(), db.Trans()))
    for unit, move in block.instances:
        cell.insert(db.CellInstArray(unit.cell_index(), move))
    for layer, region in block.shapes.items():
        cell.shapes(layout.layer(*layer)).insert(region.merged())
    for text, layer, x, y in block.labels:
        cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, nm(x), nm(y)))

    # each isolated p-well is what its n-well ring leaves of the deep n-well
    rings_cell = layout.cell(f"{name}_rings")
    pwell = (db.Region(rings_cell.begin_shapes_rec(layout.layer(*DNWELL)))
             - db.Region(rings_cell.begin_shapes_rec(layout.layer(*NWELL))))
    for body, inner in block.wells:
        found = pwell.interacting(db.Region(inner))
        if found.count() != 1:
            sys.exit(f"{name}: {found.count()} p-wells around the devices on {body}")
        WELLS.append((name, body, um(um(found.area())), um(found.perimeter())))
    return cell


# the isolated p-wells of the drawn core, for the junction fixture that the loop and supply benches include
WELLS = []
INSTANCES = {"cbuf": "xcurrent", "vbuf": "xfollower"}


# the kit's p-well to deep n-well junction at tt: area and sidewall capacitance per um2 and um at zero
# bias, built-in potentials and grading; the wells sit 0.9 V or more below VDD at tt, so that bias,
# the least of them, gives the largest capacitance
JUNCTION = {"area": (0.3824, 0.58758, 0.33982), "side": (0.3743, 0.5348, 0.23357)}
REVERSE_BIAS = 0.9


def junctions(ports):
    """Each isolated p-well's junction to its deep n-well, which sits on VDD, as a capacitor.

    The kit's junction diode in its place stops the operating point of the channel from converging,
    so its capacitance at REVERSE_BIAS stands in. Nodes are named as ngspice flattens the extracted
    core under a tia_open instance xdut, whose port IN is the core's Y.
    """
    lines = ["* isolated p-well junctions of the drawn core, written by layout/vcii.py from its drawing"]
    for name, body, area, perimeter in WELLS:
        node = {"Y": "IN"}.get(body) if body in ports else f"xdut.xcore.{INSTANCES[name]}_{body}"
        if node is None:
            sys.exit(f"no node of the channel for the port {body}")
        femto = sum(size * unit / (1 + REVERSE_BIAS / built_in) ** grading
                    for size, (unit, built_in, grading) in zip((area, perimeter), JUNCTION.values()))
        lines.append(f"cwell_{name}_{body} {node} VDD {femto:.1f}f $ {area:.1f} um2, {perimeter:.1f} um")
    return "\n".join(lines) + "\n"


def block(layout, units, name, bottom, top, ports):
    wires = channel(row(bottom(units), False), row(top(units), True), ports)
    return write(layout, name, wires), wires.tracks


def core(layout, cbuf, vbuf):
    """cbuf and vbuf side by side, with the joined tracks in line and strapped across the gap."""
    (left, left_tracks), (right, right_tracks) = cbuf, vbuf
    dx = um(left.bbox().right - right.bbox().left) + GROUP_GAP
    dy = left_tracks[JOINED[0]][0] - right_tracks[JOINED[0]][0]
    cell = layout.create_cell("vcii")
    cell.insert(db.CellInstArray(left.cell_index(), db.Trans()))
    cell.insert(db.CellInstArray(right.cell_index(), db.Trans(nm(dx), nm(dy))))
    metal, text = layout.layer(*MET2), layout.layer(*LABEL[MET2])

    for net in JOINED:
        y, _, end = left_tracks[net]
        cell.shapes(metal).insert(box(end - STRAP, y - STRAP / 2, right_tracks[net][1] + dx + STRAP, y + STRAP / 2))

    # every port is labelled on a piece of its track drawn again in the top cell
    places = {net: (start, y) for net, (y, start, _) in right_tracks.items() if net in VBUF_PORTS}
    places = {net: (start + dx, y + dy) for net, (start, y) in places.items()}
    places.update({net: (start, y) for net, (y, start, _) in left_tracks.items() if net in CBUF_PORTS})
    for net, (x, y) in places.items():
        cell.shapes(metal).insert(box(x, y - STRAP / 2, x + STRAP, y + STRAP / 2))
        cell.shapes(text).insert(db.Text(net, nm(x + STRAP / 2), nm(y)))
    return cell


def save(layout, cell):
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(OUT / f"{cell.name}.gds"), options)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    devices = list(CBUF.values()) + list(VBUF.values())
    generate(devices)
    layout = db.Layout()
    layout.dbu = 0.001
    units = {}
    for name in dict.fromkeys(map(unit_name, devices)):
        layout.read(str(OUT / f"{name}.gds"))
        units[name] = Unit(layout, layout.cell(name))

    cbuf = block(layout, units, "cbuf", cbuf_bottom, cbuf_top, CBUF_PORTS)
    vbuf = block(layout, units, "vbuf", vbuf_bottom, vbuf_top, VBUF_PORTS)
    vcii = core(layout, cbuf, vbuf)
    (OUT / "wells.spice").write_text(junctions(set(CBUF_PORTS) | set(VBUF_PORTS)))
    for cell in (cbuf[0], vbuf[0], vcii):
        save(layout, cell)
        print(f"{cell.name}: {um(cell.bbox().width()):.2f} x {um(cell.bbox().height()):.2f} um")


if __name__ == "__main__":
    main()
