# ------------------------------------------------------------------
# test_tables.py  Short table runs, netlist parsing and cell choice
# ------------------------------------------------------------------
import csv

import pytest

from sevdel import tables


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_one_point_gmid(tmp_path):
    paths = tables.gmid_tables("tt", tmp_path, tmp_path / "work", devices=["nfet_01v8"],
                               vgs_start=0.9, vgs_stop=0.9, vgs_step=0.01)
    assert [path.name for path in paths] == ["gmid_nfet_01v8_tt.csv"]
    rows = read_csv(paths[0])
    assert [float(row["l_um"]) for row in rows] == [0.15, 0.5, 1.0, 2.0]

    # Operating point of W = 5 um, L = 0.15 um at VGS = VDS = 0.9 V, tt 27 C
    short = rows[0]
    assert float(short["vgs_v"]) == pytest.approx(0.9)
    assert float(short["id_a"]) == pytest.approx(2.322e-4, rel=0.01)
    assert float(short["gm_id_per_v"]) == pytest.approx(1.7885e-3 / 2.322e-4, rel=0.01)
    assert float(short["id_w_a_per_um"]) == pytest.approx(2.322e-4 / 5, rel=0.01)
    assert float(short["gm_gds"]) == pytest.approx(1.7885e-3 / 1.01514e-4, rel=0.01)
    assert float(short["ft_hz"]) == pytest.approx(1.7885e-3 / (2 * 3.14159 * 3.91225e-15),
                                                  rel=0.01)

    # Longer channels carry less current at the same bias
    currents = [float(row["id_a"]) for row in rows]
    assert currents == sorted(currents, reverse=True)


def test_one_load_delay(tmp_path):
    arcs = [("inv_1", "A", {}, "Y", True)]
    path = tables.delay_table("tt", tmp_path, tmp_path / "work", arcs=arcs, flops=(),
                              loads=(10,))
    (row,) = read_csv(path)
    assert (row["cell"], row["arc"], row["load_ff"]) == ("inv_1", "A->Y", "10")

    # The single PMOS pulls up slower than the NMOS pulls down
    rise, fall = float(row["tpd_out_rise_ps"]), float(row["tpd_out_fall_ps"])
    assert 30 < fall < rise < 300
    assert float(row["out_rise_10_90_ps"]) > float(row["out_fall_90_10_ps"]) > 10


def test_second_output_and_flop_without_reset(tmp_path):
    arcs = [("fa_1", "A", {"B": 1, "CIN": 0, "SUM": None}, "COUT", False)]
    path = tables.delay_table("tt", tmp_path, tmp_path / "work", arcs=arcs, flops=["dfxtp_1"],
                              loads=(10,))
    carry, flop = read_csv(path)
    assert (carry["cell"], carry["arc"]) == ("fa_1", "A->COUT")
    assert (flop["cell"], flop["arc"]) == ("dfxtp_1", "CLK->Q")
    for row in (carry, flop):
        assert 50 < float(row["tpd_out_rise_ps"]) < 600
        assert 50 < float(row["tpd_out_fall_ps"]) < 600


def test_missing_latch_is_a_clear_error(tmp_path):
    with pytest.raises(tables.TableError, match="latch table needs"):
        tables.latch_table("tt", tmp_path, tmp_path / "work", latch_spice=tmp_path / "none.spice")


def test_wrong_pins_are_caught(tmp_path):
    arcs = [("nand2_1", "A", {}, "Y", True)]
    with pytest.raises(tables.TableError, match="pins"):
        tables.delay_table("tt", tmp_path, tmp_path / "work", arcs=arcs, flops=(), loads=(10,))


def test_command_line_rejects_unknown_table(capsys):
    with pytest.raises(SystemExit):
        tables.main(["--tables", "gmid,noise"])
    assert "unknown table" in capsys.readouterr().err


NETLIST = """* title
.subckt top A Y
* Xold A Y sky130_fd_sc_hd__dlygate4sd3_1
xa A n1 VSS VSS VDDD VDDD
+ Y sky130_fd_sc_hd__inv_1 $ continued
XB n1 VSS VSS VDDD VDDD n2 SKY130_FD_SC_HD__BUF_4 m=2
xc n2 n3 local params: w=1
xd n3 n4 sky130_fd_sc_hd__fa_1 ; adder
.ends top
"""


def test_kit_instances():
    assert tables.kit_instances(NETLIST) == {"inv_1", "buf_4", "fa_1"}


@pytest.mark.parametrize("text", ["+ A Y sky130_fd_sc_hd__inv_1\n",
                                  "xa sky130_fd_sc_hd__inv_1\n",
                                  "xa A Y sky130_fd_sc_hd__\n",
                                  "xa A Y sky130_fd_sc_hd__inv-1\n"])
def test_garbled_instances_fail(text):
    with pytest.raises(tables.TableError):
        tables.kit_instances(text)


def test_cell_selection():
    arcs = [("inv_1", "A", {}, "Y", True), ("buf_1", "A", {}, "X", False)]
    flops = {"dfxtp_1": {"CLK": "clk", "D": "d"}}
    used = {"inv_1": ["a.spice"], "dfxtp_1": ["b.spice"], "decap_4": ["a.spice"]}
    chosen, chosen_flops, notes = tables.select_arcs(used, arcs, flops)
    assert chosen == arcs[:1] and chosen_flops == ["dfxtp_1"]
    assert notes == ["decap_4 left out, it has no input-to-output arc",
                     "buf_1 left out, no netlist in spice/ instantiates it"]

    # A used cell without arcs, and a name the kit does not have
    with pytest.raises(tables.TableError, match="no arcs defined for nand2_1"):
        tables.select_arcs(dict(used, nand2_1=["c.spice"]), arcs, flops)
    with pytest.raises(tables.TableError, match="not found"):
        tables.select_arcs(dict(used, nocell_1=["c.spice"]), arcs, flops)


def test_design_cells_have_arcs():
    # The flip-flops are the project's own (gdffr), so no kit flop is used
    arcs, flops, _ = tables.select_arcs(tables.design_cells())
    assert arcs and flops == []
