import os
import subprocess
from pathlib import Path

import pytest

from model import paths

CASES = Path(__file__).parent / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic"

# sheet and contact resistances of the kit's Magic tech file, typical and high styles (ohm)
METAL1 = {"ngspice()": 0.125, "ngspice(hrhc)": 0.145}
VIA_STACK = 4.5 + 3.41 + 3.41


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(KIT / "sky130A.magicrc"),
                    str(CASES / "paths_layout.tcl")], cwd=folder, stdin=subprocess.DEVNULL,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, check=True, timeout=120)
    gds = folder / "paths_cases.gds"
    assert gds.stat().st_size > 0
    return gds


def port_to_drain(text, net):
    """Resistance from the port to the drain of the net's one device, with 1 A drawn there."""
    network = paths.read_network(text, net)
    (node,) = network.terminals.values()
    voltages = paths.solve(network.resistors, net, {node: 1.0})
    return voltages[net] - voltages[node]


@pytest.mark.parametrize("style", ["ngspice()", "ngspice(hrhc)"])
def test_wire_and_via_array(layout, tmp_path, style):
    text, _ = paths.extract(layout, "cases", ["short", "long", "single", "array"], tmp_path, style)
    wire = port_to_drain(text, "long") - port_to_drain(text, "short")
    assert wire == pytest.approx(400 * METAL1[style], rel=0.05)
    if style == "ngspice()":
        cuts = port_to_drain(text, "single") - port_to_drain(text, "array")
        assert cuts == pytest.approx(VIA_STACK * (1 - 1 / 16), rel=0.05)


def test_device_diffusion_set_aside(tmp_path):
    changed = paths.device_tech(KIT / "sky130A.tech", tmp_path / "sky130A.tech")
    text = (tmp_path / "sky130A.tech").read_text()
    assert changed >= 10
    assert " contact mcon\t\t\t  9300" in text
    assert "resist (allm1)/metal1\t\t   125" in text
    assert "contact ndc,nsc\t\t1" in text


# port -- 1 ohm -- a -- 2 ohm -- b
CHAIN = [("vdd", "vdd.n0", 1.0), ("vdd.n0", "vdd.t1", 2.0)]


def test_chain_voltages_and_sign():
    voltages = paths.solve(CHAIN, "vdd", {"vdd.n0": 2e-3, "vdd.t1": 1e-3})
    assert voltages["vdd.n0"] == pytest.approx(-3e-3)
    assert voltages["vdd.t1"] == pytest.approx(-5e-3)

    drop, node = paths.worst_drop(voltages, "vdd", {"vdd.t1": 1e-3})
    assert (drop, node) == (pytest.approx(5e-3), "vdd.t1")

    # a device feeding the net sees its terminal above the port, and the drop stays positive
    feeding = paths.solve(CHAIN, "vdd", {"vdd.t1": -1e-3})
    assert paths.worst_drop(feeding, "vdd", {"vdd.t1": -1e-3})[0] == pytest.approx(3e-3)


def test_port_and_terminal_not_swapped():
    # the same chain held at its far end reads otherwise than from its port
    voltages = paths.solve(CHAIN, "vdd.t1", {"vdd.n0": 2e-3, "vdd": 1e-3})
    assert voltages["vdd.n0"] == pytest.approx(-6e-3)
    assert voltages["vdd"] == pytest.approx(-7e-3)


@pytest.mark.parametrize("order", [("vdd.n0", "vdd.t1"), ("vdd.t1", "vdd.n0")])
def test_worst_in_both_orders(order):
    voltages = {"vdd": 0.0, "vdd.n0": -1e-3, "vdd.t1": -2e-3}
    path = {node: 1e-3 for node in order}
    assert paths.worst_drop(voltages, "vdd", path) == (pytest.approx(2e-3), "vdd.t1")
    voltages = {"vdd": 0.0, "vdd.n0": -2e-3, "vdd.t1": -1e-3}
    assert paths.worst_drop(voltages, "vdd", path) == (pytest.approx(2e-3), "vdd.n0")


EXTRACTION = """.subckt drv vdd a
X0 a.t0 g vdd.t0 vdd.t1 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.15
X1 b g vdd.t2 vdd.t1 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
R0 vdd vdd.n0 1.0
R1 vdd.n0 vdd.t0 2.0
R2 vdd.n0 vdd.t2 0.5
R3 vdd.n0 vdd.t1 10
.ends
"""

