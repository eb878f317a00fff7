import pytest

from layout import merge

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def devices(lines):
    return {line.split()[0]: line for line in lines if line[:1] == "X"}


def test_parallel_fingers_merge_with_their_areas_shared():
    merged = devices(merge.merge((CASES / "extracted_fingers.spice").read_text().splitlines()))
    assert sorted(merged) == ["X0", "X2", "X4", "X6", "X7"]
    varactor = merge.parse(merged["X0"])[3]
    assert (varactor["m"], float(varactor["as"]), float(varactor["ad"])) == ("2", 2.0, 0.58)
    switch = merge.parse(merged["X2"])[3]
    assert (switch["m"], float(switch["ad"]), float(switch["ps"])) == ("2", 2.0, 7.0)
    assert merge.parse(merged["X4"])[3]["m"] == "2"
    assert merge.parse(merged["X6"])[3]["m"] == "1"
    assert "m" not in merge.parse(merged["X7"])[3]


def test_other_lines_are_kept():
    lines = merge.merge((CASES / "extracted_fingers.spice").read_text().splitlines())
    assert "Cw0 tankp vss 1e-15" in lines
    assert lines[-1] == ".ends"


def test_different_sizes_or_nets_stay_apart():
    lines = ["X0 a g a a sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1 as=1 pd=1 ps=1",
             "X1 a g a a sky130_fd_pr__pfet_01v8 w=4 l=0.6 ad=1 as=1 pd=1 ps=1",
             "X2 a h a a sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1 as=1 pd=1 ps=1"]
    assert len(devices(merge.merge(lines))) == 3


@pytest.mark.parametrize("line", [
    "X0 a g a a sky130_fd_pr__pfet_01v8 w=4 l=0.5 junk",
    "X0 a g a sky130_fd_pr__pfet_01v8 w=4 l=0.5",
    "X0 a g a a nokit_pfet w=4",
    "X0 a g a a sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=3",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge.MergeError):
        merge.merge([line])


def test_file_without_subcircuit_fails(tmp_path):
    (tmp_path / "empty.spice").write_text("* nothing\n")
    with pytest.raises(merge.MergeError):
        merge.main(["merge", str(tmp_path / "empty.spice"), str(tmp_path / "out.spice")])
