# Cell array layout

import math
import os
import subprocess
import sys
import struct
import tempfile
import zlib

import gdstk
import numpy

# Size every device here (um: width, length, fingers)
DEVICES = {
    "source": (7.92, 9.0, 1),
    "cascode": (7.92, 1.0, 1),
    "source_b2": (4.07, 9.0, 1),
    "cascode_b2": (4.07, 1.0, 1),
    "source_b1": (2.11, 9.0, 1),
    "cascode_b1": (2.11, 1.0, 1),
    "source_b0": (1.11, 9.0, 1),
    "cascode_b0": (1.11, 1.0, 1),
    "switch": (5.0, 0.45, 1),
    "switch_b4": (2.5, 0.45, 1),
    "switch_b3": (1.26, 0.45, 1),
    "switch_b2": (0.62, 0.45, 1),
    "switch_b1": (0.31, 0.45, 1),
    "switch_b0": (0.31, 0.45, 1),
    "return": (4.0, 0.45, 2),
    "return_b4": (2.0, 0.45, 2),
    "return_b3": (1.0, 0.45, 2),
    "return_narrow": (0.62, 0.45, 2),
}

# Draw each binary switch pair with its own devices (switch and isolation, RTZ)
# The RTZ devices of a pair are one two-finger PCell whose outer columns are the
# two A nodes, so each finger is one RTZ device. The three smallest pairs keep
# 0.31 um RTZ fingers, the kit's narrowest with contacts.
BINARY_SWITCHES = {4: ("switch_b4", "return_b4"), 3: ("switch_b3", "return_b3"),
                   2: ("switch_b2", "return_narrow"), 1: ("switch_b1", "return_narrow"),
                   0: ("switch_b0", "return_narrow")}

# Name the outputs
GDS_PATH = "build/layout/cell_array.gds"
PCELL_DIR = "build/layout/pcells"
PNG_PATH = "doc/plots/cell_array_layout.png"

# Map the kit's layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
THICKGATEOX = (44, 0)
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

# Size the matrix of part slots, dummy ring excluded
COLUMNS = 12
ROWS = 11
SLOT_PITCH_X = 12.0
SLOT_PITCH_Y = 10.8
PART_OFFSET_X = 0.47

# Place part features (um from the source's Activ corner)
# The binary stack leaves 0.25 um between its devices, so that each binary
# width can still grow by about 40 nm within a part's height.
GAP_BINARY = 0.25
TAP_BOTTOM = -1.60
PAD = 0.145
VIA = 0.19
CONTACT = 0.16

# Place the drain tracks (um from a part row's base)
# Every drain runs on Metal2 between AVSS shield lines, under a Metal3 AVSS
# plane, so that no track faces another unit's track or S line.
SLOT_LOW = 0.25
SLOT_HIGH = 7.64
SLOT_PITCH_MIN = 0.82
LINE_WIDTH = 0.20
TRACK_END = 0.15
TRACK_LENGTH_MIN = 0.75
TRACK_GAP = 0.60
PLANE_LOW = -0.90
PLANE_HIGH = 8.50
PLANE_MARGIN = 1.90
HOLE_X = 0.45
HOLE_Y = 0.56

# Size the S lines and the Metal4 AVSS shields between them
S_LINE_WIDTH = 0.20
SHIELD_WIDTH = 0.30

# Order the switch pairs from left to right
# A search over orders chose this one for the lowest mean plus spread of the
# units' S wiring, with no more than nine tracks across any point of a row. A
# line near an edge still needs the most track, about four times its distance
# from the centre.
SWITCH_ORDER = ["D15", "D23", "D6", "D4", "D7", "D24", "D29", "D14", "D11", "D16", "D13", "D12", "D26",
                "D2", "D25", "D0", "D20", "DB3", "DB4", "DB0", "DB2", "DB1", "D1", "D31", "D30", "D5",
                "D22", "D18", "D27", "D10", "D17", "D8", "D19", "D9", "D21", "D28", "D3"]

# Place the switch row (um from a pair's lower left corner)
# Every pair's strip starts at the same height, so that all 74 gate contacts and
# gate wires are alike, and the lines above it clear the unit pair's RTZ devices.
SWITCH_PITCH = 4.5
GATE_WIRE_LENGTH = 3.5
ISO_LINE = (-1.45, -0.35)
RETURN_GAP = 0.54
RETURN_TOP = DEVICES["switch"][0] + RETURN_GAP + DEVICES["return"][0] / DEVICES["return"][2]
RZ_LINE = (RETURN_TOP + 0.55, RETURN_TOP + 1.55)
AVDD_LINE = (RZ_LINE[1] + 0.5, RZ_LINE[1] + 1.5)
OUTP_BUS = (AVDD_LINE[1] + 0.6, AVDD_LINE[1] + 2.0)
OUTN_BUS = (OUTP_BUS[1] + 0.6, OUTP_BUS[1] + 2.0)
SWITCH_Y = round(-2.6 - OUTN_BUS[1], 3)

# Place the straps beside the matrix
MATRIX_WIDTH = (COLUMNS + 2) * SLOT_PITCH_X
AVSS_LEFT = (-6.0, -4.5)
VBN_LEFT = (-3.5, -2.5)
VCASN_RIGHT = (MATRIX_WIDTH + 2.5, MATRIX_WIDTH + 3.5)
AVSS_RIGHT = (MATRIX_WIDTH + 4.5, MATRIX_WIDTH + 6.0)

