"""Every schematic netlists to its own subcircuit on kit devices."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["clkbuf", "ser2", "retime4", "mux4", "predrv", "prebias", "drv", "pad", "bias", "sensor", "zqcal"]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_subcircuit(cell):
    text = (ROOT / "build/cells" / f"{cell}.spice").read_text()
    assert f".subckt {cell} " in text
    assert "sky130_fd_pr__" in text
