"""The few plots kept in doc/: tuning curves and the lock transient."""

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning(path, codes, vctrl, table, title):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for row, code in enumerate(codes):
        axes.plot(vctrl, table[row], marker=".", linewidth=0.8, label="%d" % code)
    axes.axhspan(4.9, 5.1, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.legend(title="band", ncol=2, fontsize=6, title_fontsize=7, loc="center left",
                bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def lock_transient(path, times, errors, vctrl_time, vctrl, title):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(times * 1e6, errors * 1e12, ".-", markersize=3)
    top.axhline(50, color="grey", linewidth=0.6)
    top.axhline(-50, color="grey", linewidth=0.6)
    top.set_ylabel("phase error (ps)")
    top.set_title(title)
    bottom.plot(vctrl_time * 1e6, vctrl, linewidth=0.8)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def phase_noise(path, frequency, spectra, title):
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
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
