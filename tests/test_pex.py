import pytest

from model.pex import _transistor, fold, fold_fingers, schematic_devices

EXTRACTED = """* proto, extracted by Magic
.subckt proto d g s b
X0 s g d b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X4 b b b b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=4.1k ps=28k w=2 l=0.15
X5 d s b sky130_fd_pr__res_high_po_0p35 l=3.77
Cw0 b d 7.461e-17
.ends proto
"""

SCHEMATIC = """.subckt proto d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
.ends
"""


def _devices(netlist):
    return [line.split() for line in netlist.splitlines() if line[:1] in "Xx"]


def test_fingers_fold_into_one_device_with_sums():
    netlist, statistics = fold(EXTRACTED)
    assert statistics == {"fingers": 5, "devices": 1, "dummies": 1, "named": 0}
    transistor = [tokens for tokens in _devices(netlist) if "fet" in tokens[5]]
    assert len(transistor) == 1
    tokens = transistor[0]
    assert tokens[1:5] == ["s", "g", "d", "b"]
    parameters = dict(token.split("=") for token in tokens[6:])
    assert float(parameters["w"]) == pytest.approx(8.0)
    assert float(parameters["nf"]) == 4
    # the two fingers written d-s get their areas swapped onto the first finger's ends
    assert float(parameters["ad"]) == pytest.approx(0.33 + 0.62 + 0.33 + 0.62)
    assert float(parameters["as"]) == pytest.approx(0.33 + 0.33 + 0.33 + 0.33)
    assert float(parameters["pd"]) == pytest.approx(2.33 + 4.62 + 2.33 + 4.62)


def test_groups_list_their_fingers():
    fingers = [_transistor(line) for line in EXTRACTED.splitlines() if "fet" in line]
    fingers.insert(2, {**fingers[0], "l": 0.5})
    order, groups, dummies = fold_fingers(fingers)
    assert dummies == 1
    assert [groups[key]["fingers"] for key in order] == [[0, 1, 3, 4], [2]]
    assert [groups[key]["count"] for key in order] == [4, 1]


def test_resistors_and_capacitors_are_kept():
    netlist, _ = fold(EXTRACTED)
    assert "X5 d s b sky130_fd_pr__res_high_po_0p35 l=3.77" in netlist
    assert "Cw0 b d 7.461e-17" in netlist
    assert netlist.splitlines()[1] == ".subckt proto d g s b"
    assert netlist.rstrip().endswith(".ends proto")


def test_schematic_name_and_orientation():
    netlist, statistics = fold(EXTRACTED, SCHEMATIC)
    assert statistics["named"] == 1
    tokens = [tokens for tokens in _devices(netlist) if "fet" in tokens[5]][0]
    assert tokens[0] == "XM1"
    assert tokens[1:5] == ["d", "g", "s", "b"]
    parameters = dict(token.split("=") for token in tokens[6:])
    assert float(parameters["ad"]) == pytest.approx(1.32)
    assert float(parameters["as"]) == pytest.approx(1.90)


def test_schematic_name_needs_the_same_width():
    narrow = SCHEMATIC.replace("W=8", "W=4")
    netlist, statistics = fold(EXTRACTED, narrow)
    assert statistics["named"] == 0
    assert [tokens for tokens in _devices(netlist) if "fet" in tokens[5]][0][0] == "XF0"


def test_two_lengths_stay_two_devices():
    longer = EXTRACTED.replace("X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15",
                               "X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.5")
    _, statistics = fold(longer)
    assert statistics["devices"] == 2


def test_schematic_devices_reads_continuations():
    devices = schematic_devices(SCHEMATIC)
    assert devices == {("sky130_fd_pr__nfet_01v8", "g", "b", ("d", "s"), 0.15): [("XM1", 8.0, "d")]}


@pytest.mark.parametrize("broken", [
    EXTRACTED.replace("w=2 l=0.15\nX1", "w=2x l=0.15\nX1"),
    EXTRACTED.replace("ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15", "pd=4.62 as=0.33 ps=2.33 w=2 l=0.15"),
    EXTRACTED.replace("X2 d g s b", "X2 d g s"),
    EXTRACTED.replace(".ends proto\n", ""),
    EXTRACTED + EXTRACTED,
    "",
])
def test_garbled_or_missing_input_fails(broken):
    with pytest.raises(ValueError):
        fold(broken)
