# ------------------------------------------------------------------
# test_layout_kit.py  Via arrays of the layout primitives
# ------------------------------------------------------------------
import gdstk
import pytest

from layout import kit


def shapes(cell, name):
    layer, datatype = kit.LAYER[name]
    return [p.bounding_box() for p in cell.polygons if p.layer == layer and p.datatype == datatype]


@pytest.mark.parametrize("bottom, cut, spacing", [("li1", "mcon", 0.19), ("met1", "via", 0.17)])
def test_cut_arrays_keep_their_spacing(bottom, cut, spacing):
    upper = kit.METALS[kit.METALS.index(bottom) + 1]
    for pitch in (None, 0.1):
        cell = gdstk.Cell("t")
        kit.via_stack(cell, bottom, upper, 1.0, 2.0, columns=3, pitch=pitch)
        cuts = sorted(shapes(cell, cut))
        assert len(cuts) == 3
        gaps = [b[0][0] - a[1][0] for a, b in zip(cuts, cuts[1:])]
        assert min(gaps) >= spacing - 1e-9


def test_pads_are_on_grid_and_meet_minimum_area():
    cell = gdstk.Cell("t")
    kit.via_stack(cell, "met2", "met4", 0.0123, 0.0, rows=1)
    for name in ("met3", "met4"):
        (x0, y0), (x1, y1) = shapes(cell, name)[0]
        assert (x1 - x0) * (y1 - y0) >= kit.MIN_AREA[name] - 1e-9
        for edge in (x1 - x0, y1 - y0):
            assert abs(edge / kit.GRID - round(edge / kit.GRID)) < 1e-6


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        kit.rect(gdstk.Cell("t"), "nokit_metal", 0, 0, 1, 1)
