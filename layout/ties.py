import sys

import klayout.db as db
import numpy

LAYERS = {"active": (1, 0), "contact": (6, 0), "psd": (14, 0), "nwell": (31, 0)}
LIMIT = 20.0
STEP = 0.025


class LayoutError(Exception):
    pass


def regions(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name] = region.merged()
    return found, layout.dbu


def rectangles(region, dbu):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            boxes.append((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))
    return numpy.array(boxes, dtype=float).reshape(-1, 4)


# samples every rectangle of the diffusion on a grid that includes its edges and corners
def samples(boxes):
    points = []
    for left, bottom, right, top in boxes:
        xs = numpy.linspace(left, right, max(2, int(numpy.ceil((right - left) / STEP)) + 1))
        ys = numpy.linspace(bottom, top, max(2, int(numpy.ceil((top - bottom) / STEP)) + 1))
        grid_x, grid_y = numpy.meshgrid(xs, ys)
        points.append(numpy.column_stack([grid_x.ravel(), grid_y.ravel()]))
    return numpy.concatenate(points)


def worst_distance(diffusion, ties):
    if len(diffusion) == 0:
        raise LayoutError("no diffusion to measure")
    if len(ties) == 0:
        raise LayoutError("no tie to measure against")
    points = samples(diffusion)
    nearest = numpy.empty(len(points))
    for start in range(0, len(points), 20000):
        chunk = points[start:start + 20000]
        dx = numpy.maximum(numpy.maximum(ties[None, :, 0] - chunk[:, None, 0], 0.0), chunk[:, None, 0] - ties[None, :, 2])
        dy = numpy.maximum(numpy.maximum(ties[None, :, 1] - chunk[:, None, 1], 0.0), chunk[:, None, 1] - ties[None, :, 3])
        nearest[start:start + 20000] = numpy.hypot(dx, dy).min(axis=1)
    index = int(numpy.argmax(nearest))
    return float(nearest[index]), tuple(points[index])


def measure(path):
    layers, dbu = regions(path)
    active, contact, psd, nwell = layers["active"], layers["contact"], layers["psd"], layers["nwell"]
    n_plus, p_plus = active - psd, active & psd
    substrate_ties = (p_plus - nwell).interacting(contact)
    well_ties = (n_plus & nwell).interacting(contact)
    return {
        "n+ in pwell to substrate tie": worst_distance(rectangles(n_plus - nwell, dbu), rectangles(substrate_ties, dbu)),
        "p+ in nwell to well tie": worst_distance(rectangles(p_plus & nwell, dbu), rectangles(well_ties, dbu)),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: ties.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        figures = measure(arguments[0])
    except (LayoutError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    failed = False
    for name, (distance, (x, y)) in figures.items():
        verdict = "ok" if distance <= LIMIT else "over"
        failed |= distance > LIMIT
        print(f"{name}: worst {distance:.2f} um at ({x:.2f}, {y:.2f}), limit {LIMIT:.0f} um, {verdict}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
