import pytest

from bench.measure import MeasurementError
from bench.wells import compare, schematic_wells, well_areas


# node lines of a Magic .ext file of six loop and four tracking wells, typed in for the test
WELLS_EXT = """timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 4400000 2200000 950000 3050000 120000 197000 114000 191000 120000 197000 114000 191000 48200 319800 2000000 48200 48200 12800 125 125 47 47 29 5
node "tankp" 18318 9018.28 -7688 0 m4 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 2769000 61380 0 0 102000 8040 711220 15660 128000 3200 128000 3200 15147052 67014 0 0 0 0
node "vctrl" 270364 32069.8 -8010 2348 m2 0 0 0 0 8984256 29400 0 0 913104 53712 1948800 72072 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 2066928 124440 3185976 86256 3204000 32440 0 0 0 0 0 0 0 0
node "vtrack" 179353 20536.7 -8010 2028 m2 0 0 0 0 5989504 19600 0 0 608736 35808 1299200 48048 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1377952 82960 1919184 54944 3204000 32440 0 0 0 0 0 0 0 0
"""

SCHEMATIC = """.subckt cell tankp vctrl vtrack vss
xvar vctrl tankp vctrl vctrl sky130_fd_pr__pfet_01v8 w=24 l=0.5 $ area=9 is no diode
xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw area=218 perim=109 $ loop set
xtrack vss vtrack sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=40
xtrack2 vss vtrack sky130_fd_pr__model__parasitic__diode_pd2nw area=46 perim=33
.ends cell
"""


def test_well_areas_known_answer():
    # six wells of 6.41 x 5.84 um on vctrl, four on vtrack
    drawn = well_areas(WELLS_EXT)
    assert set(drawn) == {"vctrl", "vtrack"}
    assert drawn["vctrl"] == pytest.approx((224.6064, 147.0))
    assert drawn["vtrack"] == pytest.approx((149.7376, 98.0))


@pytest.mark.parametrize("text", [
    "",
    "scale 1000 1 500000\n",
    "node \"vctrl\" 1 2 3 4 m2 0 0 0 0 8984256 29400\n",
    "scale 1000 1 500000\nnode \"vctrl\" 1 2 3 4 m2 0 0 0 0 lots 29400\n",
    "scale 1000 1 500000\nnode \"vctrl\" 1 2 3 4 m2 0 0\n",
])
def test_well_areas_refuse_garbled_files(text):
    with pytest.raises(MeasurementError):
        well_areas(text)


def test_schematic_wells_sum_by_net():
    assert schematic_wells(SCHEMATIC) == {"vctrl": (218.0, 109.0), "vtrack": (146.0, 73.0)}


def test_schematic_wells_refuse_a_diode_without_area():
    with pytest.raises(MeasurementError):
        schematic_wells("xwell vss vctrl sky130_fd_pr__model__parasitic__diode_pd2nw perim=109\n")


def test_compare_within_and_beyond_tolerance():
    wanted = {"vctrl": (218.0, 109.0), "vtrack": (146.0, 73.0)}
    assert compare({"vctrl": (219.0, 140.0), "vtrack": (145.0, 90.0)}, wanted) == []
    lines = compare({"vctrl": (224.6, 147.0), "vtrack": (146.0, 73.0)}, wanted)
    assert len(lines) == 1 and lines[0].startswith("vctrl")
    # the same error either way round
    assert len(compare(wanted, {"vctrl": (224.6, 147.0), "vtrack": (146.0, 73.0)})) == 1


def test_compare_names_a_well_on_one_side_only():
    lines = compare({"vctrl": (218.0, 109.0)}, {"vctrl": (218.0, 109.0), "vtrack": (146.0, 73.0)})
    assert lines == ["vtrack: diode of 146 um2 has no drawn well"]
    lines = compare({"vctrl": (218.0, 109.0), "vbad": (5.0, 9.0)}, {"vctrl": (218.0, 109.0)})
    assert lines == ["vbad: drawn well of 5 um2 has no diode in the schematic"]
