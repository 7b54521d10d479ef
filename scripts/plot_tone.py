#!/usr/bin/env python3
# ==============================================================================
# plot_tone.py  Bitstream and spectrum of a tone run
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from prawakesigma.measure import blackman_harris, tone_fit  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FS_HZ = 64e6
TONE_HZ = 125e3
TITLE = "tt, drawn core extracted: 125 kHz at -6 dBFS, 512 codes"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tone.py RUN_FOLDER OUTPUT.png")
    found = sorted(Path(sys.argv[1]).rglob("tone_codes.txt"))
    if not found:
        sys.exit(f"plot_tone: no tone_codes.txt under {sys.argv[1]}")
    codes = np.loadtxt(found[-1])
    count = len(codes)

    # The fitted tone and DC are taken out before the spectrum, as in the SNDR measure, because
    # a tone in bin 1 of so short a record would hide the band under the window's main lobe
    basis, fit = tone_fit(codes, round(TONE_HZ * count / FS_HZ))
    tone_db = 20 * np.log10(np.hypot(fit[1], fit[2]))
    window = blackman_harris(count)
    spectrum = np.abs(np.fft.rfft((codes - basis @ fit) * window)) / window.sum() * 2
    spectrum_db = 20 * np.log10(np.maximum(spectrum, 1e-9))
    frequency = np.arange(len(spectrum)) * FS_HZ / count

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=90)
    top.step(np.arange(count), codes, where="post", linewidth=0.6)
    top.set_xlabel("clock")
    top.set_ylabel("code")
    top.set_yticks([-1, 0, 1])
    top.set_title(TITLE)

    bottom.semilogx(frequency[1:], spectrum_db[1:], linewidth=0.8, label="codes less the fitted tone")
    bottom.plot([TONE_HZ], [tone_db], "o", markersize=4, label=f"fitted tone, {tone_db:.1f} dBFS")
    bottom.legend(loc="lower right", fontsize=7)
    bottom.axvline(1e6, color="grey", linestyle="--", linewidth=0.6)
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("dBFS, Blackman-Harris")
    bottom.set_ylim(-110, 5)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot written to {sys.argv[2]}")


if __name__ == "__main__":
    main()
