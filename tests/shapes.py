import klayout.db as db


def walk(cell):
    """Every point of every shape in cell and its subcells, in the top cell's database units."""
    assert cell.layout.dbu == 0.001
    for index in cell.layout.layer_indexes():
        layer = cell.layout.get_info(index).to_s()
        shapes = cell.cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                text = shape.text.transformed(trans)
                yield layer, db.Point(text.x, text.y)
            else:
                polygon = shape.polygon.transformed(trans)
                yield from ((layer, point) for point in polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    yield from ((layer, point) for point in polygon.each_point_hole(hole))
            shapes.next()


def off_grid(cell, grid=5):
    points = list(walk(cell))
    assert points, f"{cell.name} has no shapes"
    return [(layer, point.to_s()) for layer, point in points if point.x % grid or point.y % grid]


def device_lines(cell):
    return [line for line in cell.netlist().splitlines() if "sky130_fd_pr__" in line]