# Size the Metal5 AVSS ring (um)
RING_LEFT = (AVSS_LEFT[0], VBN_LEFT[1])
RING_RIGHT = (VCASN_RIGHT[0], AVSS_RIGHT[1])
RING_BOTTOM = (-4.6, TAP_BOTTOM - 0.5)
RING_TOP_WIDTH = 3.0
STRAP_VIA_PITCH = 2.0


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, half):
    rect(cell, layer, x - half, y - half, x + half, y + half)


def via_stack(cell, x, y, bottom, top):
    """Stack vias and pads from metal level bottom up to level top at (x, y)."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    vias = [VIA1, VIA2, VIA3, VIA4]
    for level in range(bottom, top + 1):
        square(cell, metals[level - 1], x, y, PAD)

    # Lengthen inner pads to the 0.144 um2 minimum area
    for level in range(bottom + 1, top):
        rect(cell, metals[level - 1], x - PAD, y - 0.26, x + PAD, y + 0.26)
    for level in range(bottom, top):
        square(cell, vias[level - 1], x, y, VIA / 2)


def contact_row(cell, x0, x1, y0, y1):
    """Fill a poly or diffusion band with contacts at the 0.36 um pitch."""
    pitch = 0.36
    count = max(1, int((x1 - x0 - CONTACT) / pitch) + 1)
    start = (x0 + x1) / 2 - ((count - 1) * pitch + CONTACT) / 2
    for index in range(count):
        x = start + index * pitch
        rect(cell, CONT, x, y0, x + CONTACT, y1)


def label(cell, layer, text, x, y):
    number, purpose = LABEL[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=purpose))


# PCell generation

# The kit's PCells need the klayout module, so they run in the kit's Python
PCELL_SCRIPT = """
import sys, os
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(kit, "python"), os.path.join(kit, "python", "pycell4klayout-api", "source", "python")]
import klayout.db as db
import sg13g2_pycell_lib
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("nmosHV", "SG13_dev", {"w": sys.argv[1], "l": sys.argv[2], "ng": sys.argv[3]})
top = layout.create_cell(sys.argv[5])
top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
top.flatten(True)
layout.write(sys.argv[4])
"""


def make_pcells():
    """Draw each device once with the kit's PCell, one KLayout run at a time."""
    os.makedirs(PCELL_DIR, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    cells = {}

    # Give every build its own scratch folder and TMPDIR
    # The kit's PCell library writes and deletes a fixed file in the temporary
    # folder, so two builds that share one fail with FileNotFoundError.
    with tempfile.TemporaryDirectory(prefix="run_", dir=PCELL_DIR) as scratch:
        script = os.path.join(scratch, "make_pcell.py")
        with open(script, "w") as handle:
            handle.write(PCELL_SCRIPT)
        environment = dict(os.environ, TMPDIR=scratch, TEMP=scratch, TMP=scratch)
        for name, (width, length, fingers) in DEVICES.items():
            path = os.path.join(scratch, name + ".gds")
            print(f"  pcell {name}: w={width}u l={length}u ng={fingers}", flush=True)
            subprocess.run([python, script, f"{width}e-6", f"{length}e-6", str(fingers), path,
                            "nmos_" + name], check=True, env=environment)
            library = gdstk.read_gds(path)
            source = [c for c in library.cells if c.name == "nmos_" + name][0]
            cell = gdstk.Cell("nmos_" + name)
            for polygon in source.polygons:
                cell.add(polygon.copy())
            cells[name] = cell
            os.replace(path, os.path.join(PCELL_DIR, name + ".gds"))
    return cells


def layer_boxes(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(boxes)


def device_geometry(cell):
    """Return the Activ box, the gate x ranges and the Metal1 column centres."""
    activ = max(layer_boxes(cell, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    gates = sorted({(b[0], b[2]) for b in layer_boxes(cell, GATPOLY)})
    columns = sorted({round((b[0] + b[2]) / 2, 3) for b in layer_boxes(cell, METAL1)})
    return activ, gates, columns


# Source and cascode parts

def draw_stack(cell, pcells, names, y_offsets):
    """Place source and cascode pairs that share the mid diffusion, stacked in y."""
    source_activ, source_gates, source_columns = device_geometry(pcells[names[0][0]])
    cascode_activ, cascode_gates, cascode_columns = device_geometry(pcells[names[0][1]])
    cascode_x = source_columns[-1] - cascode_columns[0]
    for (source, cascode), y in zip(names, y_offsets):
        cell.add(gdstk.Reference(pcells[source], (0, y)))
        cell.add(gdstk.Reference(pcells[cascode], (cascode_x, y)))
    geometry = {
        "source_gate": source_gates[0],
        "cascode_gate": (cascode_gates[0][0] + cascode_x, cascode_gates[0][1] + cascode_x),
        "avss_x": source_columns[0],
        "mid_x": source_columns[-1],
        "drain_x": cascode_columns[-1] + cascode_x,
        "width": cascode_x + cascode_activ[2],
    }
    return geometry


def draw_gates(cell, geometry, top, active, activ_top):
    """Contact both gates: the source at the top, the cascode at the bottom."""
    # Contact the source gate above the Activ
    x0, x1 = geometry["source_gate"]
    rect(cell, GATPOLY, x0, activ_top, x1, top + 0.70)
    contact_row(cell, x0 + 0.10, x1 - 0.10, top + 0.44, top + 0.60)
    rect(cell, METAL1, x0 + 0.05, top + 0.36, x1 - 0.05, top + 0.68)

    # Contact the cascode gate below the Activ
    x0, x1 = geometry["cascode_gate"]
    rect(cell, GATPOLY, x0, -0.70, x1, 0.0)
    contact_row(cell, x0 + 0.10, x1 - 0.10, -0.60, -0.44)
    rect(cell, METAL1, x0 + 0.05, -0.68, x1 - 0.05, -0.36)

    # Tie the source column to the row's substrate tap
    avss = geometry["avss_x"]
    rect(cell, METAL1, avss - 0.08, TAP_BOTTOM + 0.32, avss + 0.08, 0.0)

    if active:
        # Drop vias onto the VBN and VCASN buses
        source_centre = sum(geometry["source_gate"]) / 2
        cascode_centre = sum(geometry["cascode_gate"]) / 2
        for offset in (-2.0, 0.0, 2.0):
            square(cell, VIA1, source_centre + offset, top + 0.52, VIA / 2)
        square(cell, VIA1, cascode_centre, -0.52, VIA / 2)
    else:
        # Strap gates, mid and drain of a dummy to AVSS
        x0 = geometry["source_gate"][0]
        rect(cell, METAL1, avss - 0.08, 0.0, avss + 0.08, top + 0.68)
        rect(cell, METAL1, avss - 0.08, top + 0.36, x0 + 0.05, top + 0.68)
        mid = geometry["mid_x"]
        drain = geometry["drain_x"]
        rect(cell, METAL1, mid - 0.08, TAP_BOTTOM + 0.20, drain + 0.08, -0.36)
        rect(cell, METAL1, mid - 0.08, -0.36, mid + 0.08, 0.0)
        rect(cell, METAL1, drain - 0.08, -0.36, drain + 0.08, 0.0)


def make_parts(pcells):
    """Build the unit part, the dummy part and the binary stack."""
    parts = {}
    height = DEVICES["source"][0]

    # Build the unit part of 8 uA
    cell = gdstk.Cell("part_unit")
    geometry = draw_stack(cell, pcells, [("source", "cascode")], [0.0])
    draw_gates(cell, geometry, height, True, height)
    parts["unit"] = (cell, geometry, [(0.0, height)])

    # Build the dummy part, every terminal on AVSS
    cell = gdstk.Cell("part_dummy")
    draw_stack(cell, pcells, [("source", "cascode")], [0.0])
    draw_gates(cell, geometry, height, False, height)
    parts["dummy"] = (cell, geometry, [(0.0, height)])

    # Stack the 4, 2 and 1 uA sources under shared gates
    cell = gdstk.Cell("part_binary")
    names = [("source_b2", "cascode_b2"), ("source_b1", "cascode_b1"), ("source_b0", "cascode_b0")]
    spans = []
    y = 0.0
    for source, _ in names:
        spans.append((y, y + DEVICES[source][0]))
        y += DEVICES[source][0] + GAP_BINARY
    top = spans[-1][1]
    if top > height:
        sys.exit(f"binary stack is {top:.2f} um tall, more than a part")
    stack = draw_stack(cell, pcells, names, [span[0] for span in spans])
    avss = stack["avss_x"]
    for (_, upper), (lower, _) in zip(spans[:-1], spans[1:]):
        rect(cell, METAL1, avss - 0.08, upper, avss + 0.08, lower)
    draw_gates(cell, stack, height, True, top)
    parts["binary"] = (cell, stack, spans)
    return parts


# Common-centroid assignment

def assign_slots():
    """Give each unit two point-symmetric slot pairs, one on each diagonal."""
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    middle = ROWS // 2
    # Put the 4, 2 and 1 uA stack in the bottom row, next to the switch row, so that
    # its S lines are short; the 16 uA source keeps its centroid at the centre.
    binary = {(5, 0): ("DB4", 0), (6, 0): ("BSTACK", 0), (5, ROWS - 1): ("DB3", 0),
              (6, ROWS - 1): ("DB4", 1)}

    # Pair each slot with its mirror through the centre
    left, right = [], []
    for row in range(ROWS):
        for column in range(COLUMNS):
            if (column, row) in binary:
                continue
            mirror = (COLUMNS - 1 - column, ROWS - 1 - row)
            if row < middle or (row == middle and column > mirror[0]):
                continue
            distance = math.hypot(column - centre[0], row - centre[1])
            pair = ((column, row), mirror, distance)
            if row == middle:
                # Split the middle row's six pairs between the diagonals
                (left if column < 3 else right).append(pair)
            elif column < COLUMNS // 2:
                left.append(pair)
            else:
                right.append(pair)
    if len(left) != 32 or len(right) != 32:
        sys.exit(f"slot pairs do not split evenly: {len(left)} and {len(right)}")

    # Match near left pairs with far right pairs
    left.sort(key=lambda p: p[2])
    right.sort(key=lambda p: -p[2])

    # Keep no unit wholly in the middle row
    def in_middle(pair):
        return pair[0][1] == middle

    for unit in range(32):
        if in_middle(left[unit]) and in_middle(right[unit]):
            other = min((u for u in range(32) if not in_middle(left[u]) and not in_middle(right[u])),
                        key=lambda u: abs(u - unit))
            right[unit], right[other] = right[other], right[unit]
    slots = dict(binary)
    for unit in range(32):
        for pair, part in ((left[unit], 0), (right[unit], 2)):
            slots[pair[0]] = (f"D{unit}", part)
            slots[pair[1]] = (f"D{unit}", part + 1)
    return slots


def check_centroids(slots):
    """Report the centroid of every unit against the matrix centre."""
    centre = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    worst = 0.0
    for unit in range(32):
        places = [slot for slot, (net, _) in slots.items() if net == f"D{unit}"]
        if len(places) != 4:
            sys.exit(f"unit {unit} has {len(places)} parts")
        x = sum(p[0] for p in places) / 4 - centre[0]
        y = sum(p[1] for p in places) / 4 - centre[1]
        worst = max(worst, math.hypot(x, y))
    print(f"  common centroid: worst unit offset {worst:.3f} slots", flush=True)
    if worst > 1e-9:
        sys.exit("a unit is off the common centroid")


# Switch pairs

def copy_device(cell, pcell, x, y, bare_columns):
    """Copy a PCell's shapes to (x, y), without contacts or Metal1 on the bare columns."""
    for polygon in pcell.polygons:
        (x0, _), (x1, _) = polygon.bounding_box()
        layer = (polygon.layer, polygon.datatype)
        if layer in (CONT, METAL1, METAL1_PIN) and any(abs((x0 + x1) / 2 - c) < 0.2 for c in bare_columns):
            continue
        cell.add(polygon.copy().translate(x, y))


def make_switch(pcells, device="switch", rtz="return", name="switch_pair"):
    """Build one switch pair: OUTP, isolation, AP, switch, S, switch, AN, isolation, OUTN."""
    cell = gdstk.Cell(name)
    activ, gates, columns = device_geometry(pcells[device])
    pitch = columns[1] - columns[0]
    height = activ[3]

    # Place the four devices on one strip, the A columns without contacts
    # Node A is the diffusion between the switch and the isolation gates alone,
    # so that its capacitance is the junction and the two gate overlaps.
    column = [round(columns[0] + index * pitch, 3) for index in range(5)]
    gate = [(round(gates[0][0] + index * pitch, 3), round(gates[0][1] + index * pitch, 3)) for index in range(4)]
    for index in range(4):
        bare = [columns[1]] if index in (0, 2) else [columns[0]]
        copy_device(cell, pcells[device], index * pitch, 0.0, bare)

    # Place the two RTZ devices above the strip, their AVDD column over S
    # Narrow Activ necks carry A up between the gate end caps, at the 0.07 um
    # poly to Activ space on both sides.
    rtz_activ, rtz_gates, rtz_columns = device_geometry(pcells[rtz])
    rtz_x = column[1] - rtz_columns[0]
    rtz_y = round(height + RETURN_GAP, 3)
    rtz_top = round(rtz_y + rtz_activ[3], 3)
    copy_device(cell, pcells[rtz], rtz_x, rtz_y, [rtz_columns[0], rtz_columns[-1]])
    for left, right in ((gate[0], gate[1]), (gate[2], gate[3])):
        rect(cell, ACTIV, left[1] + 0.07, height - 0.01, right[0] - 0.07, rtz_y + 0.01)

    # Climb from S to its Metal4 line inside the strip
    s_x = column[2]
    s_y = round(max(height - 0.30, height / 2), 3)
    rect(cell, METAL1, s_x - PAD, s_y - 0.17, s_x + PAD, s_y + 0.17)
    via_stack(cell, s_x, s_y, 1, 4)

    # Contact the four gates below the strip
    gate_x = []
    for left, right in gate:
        rect(cell, GATPOLY, left, -0.70, right, -0.18)
        contact_row(cell, left + 0.10, right - 0.10, -0.60, -0.44)
        centre = round((left + right) / 2, 3)
        half = max((right - left) / 2 - 0.11, PAD)
        rect(cell, METAL1, centre - half, -0.68, centre + half, -0.36)
        gate_x.append(centre)

    # Run equal switch gate wires down to the pins
    for x in gate_x[1:3]:
        square(cell, VIA1, x, -0.52, VIA / 2)
        square(cell, METAL2, x, -0.52, PAD)
        rect(cell, METAL2, x - 0.15, -0.52 - GATE_WIRE_LENGTH, x + 0.15, -0.375)

    # Tie the isolation gates to the ISO line
    for x in (gate_x[0], gate_x[3]):
        via_stack(cell, x, -0.52, 1, 3)

    # Contact the RTZ gates above their devices and climb to the RZ line
    rz_y = sum(RZ_LINE) / 2
    for left, right in rtz_gates:
        left, right = left + rtz_x, right + rtz_x
        x = round((left + right) / 2, 3)
        rect(cell, GATPOLY, left, rtz_top, right, rtz_top + 0.41)
        contact_row(cell, left + 0.10, right - 0.10, rtz_top + 0.18, rtz_top + 0.34)
        rect(cell, METAL1, x - PAD, rtz_top + 0.10, x + PAD, rtz_top + 0.42)
        square(cell, VIA1, x, rtz_top + 0.26, VIA / 2)
        rect(cell, METAL2, x - PAD, rtz_top + 0.26 - PAD, x + PAD, rz_y + 0.26)
        square(cell, VIA2, x, rz_y, VIA / 2)
        square(cell, METAL3, x, rz_y, PAD)

    # Run the RTZ drain column up to the AVDD line
    avdd_x = rtz_columns[1] + rtz_x
    avdd_y = sum(AVDD_LINE) / 2
    rect(cell, METAL1, avdd_x - 0.08, rtz_top - 0.10, avdd_x + 0.08, avdd_y)
    via_stack(cell, avdd_x, avdd_y, 1, 2)

    # Run the outer columns up to the OUTP and OUTN buses
    for x, bus in ((column[0], OUTP_BUS), (column[4], OUTN_BUS)):
        y = sum(bus) / 2
        rect(cell, METAL1, x - 0.08, height - 0.10, x + 0.08, y)
        via_stack(cell, x, y, 1, 2)

    geometry = {"s_x": s_x, "s_y": s_y, "gates": gate_x[1:3], "width": activ[2] + 3 * pitch,
                "height": height, "return_top": rtz_top, "fingers": 6}
    return cell, geometry


# Top cell

def tap_row(cell, y, x0, x1, grid):
    """Draw a substrate tap strip, its Metal1 and its vias to AVSS."""
    rect(cell, ACTIV, x0, y, x1, y + 0.30)
    rect(cell, PSD, x0 - 0.10, y - 0.10, x1 + 0.10, y + 0.40)
    contact_row(cell, x0 + 0.10, x1 - 0.10, y + 0.07, y + 0.23)
    rect(cell, METAL1, x0, y - 0.02, x1, y + 0.32)
    for strap in (AVSS_LEFT, AVSS_RIGHT):
        for index in range(3):
            x = strap[0] + 0.35 + index * 0.45
            square(cell, VIA1, x, y + 0.15, VIA / 2)
    if not grid:
        return

    # Double the strip with a Metal2 bus and climb to the Metal5 grid
    rect(cell, METAL2, x0, y - 0.15, x1, y + 0.45)
    x = AVSS_LEFT[1] + 1.0
    while x < AVSS_RIGHT[0] - 1.0:
        square(cell, VIA1, x, y + 0.15, VIA / 2)
        x += 2.0
    for x in grid:
        via_stack(cell, x, y + 0.15, 2, 5)


def avss_ring(cell, grid, bottom, top):
    """Stack the AVSS straps up to a Metal5 ring that joins the grid lines."""
    # Stack each side strap from Metal2 to Metal5, with a via row every 2 um
    for strap, ring in ((AVSS_LEFT, RING_LEFT), (AVSS_RIGHT, RING_RIGHT)):
        rect(cell, METAL3, strap[0], bottom, strap[1], top)
        rect(cell, METAL4, strap[0], bottom, strap[1], top)
        rect(cell, METAL5, ring[0], bottom, ring[1], top)
        y = bottom + 0.5
        while y < top - 0.3:
            for index in range(3):
                x = strap[0] + 0.30 + index * 0.45
                for via in (VIA2, VIA3, VIA4):
                    square(cell, via, x, y, VIA / 2)
            y += STRAP_VIA_PITCH

    # Close the ring above and below the matrix
    rect(cell, METAL5, RING_LEFT[0], RING_BOTTOM[0], RING_RIGHT[1], RING_BOTTOM[1])
    rect(cell, METAL5, RING_LEFT[0], top - RING_TOP_WIDTH, RING_RIGHT[1], top)
    for x in grid:
        rect(cell, METAL5, x - 0.75, RING_BOTTOM[0], x + 0.75, top)


def place_tracks(tracks, slots):
    """Give every track a slot, the binary stack's first, so that no two in a slot overlap."""
    taken = [[] for _ in slots]
    placed = {}
    order = sorted(range(len(tracks)), key=lambda i: (tracks[i]["high"] - tracks[i]["low"], tracks[i]["x0"]))
    for index in order:
        track = tracks[index]
        for slot, y in enumerate(slots):
            if not track["low"] - 1e-9 <= y <= track["high"] + 1e-9:
                continue
            if any(track["x0"] < x1 + TRACK_GAP and x0 < track["x1"] + TRACK_GAP for x0, x1 in taken[slot]):
                continue
            taken[slot].append((track["x0"], track["x1"]))
            placed[index] = slot
            break
        else:
            return None
    return placed


def route_row(cell, base, tracks, shields, grid):
    """Draw a row's drain tracks, the shield lines between them and the plane above."""
    # Extend each track past its vias, and to the minimum area
    for track in tracks:
        x0, x1 = sorted((track["xd"], track["xs"]))
        x0, x1 = x0 - TRACK_END, x1 + TRACK_END
        if x1 - x0 < TRACK_LENGTH_MIN:
            x0 -= (TRACK_LENGTH_MIN - (x1 - x0)) / 2
            x1 = x0 + TRACK_LENGTH_MIN
        track["x0"], track["x1"] = x0, x1

    # Spread the fewest slots that hold the row over the part's height
    events = sorted([(t["x0"], 1) for t in tracks] + [(t["x1"] + TRACK_GAP, -1) for t in tracks])
    depth = count = 0
    for _, step in events:
        depth += step
        count = max(count, depth)
    count = max(count, 2)
    while True:
        pitch = (SLOT_HIGH - SLOT_LOW) / (count - 1)
        if pitch < SLOT_PITCH_MIN:
            sys.exit(f"row at {base:.1f} um needs slots closer than {SLOT_PITCH_MIN} um")
        slots = [round((SLOT_LOW + k * pitch) / 0.01) * 0.01 for k in range(count)]
        placed = place_tracks(tracks, slots)
        if placed is not None:
            break
        count += 1

    # Drop each drain to its track and climb to the S line through a hole in the plane
    holes = {}
    for index, track in enumerate(tracks):
        y = base + slots[placed[index]]
        track["y"] = y
        square(cell, METAL1, track["xd"], y, PAD)
        square(cell, VIA1, track["xd"], y, VIA / 2)
        rect(cell, METAL2, track["x0"], y - LINE_WIDTH / 2, track["x1"], y + LINE_WIDTH / 2)
        xs = track["xs"]
        square(cell, VIA2, xs, y, VIA / 2)
        rect(cell, METAL3, xs - PAD, y - 0.26, xs + PAD, y + 0.26)
        square(cell, VIA3, xs, y, VIA / 2)
        holes.setdefault(xs, []).append(y)

    # Run AVSS shield lines between the slots, tied up to the plane and the Metal4 shields
    lines = [base + (a + b) / 2 for a, b in zip(slots, slots[1:])]
    for y in lines:
        rect(cell, METAL2, 0.0, y - LINE_WIDTH / 2, MATRIX_WIDTH, y + LINE_WIDTH / 2)
        for x in shields:
            square(cell, VIA2, x, y, VIA / 2)
            square(cell, VIA3, x, y, VIA / 2)
            if x in grid:
                square(cell, VIA4, x, y, VIA / 2)

    # Cover the row with the Metal3 plane, with one hole where a line's holes would nearly meet
    cuts = []
    for xs, ys in holes.items():
        ys = sorted(ys)
        low = high = ys[0]
        for y in ys[1:] + [math.inf]:
            if y - high < 2 * HOLE_Y + 0.5:
                high = y
                continue
            cuts.append(gdstk.rectangle((xs - HOLE_X, low - HOLE_Y), (xs + HOLE_X, high + HOLE_Y)))
            low = high = y
    plane = gdstk.rectangle((-PLANE_MARGIN, base + PLANE_LOW), (MATRIX_WIDTH + PLANE_MARGIN, base + PLANE_HIGH))
    for polygon in gdstk.boolean(plane, cuts, "not", layer=METAL3[0], datatype=METAL3[1]):
        cell.add(polygon)
    return len(slots), pitch


def build():
    """Draw the cell array and write its GDS."""
    print("cell_array: drawing kit PCells", flush=True)
    pcells = make_pcells()
    parts = make_parts(pcells)
    switch, switch_geometry = make_switch(pcells)
    binary_switches = {bit: make_switch(pcells, device, rtz, f"switch_pair_b{bit}")
                       for bit, (device, rtz) in BINARY_SWITCHES.items()}
    slots = assign_slots()
    check_centroids(slots)

    library = gdstk.Library("maitrim", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("cell_array")

    # Place the switch pairs
    nets = SWITCH_ORDER
    switch_x0 = (MATRIX_WIDTH - len(nets) * SWITCH_PITCH) / 2 + \
        (SWITCH_PITCH - switch_geometry["width"]) / 2
    track_x, s_y = {}, {}
    devices = 0
    for index, net in enumerate(nets):
        x = switch_x0 + index * SWITCH_PITCH
        cell, geometry = binary_switches[int(net[2:])] if net.startswith("DB") else (switch, switch_geometry)
        top.add(gdstk.Reference(cell, (x, SWITCH_Y)))
        devices += geometry["fingers"]
        track_x[net] = x + geometry["s_x"]
        s_y[net] = geometry["s_y"]
        gate = "GPB" if net.startswith("DB") else "GP"
        number = net[2:] if net.startswith("DB") else net[1:]
        pin_y = SWITCH_Y - 0.52 - GATE_WIRE_LENGTH + 0.2
        label(top, METAL2, f"{gate}{number}", x + geometry["gates"][0], pin_y)
        label(top, METAL2, f"{gate.replace('P', 'N')}{number}", x + geometry["gates"][1], pin_y)
    print(f"  switch row: {len(nets)} pairs at {SWITCH_PITCH} um pitch, strips based at {SWITCH_Y:.2f} um", flush=True)

    # Stop if a binary pair's RTZ devices reach the lines drawn for the unit's
    tallest = max(geometry["return_top"] for _, geometry in binary_switches.values())
    if tallest > switch_geometry["return_top"]:
        sys.exit(f"a binary pair's RTZ devices end at {tallest:.2f} um, above the unit pair's")

    # Place Metal4 shields midway between the S lines, and an AVSS grid line over every other one
    lines = sorted(track_x.values())
    shields = [(a + b) / 2 for a, b in zip(lines, lines[1:])]
    grid = shields[::2]

    # Draw the ISO line under the strips, and the RZ and AVDD lines and the output buses above them
    bus_x0 = switch_x0 - 0.5
    bus_x1 = switch_x0 + (len(nets) - 1) * SWITCH_PITCH + switch_geometry["width"] + 0.5
    for layer, name, (low, high) in ((METAL3, "ISO", ISO_LINE), (METAL3, "RZ", RZ_LINE),
                                     (METAL2, "AVDD", AVDD_LINE), (METAL2, "OUTP", OUTP_BUS),
                                     (METAL2, "OUTN", OUTN_BUS)):
        rect(top, layer, bus_x0, SWITCH_Y + low, bus_x1, SWITCH_Y + high)
        label(top, layer, name, bus_x0 + 0.5, SWITCH_Y + (low + high) / 2)

    # Place parts in the matrix with its dummy ring, and list the drains of each row
    unit_cell, unit_geometry, _ = parts["unit"]
    binary_cell, binary_geometry, binary_spans = parts["binary"]
    dummy_cell = parts["dummy"][0]
    dummies = 0
    row_tracks = {}
    for row in range(ROWS + 2):
        y = row * SLOT_PITCH_Y
        for column in range(COLUMNS + 2):
            x = column * SLOT_PITCH_X + PART_OFFSET_X
            slot = (column - 1, row - 1)
            if slot not in slots:
                top.add(gdstk.Reference(dummy_cell, (x, y)))
                dummies += 1
                devices += 2
                continue
            net, _ = slots[slot]
            if net == "BSTACK":
                top.add(gdstk.Reference(binary_cell, (x, y)))
                devices += 6
                drains = [("DB2", binary_spans[0]), ("DB1", binary_spans[1]),
                          ("DB0", binary_spans[2])]
                drain_x = binary_geometry["drain_x"]
            else:
                top.add(gdstk.Reference(unit_cell, (x, y)))
                devices += 2
                drains = [(net, (0.0, DEVICES["source"][0]))]
                drain_x = unit_geometry["drain_x"]
            for drain_net, (low, high) in drains:
                row_tracks.setdefault(row, []).append(
                    {"net": drain_net, "xd": x + drain_x, "xs": track_x[drain_net],
                     "low": max(SLOT_LOW, low + PAD), "high": min(SLOT_HIGH, high - PAD)})

        # Draw the row's buses and substrate tap
        tap_row(top, y + TAP_BOTTOM, AVSS_LEFT[0], AVSS_RIGHT[1], grid)
        part_top = DEVICES["source"][0]
        rect(top, METAL2, VBN_LEFT[0], y + part_top + 0.34, MATRIX_WIDTH, y + part_top + 0.70)
        rect(top, METAL2, 0.0, y - 0.70, VCASN_RIGHT[1], y - 0.34)
        for index in range(2):
            square(top, VIA2, VBN_LEFT[0] + 0.3 + 0.45 * index, y + part_top + 0.52, VIA / 2)
            square(top, VIA2, VCASN_RIGHT[0] + 0.3 + 0.45 * index, y - 0.52, VIA / 2)

    # Route each row's drains to their S lines
    for row, tracks in sorted(row_tracks.items()):
        count, pitch = route_row(top, row * SLOT_PITCH_Y, tracks, shields, grid)
        print(f"  row {row}: {len(tracks)} drains in {count} slots at {pitch:.2f} um", flush=True)

    # Keep the switch row tap on Metal1, under the gate wires
    tap_row(top, SWITCH_Y - 1.90, AVSS_LEFT[0], AVSS_RIGHT[1], [])
    print(f"  matrix: {(COLUMNS + 2) * (ROWS + 2)} slots, {dummies} dummy parts", flush=True)
    print(f"  drawn transistor fingers: {devices} (limit 700)", flush=True)
    if devices > 700:
        sys.exit("too many devices for the simulated array")

    # Run the unit S lines to the top part row, the binary ones to their highest drain
    # Every unit line has the same length, so that the units' S wiring matches.
    matrix_top = (ROWS + 1) * SLOT_PITCH_Y + DEVICES["source"][0]
    unit_top = ROWS * SLOT_PITCH_Y + SLOT_HIGH + TRACK_END
    s_top = {}
    for tracks in row_tracks.values():
        for track in tracks:
            s_top[track["net"]] = max(s_top.get(track["net"], -math.inf), track["y"] + TRACK_END)
    for net, x in track_x.items():
        bottom = SWITCH_Y + s_y[net] - PAD
        if net.startswith("DB"):
            end = s_top.get(net, bottom + TRACK_LENGTH_MIN)
        else:
            end = unit_top
        rect(top, METAL4, x - S_LINE_WIDTH / 2, bottom, x + S_LINE_WIDTH / 2, end)

    # Shield every S line from its neighbours with Metal4 AVSS lines
    shield_bottom = SWITCH_Y + min(s_y.values()) - 0.5
    for x in shields:
        rect(top, METAL4, x - SHIELD_WIDTH / 2, shield_bottom, x + SHIELD_WIDTH / 2, unit_top + 0.5)

    # Draw the AVSS, VBN and VCASN straps
    bottom = SWITCH_Y - 2.0
    rect(top, METAL2, AVSS_LEFT[0], bottom, AVSS_LEFT[1], matrix_top + 1.0)
    rect(top, METAL2, AVSS_RIGHT[0], bottom, AVSS_RIGHT[1], matrix_top + 1.0)
    rect(top, METAL3, VBN_LEFT[0], -1.0, VBN_LEFT[1], matrix_top + 1.0)
    rect(top, METAL3, VCASN_RIGHT[0], -1.0, VCASN_RIGHT[1], matrix_top + 1.0)
    label(top, METAL2, "AVSS", sum(AVSS_LEFT) / 2, bottom + 0.5)
    label(top, METAL3, "VBN", sum(VBN_LEFT) / 2, -0.5)
    label(top, METAL3, "VCASN", sum(VCASN_RIGHT) / 2, -0.5)

    # Run the AVSS grid over the matrix, between the S lines, into the ring
    ring_top = matrix_top + 1.0
    avss_ring(top, grid, bottom, ring_top)

    # Pin AVSS along the ring
    middle_x = (RING_LEFT[0] + RING_RIGHT[1]) / 2
    middle_y = (bottom + ring_top) / 2
    pins = [(sum(RING_LEFT) / 2, y) for y in (bottom + 1.5, middle_y, ring_top - 1.5)]
    pins += [(sum(RING_RIGHT) / 2, y) for y in (bottom + 1.5, middle_y, ring_top - 1.5)]
    pins += [(middle_x, sum(RING_BOTTOM) / 2), (middle_x, ring_top - RING_TOP_WIDTH / 2)]
    for x, y in pins:
        label(top, METAL5, "AVSS", x, y)

    # Label the return tap for the bias mirror at the sources' centroid
    # The bias mirror's AVSS must reach the array here alone, by its own line, so
    # that its diode sees the sources' ground and not the drop to the pins.
    centroid_x = MATRIX_WIDTH / 2
    tap_x = min(grid, key=lambda x: abs(x - centroid_x))
    tap_y = (ROWS // 2 + 1) * SLOT_PITCH_Y + TAP_BOTTOM + 0.15
    label(top, METAL5, "AVSS", tap_x, tap_y)
    print(f"  AVSS: {len(pins) + 1} edge pins, return tap at ({tap_x:.2f}, {tap_y:.2f}) um", flush=True)

    # Cover every device with one thick-oxide region
    rect(top, THICKGATEOX, -1.0, SWITCH_Y - 1.0, MATRIX_WIDTH + 1.0, matrix_top + 2.0)

    # Collect the cells that the array uses
    # The switch pairs copy their PCells' shapes, so those PCells stay out of the file.
    library.add(top, *top.dependencies(True))

    # Write the GDS under a private name and move it into place
    # A build running beside this one must never read half a file.
    os.makedirs(os.path.dirname(GDS_PATH), exist_ok=True)
    partial = f"{GDS_PATH}.{os.getpid()}"
    library.write_gds(partial)
    os.replace(partial, GDS_PATH)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"  wrote {GDS_PATH}: {x1 - x0:.1f} um x {y1 - y0:.1f} um", flush=True)
    return top


# Layout picture

def write_png(path, image):
    """Write an RGB array as a PNG with zlib alone."""
    height, width, _ = image.shape
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(height))

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
    partial = f"{path}.{os.getpid()}"
    with open(partial, "wb") as handle:
        handle.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) +
                     chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))
    os.replace(partial, path)


def draw_picture(top):
    """Rasterise the main layers at a few pixels a micrometre."""
    colours = [(ACTIV, (60, 170, 60), 0.8), (PSD, (200, 200, 60), 0.5), (GATPOLY, (200, 50, 50), 0.8),
               (METAL1, (60, 90, 220), 0.45), (METAL2, (150, 150, 150), 0.45),
               (METAL3, (220, 140, 40), 0.15), (METAL4, (170, 60, 200), 0.5),
               (METAL5, (40, 40, 40), 0.2)]
    (x0, y0), (x1, y1) = top.bounding_box()
    scale = 4.0
    width = int((x1 - x0) * scale) + 1
    height = int((y1 - y0) * scale) + 1
    image = numpy.full((height, width, 3), 255.0)
    flat = top.copy("flat").flatten()
    for layer, colour, alpha in colours:
        mask = numpy.zeros((height, width), dtype=bool)
        for polygon in flat.polygons:
            if (polygon.layer, polygon.datatype) != layer:
                continue
            (a, b), (c, d) = polygon.bounding_box()
            i0, i1 = int((a - x0) * scale), int(math.ceil((c - x0) * scale))
            j0, j1 = int((y1 - d) * scale), int(math.ceil((y1 - b) * scale))
            mask[j0:j1, i0:i1] = True
        image[mask] = image[mask] * (1 - alpha) + numpy.array(colour) * alpha
    os.makedirs(os.path.dirname(PNG_PATH), exist_ok=True)
    write_png(PNG_PATH, image.astype(numpy.uint8))
    size = os.path.getsize(PNG_PATH) // 1024
    print(f"  wrote {PNG_PATH}: {width} x {height} px, {size} kB", flush=True)


if __name__ == "__main__":
    top = build()
    draw_picture(top)
