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


def test_track_is_lengthened_only_where_it_ends_short():
    track = ("met3", (0.0, 1.0, 10.0, 1.6))
    inside = gdstk.Cell("inside")
    assert int1.reach(inside, track, 5.0) == pytest.approx(1.3)
    assert not inside.polygons
    for x, edge in ((12.0, 12.4), (-3.0, -3.4)):
        cell = gdstk.Cell("short")
        int1.reach(cell, track, x)
        (x0, y0), (x1, y1) = cell.polygons[0].bounding_box()
        assert (y0, y1) == pytest.approx((1.0, 1.6))
        assert edge in (pytest.approx(x0), pytest.approx(x1))
        assert x0 < (0.0 if x < 0 else 10.0) < x1
