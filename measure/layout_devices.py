"""Device list of a drawn SKY130 cell: $PYTHON_EXE measure/layout_devices.py GDS [CELL]"""

import sys

import klayout.db as db

# GDS layer and datatype
DRAWN = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "lvtn": (125, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
MIM_MODEL = "cap_mim_m3_1"

# a probe this far outside a gate lands on its source or drain, in um
STEP = 0.01


def read_cell(path, name):
    layout = db.Layout()
    layout.read(path)
    if name:
        if not layout.has_cell(name):
            raise SystemExit(f"{path}: no cell {name}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def extract(layout, cell):
    """Connectivity of the flattened cell, with the regions that the device search needs."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for name, (number, datatype) in DRAWN.items():
        layers[name] = l2n.make_layer(layout.layer(number, datatype), name)
    texts = {name: l2n.make_text_layer(layout.layer(*spec), name + "_label") for name, spec in LABELS.items()}

    gate = layers["diff"] & layers["poly"]
    source_drain = layers["diff"] - layers["poly"]
    l2n.register(source_drain, "source_drain")
    # A via3 on the MIM layer reaches the top plate, elsewhere metal 3.
    top_via = layers["via3"] & layers["capm"]
    plain_via = layers["via3"] - layers["capm"]
    l2n.register(top_via, "top_via")
    l2n.register(plain_via, "plain_via")

    stack = [
        ("source_drain", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"), ("li", "mcon"),
        ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"), ("met2", "via2"), ("via2", "met3"),
    ]
    regions = dict(layers, source_drain=source_drain)
    for name in ("source_drain", "tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "met4", "capm"):
        l2n.connect(regions[name])
    for lower, upper in stack:
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(layers["met3"], plain_via)
    l2n.connect(plain_via, layers["met4"])
    l2n.connect(layers["capm"], top_via)
    l2n.connect(top_via, layers["met4"])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return l2n, layers, gate, source_drain


def net_name(net):
    if net is None:
        return "-"
    return net.name or f"net{net.cluster_id}"


def mos_model(box, layers):
    probe = db.Region(box)
    kind = "pfet" if not (probe & layers["nwell"]).is_empty() else "nfet"
    flavour = "_lvt" if not (probe & layers["lvtn"]).is_empty() else ""
    return f"{kind}_01v8{flavour}"


def device_lines(layout, cell):
    l2n, layers, gate, source_drain = extract(layout, cell)
    dbu = layout.dbu
    lines = []
    for polygon in gate.each_merged():
        box = polygon.bbox()
        x0, y0, x1, y1 = box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu
        middle = db.DPoint((x0 + x1) / 2, (y0 + y1) / 2)
        gate_net = l2n.probe_net(layers["poly"], middle)
        # poly running up and down: source and drain left and right, else below and above
        sides = [db.DPoint(x0 - STEP, middle.y), db.DPoint(x1 + STEP, middle.y)]
        width, length = y1 - y0, x1 - x0
        if any(l2n.probe_net(source_drain, point) is None for point in sides):
            sides = [db.DPoint(middle.x, y0 - STEP), db.DPoint(middle.x, y1 + STEP)]
            width, length = length, width
        nets = [net_name(l2n.probe_net(source_drain, point)) for point in sides]
        lines.append(
            f"mos {mos_model(box, layers)} {width:.3f} {length:.3f} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} "
            f"{net_name(gate_net)} {nets[0]} {nets[1]}"
        )
    for polygon in layers["capm"].each_merged():
        box = polygon.bbox()
        x0, y0, x1, y1 = box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu
        middle = db.DPoint((x0 + x1) / 2, (y0 + y1) / 2)
        top = l2n.probe_net(layers["capm"], middle)
        bottom = l2n.probe_net(layers["met3"], middle)
        lines.append(
            f"cap {MIM_MODEL} {x1 - x0:.3f} {y1 - y0:.3f} {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} "
            f"- {net_name(top)} {net_name(bottom)}"
        )
    return lines


def main(path, name=None):
    layout, cell = read_cell(path, name)
    for line in device_lines(layout, cell):
        print(line)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: layout_devices.py GDS [CELL]")
    main(*sys.argv[1:])
