import klayout.db as db

# diffusion and tap count as one layer, as the kit's own cells mix them
LAYERS = {"diffusion": [(65, 20), (65, 44)], "poly": [(66, 20)], "met1": [(68, 20)]}
TURNS = [db.Trans(rotation, mirror, 0, 0) for mirror in (False, True) for rotation in range(4)]


def drawing(layout, cell_name):
    cell = layout.cell(cell_name)
    assert cell is not None, f"no cell {cell_name}"
    regions = {}
    for name, pairs in LAYERS.items():
        region = db.Region()
        for layer, datatype in pairs:
            index = layout.find_layer(layer, datatype)
            if index is not None:
                region += db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def normalised(regions, trans):
    moved = {name: region.transformed(trans) for name, region in regions.items()}
    box = db.Box()
    for region in moved.values():
        box += region.bbox()
    shift = db.Trans(-box.left, -box.bottom)
    return {name: region.transformed(shift) for name, region in moved.items()}


def same_drawing(first, second):
    """True when the two drawings match in diffusion, poly and met1 under some move and turn."""
    reference = normalised(first, db.Trans())
    for trans in TURNS:
        other = normalised(second, trans)
        if all((reference[name] ^ other[name]).is_empty() for name in LAYERS):
            return True
    return False
