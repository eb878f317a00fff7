"""The few plots kept in doc/: tuning curves, the lock transient and phase noise."""

import datetime
import pathlib
import subprocess
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def commit():
    """The tree's commit, marked where files other than the plots in doc/ differ from it."""
    def git(*words):
        found = subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True,
                               timeout=30)
        if found.returncode != 0:
            raise OSError(found.stderr.strip())
        return found.stdout.strip()

    try:
        head = git("rev-parse", "--short=7", "HEAD")
        changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/*.png")
    except (OSError, subprocess.TimeoutExpired):
        return "no commit"
    return head + ("+changes" if changed else "")


def source(run):
    """Footer naming the run, commit and day that made a plot."""
    if not run or not run.strip():
        raise ValueError("a plot must name the run that made it")
    day = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return "%s, commit %s, %s" % (run.strip(), commit(), day)


def _footer(figure, run):
    figure.text(0.01, 0.005, source(run), fontsize=6, color="dimgrey", ha="left", va="bottom")


def tuning(path, codes, vctrl, table, title, run):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for row, code in enumerate(codes):
        axes.plot(vctrl, table[row], marker=".", linewidth=0.8, label="%d" % code)
    axes.axhspan(4.9, 5.1, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _footer(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def lock_transient(path, times, errors, vctrl_time, vctrl, title, run):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(times * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhline(50, color="grey", linewidth=0.6)
    top.axhline(-50, color="grey", linewidth=0.6)
    top.set_ylabel("phase error (ps)")
    top.set_title(title)
    bottom.plot(vctrl_time * 1e6, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _footer(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def phase_noise(path, frequency, spectra, title, run):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    total = sum(spectra.values())
    for name, psd in spectra.items():
        axes.semilogx(frequency, 10 * np.log10(psd / 2), linewidth=0.9, label=name.replace("_", " "))
    axes.semilogx(frequency, 10 * np.log10(total / 2), color="black", linewidth=1.4, label="total")
    axes.axvspan(10e3, 100e6, color="grey", alpha=0.1)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz), estimate")
    axes.set_title(title)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    _footer(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def stamp(path, run):
    """Adds the footer to a picture that another tool drew, such as the layout."""
    image = plt.imread(str(path))
    height, width = image.shape[:2]
    figure = plt.figure(figsize=(width / 90, (height + 24) / 90), dpi=90)
    figure.figimage(image, 0, 24)
    _footer(figure, run)
    figure.savefig(path, dpi=90)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m bench.plots PNG RUN")
    stamp(sys.argv[1], sys.argv[2])
