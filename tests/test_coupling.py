import pytest

from oshcyc import coupling
from oshcyc.measure import MeasureError

PORTS = ("a_tp_p a_tp_n a_cs_p a_cs_n a_cf_p a_cf_n b_tp_p b_tp_n b_cs_p b_cs_n sp sn amp_outp amp_outn outp outn "
         "vctrl vcm vdd vss")
UNITS = """X1 b_tp_p b_cs_p cap_cmim l=12.86u w=12.86u
X2 b_tp_p outp cap_cmim l=12.86u w=12.86u
X3 b_tp_n b_cs_n cap_cmim l=12.86u w=12.86u
X4 b_tp_n outn cap_cmim l=12.86u w=12.86u
"""


def netlist(tmp_path, body, units=UNITS, ports=PORTS):
    path = tmp_path / "mdac_core.spice"
    path.write_text(f"* extracted\n.subckt mdac_core {ports}\n{units}{body}.ends mdac_core\n")
    return path


def test_cross_coupling_read_in_ff(tmp_path):
    path = netlist(tmp_path, "C1 a_tp_p outn 0.25f\nC2 vss a_tp_p 3e-14\nC3 outp b_tp_n 4e-17\n")
    values = coupling.figures(path)
    assert values["a_tp_p_outn_ff"] == pytest.approx(0.25)
    assert values["b_tp_n_outp_ff"] == pytest.approx(0.04)
    assert values["a_tp_n_outp_ff"] == 0
    assert values["coupling_ff"] == pytest.approx(0.25)


def test_op_amp_summing_node_to_op_amp_output(tmp_path):
    path = netlist(tmp_path, "C1 amp_outn sp 0.12f\nC2 sn amp_outp 0.03f\nC3 sp outp 0.02f\n")
    values = coupling.figures(path)
    assert values["sp_amp_outn_ff"] == pytest.approx(0.12)
    assert values["sn_amp_outp_ff"] == pytest.approx(0.03)
    assert values["sp_outp_ff"] == pytest.approx(0.02)
    assert values["coupling_ff"] == pytest.approx(0.12)


@pytest.mark.parametrize("first, second", [(0.3, 0.07), (0.07, 0.3)])
def test_worst_in_both_orders(tmp_path, first, second):
    path = netlist(tmp_path, f"C1 a_tp_n outp {first}f\nC2 b_tp_p outn {second}f\n")
    assert coupling.figures(path)["coupling_ff"] == pytest.approx(0.3)


def test_own_pair_less_the_same_units_on_cs(tmp_path):
    path = netlist(tmp_path, "C1 b_tp_p outp 2.6f\nC2 b_tp_p b_cs_p 2.45f\nC3 b_tp_n outn 1f\nC4 b_tp_n b_cs_n 1f\n")
    values = coupling.figures(path)
    assert values["b_tp_p_outp_ff"] == pytest.approx(0.15)
    assert values["b_tp_n_outn_ff"] == pytest.approx(0)
    assert values["coupling_ff"] == pytest.approx(0.15)


def test_parallel_capacitors_add(tmp_path):
    path = netlist(tmp_path, "C1 a_tp_p outp 0.05f\nC2 outp a_tp_p 0.06f\n")
    assert coupling.figures(path)["a_tp_p_outp_ff"] == pytest.approx(0.11)


def test_unequal_units_fail(tmp_path):
    units = UNITS + "X5 b_tp_p outp cap_cmim l=12.86u w=12.86u\n"
    with pytest.raises(MeasureError):
        coupling.figures(netlist(tmp_path, "C1 b_tp_p outp 2f\n", units=units))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        coupling.figures(tmp_path / "none.spice")


@pytest.mark.parametrize("body", ["", "C1 a_tp_p outp\n", "C1 a_tp_p outp 1x5f\n"])
def test_garbled_netlist_fails(tmp_path, body):
    with pytest.raises(MeasureError):
        coupling.figures(netlist(tmp_path, body))


@pytest.mark.parametrize("port", [" outn", " amp_outp", " sn"])
def test_missing_port_fails(tmp_path, port):
    with pytest.raises(MeasureError):
        coupling.figures(netlist(tmp_path, "C1 a_tp_p vss 1f\n", ports=PORTS.replace(port, "")))


def test_other_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt opamp a b\nC1 a b 1f\n.ends opamp\n")
    with pytest.raises(MeasureError):
        coupling.figures(path)
