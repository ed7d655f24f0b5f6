from pathlib import Path

import pytest

from pamet import corners, measure, sidecar

CELL = "sky130_fd_sc_hd__dfxtp_1"
CORNER = "tt_025C_1v80"
BUILT = Path("build/lib") / CORNER
PS = 1e-12


@pytest.fixture(scope="module")
def data():
    """The sample's sidecar, as `make characterise` wrote it."""
    return sidecar.read(sidecar.path_for(BUILT, CELL))


@pytest.fixture(scope="module")
def bench():
    return measure.Bench.make(CELL, corners.corner(CORNER))



@pytest.fixture(scope="module")
def stub_bench(tmp_path_factory):
    """The cell at the sample's corner on the kit's conventions, with an empty netlist: for decks that are only read."""
    netlist = tmp_path_factory.mktemp("netlist") / f"{CELL}.spice"
    netlist.write_text(f".subckt {CELL} CLK D VGND VNB VPB VPWR Q\n.ends {CELL}\n")
    return measure.Bench.make(CELL, corners.corner(CORNER), netlist=netlist)
