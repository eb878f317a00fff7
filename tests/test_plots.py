import re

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
