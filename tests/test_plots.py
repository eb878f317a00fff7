import re
import subprocess

import numpy as np
import pytest

from bench import plots


def test_the_footer_names_run_commit_and_day():
    text = plots.source("loop bench at tt")
    assert re.fullmatch(r"loop bench at tt, commit ([0-9a-f]{7}(\+changes)?|no commit), \d{4}-\d\d-\d\d",
                        text), text


@pytest.mark.parametrize("run", ["", "  ", None])
def test_a_plot_without_its_run_is_refused(tmp_path, run):
    with pytest.raises(ValueError):
        plots.lock_transient(tmp_path / "lock.png", np.arange(3.0), np.zeros(3), np.arange(3.0),
                             np.zeros(3), "title", run)
    assert not (tmp_path / "lock.png").exists()


def test_stamp_adds_a_footer_strip(tmp_path):
    path = tmp_path / "picture.png"
    drawn = np.ones((90, 180, 3))
    drawn[:30, :, 1:] = 0
    plots.plt.imsave(str(path), drawn)
    plots.stamp(path, "make layout-png")
    image = plots.plt.imread(str(path))
    assert image.shape[:2] == (114, 180)
    assert np.allclose(image[:90, :, :3], drawn, atol=0.01)
    assert image[90:, :, :3].min() < 0.9


def test_changed_plots_alone_leave_the_commit_clean(tmp_path, monkeypatch):
    def git(*words):
        subprocess.run(["git", "-C", str(tmp_path), *words], check=True, capture_output=True)

    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "plot.png").write_bytes(b"old")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git("init", "-q")
    git("add", ".")
    git("-c", "user.name=bench", "-c", "user.email=bench@nokit", "commit", "-qm", "start")
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    head = plots.commit()
    assert re.fullmatch(r"[0-9a-f]{7}", head)

    (tmp_path / "doc" / "plot.png").write_bytes(b"new")
    assert plots.commit() == head
    (tmp_path / "deck.sp").write_text("* deck changed\n")
    assert plots.commit() == head + "+changes"


def test_a_tree_without_git_has_no_commit(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "ROOT", tmp_path)
    assert plots.commit() == "no commit"
