"""Merged shapes of a built GDS's top cell, layer by layer, through KLayout."""


def read_regions(gds, layers):
    """The merged region of each (layer, datatype), and the database unit in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    regions = [db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged() for layer in layers]
    return regions, layout.dbu
