"""Device selection, spreads and offsets of the I/Q sensitivity script."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import iq_sensitivity as sens  # noqa: E402

NETLIST = """.subckt nbc_div4 vcc vdd vss ib_cml ib_conv inp inn clk_i clk_q fb tap_i
X3 xci_db xci_ga xci_ts vss sg13_lv_nmos ad=0.68p w=2u l=0.26u pre_layout=0
X4 xci_ts xci_ga xci_db vss sg13_lv_nmos ad=0.38p w=2u l=0.26u pre_layout=0
X5 xci_da xci_gan xci_ts vss sg13_lv_nmos ad=0.68p w=2u l=0.26u pre_layout=0
X7 xci_db xci_da vdd vdd sg13_lv_pmos w=1.5u l=0.26u pre_layout=0
X9 xci_ga xci_vg vss rppd l=7.23u w=0.5u
C1 xci_ga vss 1.5f
Xci_XQ1 vcc i xci_fa vss npn13g2 nx=1
.ends nbc_div4
"""


def cards():
    return sens.devices(NETLIST)


def test_devices_split_nets_model_and_parameters():
    found = {c["name"]: c for c in cards()}
    assert found["X3"]["nets"] == ["xci_db", "xci_ga", "xci_ts", "vss"]
    assert found["X3"]["model"] == "sg13_lv_nmos"
    assert found["X9"]["model"] == "rppd"
    assert found["Xci_XQ1"]["model"] == "npn13g2"
    assert "C1" not in found


def test_select_takes_every_finger_of_a_gate_and_channel():
    chosen = sens.select(cards(), {"model": "nmos", "gate": "xci_ga", "channel": "xci_ts"})
    assert sorted(c["name"] for c in chosen) == ["X3", "X4"]
    assert [c["name"] for c in sens.select(cards(), {"model": "rppd", "nets": ["xci_ga"]})] == ["X9"]
    assert [c["name"] for c in sens.select(cards(), {"name": "xci_xq1"})] == ["Xci_XQ1"]


def test_spreads_follow_the_kit_coefficients():
    pair = sens.select(cards(), {"model": "nmos", "gate": "xci_ga", "channel": "xci_ts"})
    # two fingers of 2 by 0.26 um: 3.9 mV um over sqrt(1.04 um2)
    assert sens.sigma(pair, 27) == pytest.approx(3.9e-3 / math.sqrt(1.04), rel=1e-6)
    mirror = sens.select(cards(), {"model": "pmos", "gate": "xci_da", "channel": "xci_db"})
    assert sens.sigma(mirror, 27) == pytest.approx(2.2e-3 / math.sqrt(0.39), rel=1e-6)
    follower = sens.select(cards(), {"name": "Xci_XQ1"})
    assert sens.sigma(follower, 27) == pytest.approx(2.586e-3, rel=1e-3)
    bias = sens.select(cards(), {"model": "rppd", "nets": ["xci_ga"]})
    # sheet 1.5 % um over sqrt(3.615 um2), width edge 0.01 um / 0.5 um over sqrt(7.23)
    expected = math.sqrt(0.015 ** 2 / 3.615 + 0.02 ** 2 / 7.23 + (0.01 / 7.23) ** 2 / 0.5)
    assert sens.sigma(bias, 27) == pytest.approx(expected, rel=1e-6)


def test_offsets_lower_an_nmos_gate_and_raise_a_pmos_gate():
    chosen = sens.select(cards(), {"model": "nmos", "gate": "xci_ga", "channel": "xci_ts"})
    text = sens.perturbed(NETLIST, chosen, 0.01, "pair")
    assert "X3 xci_db sens_pair_x3 xci_ts vss" in text
    assert "Vsens_pair_X3 xci_ga sens_pair_x3 DC 0.01" in text
    assert text.index("Vsens_pair_X4") < text.index(".ends")
    pmos = sens.select(cards(), {"model": "pmos", "gate": "xci_da", "channel": "xci_db"})
    assert "Vsens_m_X7 xci_da sens_m_x7 DC -0.01" in sens.perturbed(NETLIST, pmos, 0.01, "m")


def test_a_resistor_gets_longer_by_the_share():
    chosen = sens.select(cards(), {"model": "rppd", "nets": ["xci_ga"]})
    text = sens.perturbed(NETLIST, chosen, 0.02, "r")
    assert "X9 xci_ga xci_vg vss rppd l=7.3746e-06 w=0.5u" in text


def test_garbled_input_fails():
    with pytest.raises(sens.SensitivityError):
        sens.spice_number("4um2")
    with pytest.raises(sens.SensitivityError):
        sens.perturbed(NETLIST.replace(".ends nbc_div4", ""), sens.select(cards(), {"name": "Xci_XQ1"}), 0.005, "q")
    missing = [{"name": "X99", "nets": ["a", "b", "c", "d"], "model": "sg13_lv_nmos", "params": [], "line": ""}]
    with pytest.raises(sens.SensitivityError):
        sens.perturbed(NETLIST, missing, 0.01, "x")
    with pytest.raises(sens.SensitivityError):
        sens.sigma([{"name": "X1", "nets": [], "model": "cap_cmim", "params": [], "line": ""}], 27)


def test_hv_devices_take_their_own_coefficients():
    netlist = """.subckt nbc_div4 vcc vss
Xdbm1 dcoa dcs1 dcst vss sg13_hv_nmos w=20u l=2u ng=2 m=1
Xp1 dcoa dcs1 vcc vcc sg13_hv_pmos w=5u l=1u ng=1 m=1
.ends nbc_div4"""
    found = sens.devices(netlist)
    nmos = [c for c in found if c["name"] == "Xdbm1"]
    pmos = [c for c in found if c["name"] == "Xp1"]
    # 7 mV um over sqrt(40 um2), 4.5 mV um over sqrt(5 um2)
    assert sens.sigma(nmos, 27) == pytest.approx(7.0e-3 / math.sqrt(40), rel=1e-6)
    assert sens.sigma(pmos, 27) == pytest.approx(4.5e-3 / math.sqrt(5), rel=1e-6)
    assert "Vsens_p_Xp1 dcs1 sens_p_xp1 DC -0.01" in sens.perturbed(netlist, pmos, 0.01, "p")
    assert "Vsens_n_Xdbm1 dcs1 sens_n_xdbm1 DC 0.01" in sens.perturbed(netlist, nmos, 0.01, "n")
