"""Draw doc/response.png from `signoff sim signoff/frontend.toml response --corner tt`."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rfmeas.wrdata import need, read_wrdata  # noqa: E402

RUN = ROOT / "build/signoff/frontend.sim.response/spec/response/tt"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for mode, label in (("hg", "high gain"), ("lg", "low gain")):
        data = read_wrdata(folder / f"response_{mode}.txt")
        freq = need(data, "frequency") / 1e9
        axis.plot(freq, 20 * np.log10(np.abs(need(data, "gain"))), label=label)
    for marker, text in ((1.84, "image"), (2.44, "wanted")):
        axis.axvline(marker, color="grey", linewidth=0.8, linestyle="--")
        axis.text(marker, axis.get_ylim()[1], f" {text}", va="top", fontsize=8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("lna_out over available rf (dB)")
    axis.set_title("LNA response at tt, extracted core")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response.png")


if __name__ == "__main__":
    main()
