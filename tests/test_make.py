import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_FILES = ("sky130A/libs.tech/magic/sky130A.magicrc",
             "sky130A/libs.tech/combined/sky130.lib.spice",
             "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
LAYOUT_SOURCES = ("layout/vco_tune.tcl", "layout/merge.py", "spice/vco_tune.spice",
                  "signoff/tune.toml", "signoff/tune.limits.toml")


def make(folder, *words, **environment):
    env = {key: value for key, value in os.environ.items() if key != "MAKEFLAGS"}
    for key, value in environment.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(["make", "--no-print-directory", *words], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=60)


def bench_targets():
    text = (ROOT / "Makefile").read_text()
    return re.search(r"^BENCHES := (.*)$", text, re.M).group(1).split()


@pytest.fixture
def copy(tmp_path):
    for name in ("Makefile", ".ci/kit", "signoff/miyarc.limits.toml") + LAYOUT_SOURCES:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    return tmp_path


def fake_kit(folder):
    for name in KIT_FILES:
        path = folder / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* stand-in\n")
    return folder


@pytest.mark.parametrize("target", ["all", "loop", "loop_full", "pick_all", "model-cases", "noise",
                                    "power", "tuning", "filter", "wake_all", "bringup", "tune",
                                    "layout", "gds", "signoff", "test"])
def test_an_unconfigured_corner_stops_every_target(target):
    result = make(ROOT, "-n", "CORNER=nokit", target)
    assert result.returncode != 0
    assert "CORNER=nokit is not a corner of signoff/miyarc.toml: tt ss_hot ff_cold" in result.stderr
    assert result.stdout == ""


def test_two_corners_at_once_are_refused():
    result = make(ROOT, "-n", "CORNER=tt ss_hot", "loop")
    assert result.returncode != 0 and "CORNER must name one corner" in result.stderr


def test_corners_come_from_the_limits(copy):
    limits = copy / "signoff/miyarc.limits.toml"
    limits.write_text(limits.read_text().replace('name = "ss_hot"', 'name = "nokit"'))
    assert make(copy, "-n", "CORNER=nokit", "core").returncode == 0
    assert "not a corner" in make(copy, "-n", "CORNER=ss_hot", "core").stderr
    limits.write_text("")
    assert "names no corner" in make(copy, "-n", "core").stderr


@pytest.mark.parametrize("target", bench_targets() + ["loop", "tune", "signoff"])
def test_a_fresh_clone_builds_the_extraction_before_any_bench(copy, target):
    lines = make(copy, "-n", target).stdout.splitlines()
    extract = [n for n, line in enumerate(lines) if line.startswith("signoff extract")]
    merge = [n for n, line in enumerate(lines) if "layout.merge" in line]
    run = [n for n, line in enumerate(lines) if re.match(r"signoff (sim|run)|.*signoff (sim|run) ", line)]
    assert extract and merge and run
    assert extract[0] < merge[0] < run[0]


def test_the_extraction_is_remade_only_when_older_than_its_sources(copy):
    merged = copy / "build/layout/vco_tune_merged.spice"
    merged.parent.mkdir(parents=True)
    merged.write_text("* merged\n")
    assert "signoff extract" not in make(copy, "-n", "loop").stdout

    for name in LAYOUT_SOURCES:
        later = merged.stat().st_mtime + 10
        os.utime(copy / name, (later, later))
        assert "signoff extract" in make(copy, "-n", "loop").stdout, name
        os.utime(merged, (later + 10, later + 10))


def test_filter_runs_the_filter_bench():
    lines = make(ROOT, "-n", "filter").stdout.splitlines()
    assert "signoff sim signoff/miyarc.toml filter --corner tt --out build/signoff/miyarc.sim.filter.tt" in lines


def test_loop_says_where_to_follow_its_log():
    output = make(ROOT, "-n", "CORNER=ss_hot", "loop").stdout
    assert "build/signoff/miyarc.sim.loop.ss_hot/" in output.split("signoff sim")[0]


@pytest.mark.parametrize("kit", [None, "", "nokit", "empty"])
def test_gds_checks_the_kit_before_it_removes_the_layout(copy, kit):
    layout = copy / "build/layout/vco_tune.gds"
    layout.parent.mkdir(parents=True)
    layout.write_text("drawn")
    roots = {None: None, "": "", "nokit": str(copy / "nokit"), "empty": str(copy / "empty")}
    (copy / "empty").mkdir()
    result = make(copy, "gds", PDK_ROOT=roots[kit])
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert layout.read_text() == "drawn"


def test_the_kit_check_takes_a_whole_kit(tmp_path):
    kit = fake_kit(tmp_path / "kit")
    result = subprocess.run(["bash", str(ROOT / ".ci/kit")], env=dict(os.environ, PDK_ROOT=str(kit)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr

    (kit / KIT_FILES[1]).write_text("")
    result = subprocess.run(["bash", str(ROOT / ".ci/kit")], env=dict(os.environ, PDK_ROOT=str(kit)),
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and "sky130.lib.spice is missing or empty" in result.stderr


@pytest.mark.parametrize("kit", ["", "nokit"])
def test_install_refuses_a_missing_or_empty_kit(tmp_path, kit):
    root = str(tmp_path / kit) if kit else ""
    result = subprocess.run(["bash", str(ROOT / ".ci/install")], cwd=ROOT,
                            env=dict(os.environ, PDK_ROOT=root), capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "PDK_ROOT" in result.stderr
    assert "apt" not in result.stdout + result.stderr
