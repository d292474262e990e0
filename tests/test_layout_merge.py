# ------------------------------------------------------------------
# test_layout_merge.py  Merging the parallel fingers of an extraction
# ------------------------------------------------------------------
import pytest

from layout import merge

NFET = "sky130_fd_pr__nfet_01v8"

# Three fingers of one device, the middle one drawn with drain and source
# the other way, a finger of another width, a shorted dummy and a wire cap.
EXTRACTED = f"""* test, extracted by Magic
.subckt test VDD VSS A Y
X0 Y A VSS VSS {NFET} ad=0.3 pd=2 as=0.9 ps=6 w=2 l=0.5
X1 VSS A Y VSS {NFET} ad=0.2 pd=1.5 as=0.1 ps=0.5 w=2 l=0.5
X2 Y A VSS VSS {NFET} ad=0.6 pd=4 as=0.3 ps=2 w=2 l=0.5
X3 Y A VSS VSS {NFET} ad=0.15 pd=1 as=0.15 ps=1 w=1 l=0.5
X4 VSS VSS VSS VSS {NFET} ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.5
Cw0 A VSS 1.5e-15
.ends
"""


def transistors(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def params(line):
    return dict(word.split("=") for word in line.split()[6:])


def test_fingers_merge_into_one_multiplied_device():
    text, summary = merge.merge(EXTRACTED)
    fets = transistors(text)
    assert sorted(fets) == ["X0", "X3"]
    wide = params(fets["X0"])
    assert (wide["m"], wide["mult"], wide["w"], wide["l"]) == ("3", "3", "2", "0.5")
    # Drain VSS and source Y after sorting, so the areas and perimeters of
    # X0 and X2, drawn with drain Y, change places; each net keeps its total
    assert fets["X0"].split()[1:5] == ["VSS", "A", "Y", "VSS"]
    assert float(wide["ad"]) == pytest.approx((0.9 + 0.2 + 0.3) / 3, rel=1e-5)
    assert float(wide["as"]) == pytest.approx((0.3 + 0.1 + 0.6) / 3, rel=1e-5)
    assert float(wide["pd"]) == pytest.approx((6 + 1.5 + 2) / 3, rel=1e-5)
    assert float(wide["ps"]) == pytest.approx((2 + 0.5 + 4) / 3, rel=1e-5)
    assert summary == ["test: 4 fingers merged into 2 transistors, 1 shorted dummies dropped"]


def test_single_device_and_wiring_are_kept_as_written():
    text, _ = merge.merge(EXTRACTED)
    narrow = params(transistors(text)["X3"])
    assert "m" not in narrow and narrow["w"] == "1"
    assert "Cw0 A VSS 1.5e-15" in text.splitlines()


def test_continuation_lines_are_joined():
    text, _ = merge.merge(EXTRACTED.replace(" w=2 l=0.5\nX1", "\n+ w=2 l=0.5\nX1"))
    assert params(transistors(text)["X0"])["m"] == "3"


@pytest.mark.parametrize("bad", [
    EXTRACTED.replace(".ends\n", ""),                   # no .ends
    EXTRACTED.replace(" w=1 l=0.5", " w=1"),            # no length
    EXTRACTED.replace(" w=1 l=0.5", " w=1 l=0.5 m=2"),  # already multiplied
    EXTRACTED.replace(" w=1 l=0.5", " w=1 l 0.5"),      # garbled parameter
    "* nothing here\n",                                 # no subcircuit
])
def test_garbled_netlist_fails(bad):
    with pytest.raises(ValueError):
        merge.merge(bad)


def test_missing_file_fails(tmp_path):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
