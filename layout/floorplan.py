import os

import pya

# GDS_DIR, NETLIST_DIR, CHANNEL (spice/woomet_channel.spice) and OUT (the floorplan GDS) come from
# klayout -rd

# PLACEMENT
# The core sits at the bottom left with its pins on its top edge, INT and VREF at the left end and
# the DAC controls at the right. The integrator, the clock generator and the comparator stand in one
# row above it: the integrator over INT, the comparator with INP and INM facing the core. The test
# pairs, whose XS and XR carry DC, stand right of the core with their pins level with its own.
ROW = ["integrator", "clock_gen", "comparator"]
SPACING = 20.0  # um of routing channel between blocks

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("woomet_floorplan")
boxes = {}


def read_block(name):
    source = pya.Layout()
    source.read(os.path.join(GDS_DIR, f"{name}.gds"))
    cell = source.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def place(cell, x, y):
    box = cell.dbbox()
    shift = pya.DTrans(x - box.left, y - box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    boxes[cell.name] = box.transformed(shift)


core = read_block("core")
place(core, 0.0, 0.0)
x = boxes["core"].left
y = boxes["core"].top + SPACING
for name in ROW:
    cell = read_block(name)
    place(cell, x, y)
    x = boxes[name].right + SPACING
pairs = read_block("test_pairs")
place(pairs, boxes["core"].right + SPACING, boxes["core"].top - pairs.dbbox().height())

# CHANNEL NETS
# Each block's ports, in the order of its schematic, against the nets of its instance in the channel.
def logical_lines(path):
    lines = []
    for raw in open(path).read().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


# The channel's wire loads, cwire_NAME NET VSS VALUE in fF
METAL3_FF_PER_UM = 0.087  # 0.4 um metal3 over substrate, Magic's extraction of a 1 mm line
loads = {}
for line in logical_lines(CHANNEL):
    fields = line.split()
    if len(fields) == 4 and fields[0].lower().startswith("cwire_") and fields[3].endswith("f"):
        loads[fields[1].upper()] = float(fields[3][:-1])

nets_of = {}
for line in logical_lines(CHANNEL):
    fields = line.split()
    if fields and fields[0].lower().startswith("x") and fields[-1] in boxes:
        block = fields[-1]
        ports = next(entry.split()[2:] for entry in logical_lines(os.path.join(NETLIST_DIR, f"{block}.spice"))
                     if entry.lower().startswith(f".subckt {block} "))
        nets_of[block] = dict(zip((port.upper() for port in ports), fields[1:-1]))
missing = [name for name in boxes if name not in nets_of]
if missing:
    raise SystemExit(f"floorplan: no instance of {', '.join(missing)} in {CHANNEL}")

# PORT LABELS
# Each net between blocks is estimated as the half perimeter of the box around its labels.
labels = {}
for name, box in boxes.items():
    cell = layout.cell(name)
    offset = pya.DVector(box.left - cell.dbbox().left, box.bottom - cell.dbbox().bottom)
    for layer in layout.layer_indexes():
        for shape in cell.shapes(layer).each(pya.Shapes.STexts):
            port = shape.dtext.string.upper()
            if port not in nets_of[name]:
                continue
            point = shape.dtext.trans.disp + offset
            labels.setdefault(nets_of[name][port], {}).setdefault(name, point)

outline = top.dbbox()
for name, box in boxes.items():
    print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
print(f"floorplan: {outline.width():.1f} x {outline.height():.1f} um, "
      f"{outline.width() * outline.height():.0f} um2")
for net in sorted(labels):
    places = labels[net]
    if len(places) < 2 or net in ("VDD", "VSS"):
        continue
    xs = [point.x for point in places.values()]
    ys = [point.y for point in places.values()]
    length = max(xs) - min(xs) + max(ys) - min(ys)
    print(f"route {net}: {length:.0f} um, {length * METAL3_FF_PER_UM:.0f} fF against the channel's "
          f"{loads.get(net, 'no')} fF, between {', '.join(sorted(places))}")

layout.write(OUT)
