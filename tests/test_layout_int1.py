# ------------------------------------------------------------------
# test_layout_int1.py  Placement transforms of the int1 layout
# ------------------------------------------------------------------
import gdstk
import pytest

from layout import int1, kit


def leaf():
    cell = gdstk.Cell("leaf")
    kit.rect(cell, "met3", 1.0, 2.0, 4.0, 3.0)
    kit.rect(cell, "met3", -2.0, -1.0, -1.5, 5.0)
    cell.add(gdstk.Label("A", (2.0, 2.5), layer=kit.LABEL["met3"][0], texttype=kit.LABEL["met3"][1]))
    return cell


@pytest.mark.parametrize("mirror_x, flip_y", [(False, False), (True, False), (False, True), (True, True)])
def test_port_shapes_follow_the_reference(mirror_x, flip_y):
    placed = int1.Placed(leaf(), (10.0, -20.0), mirror_x=mirror_x, flip_y=flip_y)
    top = gdstk.Cell("top")
    top.add(placed.reference())
    drawn = sorted(tuple(round(v, 6) for corner in p.bounding_box() for v in corner)
                   for p in top.get_polygons())
    assert sorted(tuple(round(v, 6) for v in box) for box in placed.shapes("met3")) == drawn
    assert tuple(round(v, 6) for v in placed.bounds()) == tuple(round(v, 6) for corner in
                                                                 top.bounding_box() for v in corner)


def test_port_is_the_shape_under_its_label():
    placed = int1.Placed(leaf(), (0.0, 0.0), mirror_x=True)
    layer, box = placed.ports["A"]
    assert layer == "met3"
    assert box == pytest.approx((-4.0, 2.0, -1.0, 3.0))


def test_label_on_no_shape_fails():
    cell = leaf()
    cell.add(gdstk.Label("B", (30.0, 30.0), layer=kit.LABEL["met3"][0], texttype=kit.LABEL["met3"][1]))
    with pytest.raises(RuntimeError, match="no shape under the label B"):
        int1.Placed(cell)