NETLIST = """.subckt drv vdd a
X0 msb_pleg g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=8 l=0.15
X1 other g vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=4 l=0.15
.ends
"""


def test_measure_picks_path_devices():
    network = paths.read_network(EXTRACTION, "vdd")
    reference = paths._devices(NETLIST, "drv")
    terminals = paths.assign(network.devices, reference, ("vdd",))
    currents = {("X0", 2): 2e-3, ("X0", 3): 0.0, ("X1", 2): 4e-3, ("X1", 3): 0.0}
    result = paths.measure(network, terminals, currents, paths.PATHS["vdd"])
    # port node carries 6 mA through 1 ohm, X0 another 2 mA through 2 ohm; X1 is off the path
    assert result["drop_v"] == pytest.approx(10e-3)
    assert result["path_a"] == pytest.approx(2e-3)
    assert result["port_a"] == pytest.approx(6e-3)
    assert result["ohm"] == pytest.approx(10 / 6)


def test_measure_refuses_a_different_device():
    network = paths.read_network(EXTRACTION, "vdd")
    reference = paths._devices(NETLIST.replace("w=4", "w=5"), "drv")
    with pytest.raises(paths.PathError, match="disagree at X1"):
        paths.assign(network.devices, reference, ("vdd",))


# Magic's fingers of one device, the second written the other way round and three times as wide,
# a dummy and a termination leg; internal nets carry Magic's names
FINGERS = """.subckt drv vdd vss
X0 vdd.t0 g a_10_20# vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X1 a_10_20# g vdd.t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15
X2 vdd.t2 vdd.t3 vdd.t2 vdd.t3 sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X3 vdd.t4 b vss sky130_fd_pr__res_high_po_0p35 l=3.77
R0 vdd vdd.n0 1.0
R1 vdd.n0 vdd.t0 1.0
R2 vdd.n0 vdd.t1 3.0
R3 vdd.n0 vdd.t2 1.0
R4 vdd.n0 vdd.t3 1.0
R5 vdd vdd.t4 2.0
.ends
"""

FOLDED = """.subckt drv vdd vss
XMN msb_nleg g vdd vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2 as=2 pd=2 ps=2
X3 vdd b vss sky130_fd_pr__res_high_po_0p35 l=3.77
.ends
"""

FINGER_LEVEL = """.subckt drv vdd vss
X0 vdd g msb_nleg vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X1 msb_nleg g vdd vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=6 l=0.15
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15
X3 vdd b vss sky130_fd_pr__res_high_po_0p35 l=3.77
.ends
"""


def finger_currents(reference, currents):
    extracted = paths._devices(FINGERS)
    terminals = paths.assign(extracted, paths._devices(reference, "drv"), ("vdd",))
    return {key: paths.terminal_amps(terminal, currents) for key, terminal in terminals.items()}, terminals


def test_folded_current_split_by_width():
    amps, terminals = finger_currents(FOLDED, {("XMN", 2): -8e-3, ("XMN", 1): 0.0, ("X3", 0): 1e-3})
    assert amps[("X0", 0)] == pytest.approx(-2e-3)
    assert amps[("X1", 2)] == pytest.approx(-6e-3)
    assert amps[("X2", 0)] == amps[("X2", 3)] == 0
    assert amps[("X3", 0)] == pytest.approx(1e-3)
    assert terminals[("X1", 2)].other == "msb_nleg"
    assert terminals[("X1", 2)].device == "XMN"


def test_finger_level_netlist_gives_the_same_split():
    amps, terminals = finger_currents(FINGER_LEVEL, {("X0", 0): -2e-3, ("X1", 2): -6e-3, ("X3", 0): 1e-3})
    assert amps[("X0", 0)] == pytest.approx(-2e-3)
    assert amps[("X1", 2)] == pytest.approx(-6e-3)
    assert terminals[("X0", 0)].other == "msb_nleg"


