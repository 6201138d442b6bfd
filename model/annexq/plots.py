"""Small PNG plots for the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from annexq import waves  # noqa: E402


def lane_eyes(t, lines, instants, ui, path, title):
    """The three threshold lines folded over two UI about the deck's own sampling instants."""
    figure, axes = plt.subplots(1, len(lines), figsize=(7.5, 2.6), dpi=100, sharey=True)
    offsets = np.linspace(-ui, ui, 161)
    for axis, (name, wave) in zip(np.atleast_1d(axes), lines.items()):
        for instant in instants:
            window = instant + offsets
            if window[0] < t[0] or window[-1] > t[-1]:
                continue
            axis.plot(offsets / ui, waves.sample(t, wave, window) * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
        axis.axvline(0, color="k", lw=0.6, ls="--")
        axis.axhline(0, color="k", lw=0.6)
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("UI from sampling instant", fontsize=8)
        axis.tick_params(labelsize=7)
    np.atleast_1d(axes)[0].set_ylabel("line, mV differential", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
