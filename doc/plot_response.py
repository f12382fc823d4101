#!/usr/bin/env python3
"""Plot the filter's response from an ac bench run (make sim): doc/response.png.

Usage: plot_response.py RUN_DIR OUT.png. RUN_DIR is the ac bench's run folder; it holds
response_50.txt and response_60.txt (gain in dB against frequency, at the code the 27 C trim picked)
and run.log (the figures printed). The title names the run and says what made the curves: the
schematic with the drawn core cmult_l extracted.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from trim.sim import parse_figures  # noqa: E402


def main():
    run, png = sys.argv[1], sys.argv[2]
    figs = parse_figures(open(os.path.join(run, "run.log")))
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for rn, col in ((50, "tab:blue"), (60, "tab:red")):
        path = os.path.join(run, f"response_{rn}.txt")
        d = np.loadtxt(path)
        lab = (f"{rn} Hz range, code {figs.get(f'code_{rn}', float('nan')):.0f}: notch "
               f"{figs.get(f'notch_{rn}_hz', float('nan')):.2f} Hz, depth {figs.get(f'depth_{rn}_db', float('nan')):.1f} dB,"
               f" ripple {figs.get(f'ripple_{rn}_db', float('nan')):.2f} dB")
        ax.semilogx(d[:, 0], d[:, 1], color=col, label=lab)
    ax.set_xlim(1, 1000)
    ax.set_ylim(-70, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, loc="lower left")
    ax.set_title("wallhum-notch, schematic with cmult_l extracted, tt 1.2 V 27 C (signoff sim ac --corner tt)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