def test_folded_drop_on_the_network():
    network = paths.read_network(FINGERS, "vdd")
    terminals = paths.assign(network.devices, paths._devices(FOLDED, "drv"), ("vdd",))
    currents = {("XMN", 2): 8e-3, ("XMN", 1): 0.0, ("X3", 0): 0.0}
    result = paths.measure(network, terminals, currents, "msb_nleg")
    # 8 mA through 1 ohm, then 6 mA through 3 ohm to the wider finger
    assert result["drop_v"] == pytest.approx(26e-3)
    assert result["node"].startswith("vdd.t1 (X1 of XMN")
    assert result["port_a"] == pytest.approx(8e-3)


@pytest.mark.parametrize("reference, message", [
    (FOLDED.replace("w=8", "w=6"), "disagree at XMN"),
    (FOLDED.replace("nf=2", "nf=3"), "disagree at XMN"),
    (FOLDED.replace("XMN msb_nleg g vdd vss", "XMN msb_nleg g vss vss"), "channel on vdd"),
    (FOLDED.replace("XMN msb_nleg g vdd vss", "XMN msb_nleg vdd vdd vss"), "gate on vdd"),
    (FOLDED.replace("XMN", "XMN msb_nleg g vdd vss sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1\nXMP", 1),
     "folds into 1 transistors and the netlist into 2"),
    (FOLDED.replace("X3 vdd b vss", "X3 b vdd vss"), "X3 is on vdd"),
    (FOLDED.replace("X3 ", "X4 "), "X3 .* is not in the netlist"),
    (FOLDED.replace(".ends", "X5 vdd c sky130_fd_pr__res_high_po_0p35 l=3.77\n.ends"), "X5 .* is not in the extraction"),
])
def test_assign_refuses_another_netlist(reference, message):
    with pytest.raises(paths.PathError, match=message):
        finger_currents(reference, {})


def test_probed_netlist():
    text, probes = paths.probed_netlist(NETLIST, "drv", ("vdd",))
    assert "vprobe_0_2 vdd vprobe_0_2_node 0" in text
    assert "X0 msb_pleg g vprobe_0_2_node vprobe_0_3_node sky130_fd_pr__pfet_01v8" in text
    assert len(probes) == 4
    log = "\n".join(f"v.xdrv.{probe}#branch = {1e-3 * n:e}" for n, (probe, *_) in enumerate(probes))
    assert paths.terminal_currents(log, probes)[("X0", 3)] == pytest.approx(1e-3)
    with pytest.raises(paths.PathError, match="no current"):
        paths.terminal_currents(log.splitlines()[0], probes)


def test_probed_folded_netlist():
    text, probes = paths.probed_netlist(FOLDED, "drv", ("vdd",))
    assert "XMN msb_nleg g vprobe_0_2_node vss sky130_fd_pr__nfet_01v8" in text
    assert "X3 vprobe_1_0_node b vss" in text
    assert [(name, position) for _, _, name, position in probes] == [("XMN", 2), ("X3", 0)]


def test_missing_layout(tmp_path):
    with pytest.raises(paths.PathError, match="no layout"):
        paths.extract(tmp_path / "none.gds", "cases", ["short"], tmp_path, "ngspice()")


def test_garbled_layout(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no stream file\n" * 40)
    with pytest.raises(paths.PathError):
        paths.extract(garbled, "cases", ["short"], tmp_path / "run", "ngspice()")


def test_garbled_extraction():
    with pytest.raises(paths.PathError, match="unreadable value"):
        paths.read_network(EXTRACTION.replace("R2 vdd.n0 vdd.t2 0.5", "R2 vdd.n0 vdd.t2 half"), "vdd")
    with pytest.raises(paths.PathError, match="no resistor network"):
        paths.read_network(EXTRACTION, "vss")
    with pytest.raises(paths.PathError, match="no port node"):
        paths.read_network(EXTRACTION.replace("R0 vdd vdd.n0", "R0 vdd.n9 vdd.n0"), "vdd")
    with pytest.raises(paths.PathError, match="not joined"):
        paths.solve(CHAIN + [("vdd.n7", "vdd.t8", 1.0)], "vdd", {"vdd.t8": 1e-3})


def test_worse_symbol_in_both_orders():
    plus = {"drop_v": 2e-3, "symbol": "+3"}
    minus = {"drop_v": 5e-3, "symbol": "-3"}
    assert paths.worse(plus, minus) is minus
    assert paths.worse(minus, plus) is minus
    assert paths.worse(None, plus) is plus
