import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import core_caps  # noqa: E402

NETLIST = os.path.join(ROOT, "tests", "cases", "core_caps.spice")


def netlist():
    with open(NETLIST) as handle:
        return handle.read()


def test_bus_and_write_pair_wiring():
    figures = core_caps.wiring_figures(core_caps.read_capacitors(netlist()))
    assert figures["busp_ground_ff"] == pytest.approx(20.0)
    assert figures["busn_ground_ff"] == pytest.approx(21.0)
    assert figures["busp_wire_ff"] == pytest.approx(22.5)
    assert figures["busn_wire_ff"] == pytest.approx(23.0)
    assert figures["bus_mutual_ff"] == pytest.approx(2.0)
    assert figures["inp_wire_ff"] == pytest.approx(19.0)
    assert figures["inn_wire_ff"] == pytest.approx(19.5)
    assert figures["write_mutual_ff"] == pytest.approx(1.0)


def test_hold_nodes():
    figures = core_caps.wiring_figures(core_caps.read_capacitors(netlist()))
    assert figures["node_wire_max_ff"] == pytest.approx(30.5)
    assert figures["node_wire_min_ff"] == pytest.approx(27.0)
    assert figures["node_pn_ff"] == pytest.approx(3.0)


def test_pn_difference_worst_in_either_order():
    capacitors = core_caps.read_capacitors(netlist())
    capacitors["xc5_capp"], capacitors["xc5_capn"] = capacitors["xc5_capn"], capacitors["xc5_capp"]
    assert core_caps.wiring_figures(capacitors)["node_pn_ff"] == pytest.approx(3.0)
    capacitors["xc1_capp"]["VSS"] = 33.6e-15
    assert core_caps.wiring_figures(capacitors)["node_pn_ff"] == pytest.approx(4.1)


def test_bus_totals_from_ngspice_print():
    text = "cp = 3.5e-14\ncn = 3.6e-14\nsp = 3.3e-14\n"
    figures = core_caps.bus_figures(core_caps.parse_ac(text))
    assert figures == pytest.approx({"bus_ff": 36.0, "busp_ff": 35.0, "busn_ff": 36.0, "busp_alone_ff": 33.0})
    swapped = core_caps.bus_figures(core_caps.parse_ac("cp = 3.6e-14\ncn = 3.5e-14\nsp = 3.3e-14\n"))
    assert swapped["bus_ff"] == pytest.approx(36.0)


def test_missing_print_fails():
    with pytest.raises(core_caps.NetlistError):
        core_caps.parse_ac("cp = 3.5e-14\ncn = 3.6e-14\n")


@pytest.mark.parametrize("change", [("C5 INP VSS 18f", "C5 INP VSS"), ("C5 INP VSS 18f", "C5 INP VSS 18q"),
                                    ("xc4_capn VSS", "xc4_capx VSS"), (".subckt delay_core", ".subckt other_core")])
def test_garbled_netlist_fails(change):
    with pytest.raises(core_caps.NetlistError):
        core_caps.wiring_figures(core_caps.read_capacitors(netlist().replace(*change)))
