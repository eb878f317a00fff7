import pathlib
import shutil

import pytest

from bench.area import AreaError, block_area, estimate, parse, read_netlists

ROOT = pathlib.Path(__file__).resolve().parent.parent

LEAF = """.subckt leaf a b vss params: scale=1
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w={10*scale} l=0.5 nf=2 ad=2 as=3 $ 5 + 5 um2 with scale 1
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=20
xr1 a b vss sky130_fd_pr__res_high_po w=1
+ l=5
xd1 vss a sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=40
xinv a vss vss vss vss b sky130_fd_sc_hd__inv_1
cwire a vss 10f
.ends leaf
.subckt top a b vss
xone a b vss leaf
xtwo a b vss leaf scale=2
.ends top
"""
CELLS = {"sky130_fd_sc_hd__inv_1": 3.75}


def test_known_answer():
    cells = parse(LEAF)
    # one leaf: 10 + 200 + 5 + 3.75; the second leaf's transistor is twice as wide
    assert block_area("leaf", cells, CELLS) == (pytest.approx(218.75), 4)
    assert block_area("top", cells, CELLS) == (pytest.approx(2 * 218.75 + 5), 8)
    rows, total = estimate(["top", "leaf"], cells, CELLS, factor=2.0, drawn=("leaf",))
    assert [row[0] for row in rows] == ["top"]
    assert total == pytest.approx(2 * (2 * 218.75 + 5))


@pytest.mark.parametrize("line", [
    "xm2 a b vss vss sky130_fd_pr__nfet_01v8 w=ten l=0.5",
    "xm2 a b vss vss sky130_fd_pr__nfet_01v8 w=10",
    "xm2 a b vss vss sky130_fd_pr__nfet_01v8 w={10*width} l=0.5",
    "xm2 a b vss vss sky130_fd_pr__nfet_01v8 w=-1 l=0.5",
    "xm2 a b vss vss sky130_fd_pr__nfet_01v8 w= l=0.5",
    "xc2 a vss sky130_fd_pr__cap_vpp_11p5x11p7_m1m2_noshield",
    "xu1 a b vss missing_cell",
    "xinv a vss vss vss vss b sky130_fd_sc_hd__inv_9",
    "q1 a b vss npn",
])
def test_garbled_line_raises(line):
    text = LEAF.replace("cwire a vss 10f", line)
    with pytest.raises(AreaError):
        block_area("leaf", parse(text), CELLS)


def test_unclosed_subckt_raises():
    with pytest.raises(AreaError):
        parse(LEAF.replace(".ends top", ""))


@pytest.mark.skipif(not shutil.os.environ.get("PDK_ROOT"), reason="needs the PDK's LEF")
def test_filter_from_the_tree():
    from bench.area import cell_areas

    cells = read_netlists(sorted((ROOT / "spice").glob("*.spice")))
    area, devices = block_area("lf", cells, cell_areas())
    # eight 50 um plates of C1 and a 34.3 um C2 hold nearly all of it
    assert 21330 < area < 21530
    assert devices == 25
