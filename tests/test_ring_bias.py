import importlib.util
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import ring_bias, spice  # noqa: E402

spec = importlib.util.spec_from_file_location("ring_start_bench",
                                              Path(__file__).resolve().parent.parent / "benches" / "ring_start.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

DRAW = "delvtrand={mismatch*agauss(0,sigma_vt,1)}"

NETLIST = f"""* two cells
.subckt other A B
Nother A B 0 0 nmos_lvt nfin=1 {DRAW}
.ends other
.subckt errant_bias EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS
Nenb_n enb EN VSS VSS nmos_lvt l=20n nfin=1 {DRAW}
Nenb_p enb EN VDD VDD pmos_lvt l=20n nfin=1 {DRAW}
Nforceb_n forceb FORCE VSS VSS nmos_lvt l=20n nfin=1 {DRAW}
Nvbp_diode0 vbp_copy vbp_copy VDD VDD pmos_lvt l=20n
+ nfin=1 {DRAW}
Rvbp vbp_copy VBP {{100k*rscale}}
Cvbp VBP VDD {{20p*cscale}}
Nvbp_bypass vbp_copy enb VBP VSS nmos_slvt l=20n nfin=4 {DRAW}
Rref_top VDD vref {{70k*rscale}}
Nout_0 IREF drive out1 VDD pmos_slvt l=20n nfin=12 {DRAW}
Cw_enb enb 0 {{cwire}}
Cw_vref vref 0 {{cwire}}
.ends errant_bias
"""


def test_held_bias_keeps_the_vbp_network_and_every_draw_in_place():
    text = ring_bias.held(NETLIST, 0.3304)
    lines = text.splitlines()
    assert lines[0] == ".subckt errant_bias_held EN FORCE IREF VBP VMID VCALLO VCALHI VDD VSS"
    assert lines[1] == "Vheld vbp_copy VSS 0.3304"
    assert lines[-1] == "Xbias EN FORCE IREF VBP VMID VCALLO VCALHI VDD 0 errant_bias_held"

    # five draws in the cell, three kept devices, so two dummies, in the dropped devices' places
    names = [line.split()[0] for line in lines[1:-2]]
    order = [name for name in names if name.lower() in ring_bias.KEPT or name.startswith("Rdraw")]
    assert order == ["Nenb_n", "Nenb_p", "Rdraw0", "Rdraw1", "Rvbp", "Cvbp", "Nvbp_bypass", "Rdraw2"]
    assert text.count("agauss") == 6
    assert "Cw_enb enb 0 {cwire}" in lines and "Cw_vref vref 0 {cwire}" not in lines
    assert not any(name in text for name in ("Nforceb_n", "Nvbp_diode0", "Rref_top", "Nout_0", "Nother"))

    # the ports that nothing kept reaches are tied, VBP and EN are not
    ties = sorted(line.split()[1] for line in lines if line.startswith("Rtie_"))
    assert ties == ["FORCE", "IREF", "VCALHI", "VCALLO", "VMID"]


def test_held_nodes_are_the_kept_internal_nodes():
    assert ring_bias.held_nodes(NETLIST) == {"vbp_copy", "enb"}


@pytest.mark.parametrize("netlist", [
    NETLIST.replace("Nvbp_bypass", "Nvbp_switch"),
    NETLIST.replace(".ends errant_bias", ""),
    NETLIST.replace("errant_bias", "errant_bias2"),
    "",
])
def test_a_bias_cell_without_its_vbp_network_is_refused(netlist):
    with pytest.raises(ValueError):
        ring_bias.held(netlist, 0.33)


def test_the_diode_copy_reads_back_from_the_deck_print():
    values = spice.measures("held_copy = 3.3042733850e-01\n")
    assert ring_bias.copy_voltage(values) == pytest.approx(0.3304273385)


@pytest.mark.parametrize("values", [{}, {"held_copy": 0.0}, {"held_copy": -0.33}, {"held_copy": 33.0}, {"copy": 0.33}])
def test_a_missing_or_impossible_diode_copy_raises(values):
    with pytest.raises(spice.SimulationError):
        ring_bias.copy_voltage(values)


def test_start_nodesets_drop_the_bias_nodes_that_the_held_form_lacks():
    nodes = ".nodeset v(xbias.vt_gate) = 0.5\n.nodeset v(xbias.enb) = 0\n.nodeset v(xbias.vbp_copy) = 0.33\n" \
            ".nodeset v(vbp) = 0.33\n.nodeset v(xvco.p1) = 0.7\n"
    kept = bench.held_nodesets(nodes, {"vbp_copy", "enb"}).splitlines()
    assert kept == [".nodeset v(xbias.enb) = 0", ".nodeset v(vbp) = 0.33", ".nodeset v(xvco.p1) = 0.7"]
    assert bench.held_nodesets("", {"enb"}) == ""


def test_node_voltages_of_a_wrnodev_file(tmp_path):
    state = tmp_path / "state.ic"
    state.write_text(".ic v(xbias.vbp_copy) = 0.334456\n.ic v(VBP) = -1.5e-3\nnot a node line\n")
    found = bench.node_voltages(state)
    assert found == {"xbias.vbp_copy": pytest.approx(0.334456), "vbp": pytest.approx(-1.5e-3)}
    assert re.match(r"^\.ic ", state.read_text())
