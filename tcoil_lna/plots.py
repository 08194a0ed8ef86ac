"""Datasheet plots from the run folders of the last 'signoff run' (build/signoff/tcoil_lna)."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tcoil_lna import measure  # noqa: E402

RUNS = Path("build/signoff/tcoil_lna/spec")
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def sparameters(folder):
    figure, (gain, match) = plt.subplots(1, 2, figsize=(9, 3.4), layout="constrained")
    for corner in CORNERS:
        network = measure.read_touchstone(RUNS / "sp" / corner / "sp.s2p")
        frequency = network.f / 1e9
        gain.plot(frequency, measure.s_db(network, 2, 1), label=corner)
        match.plot(frequency, measure.s_db(network, 1, 1), label=corner)
    for axis, limit, title in ((gain, 9, "S21 (dB)"), (match, -9, "S11 (dB)")):
        axis.axhline(limit, color="black", linestyle="--", linewidth=0.8)
        axis.axvspan(1, 4, color="0.92")
        axis.set_xscale("log")
        axis.set_xlim(0.1, 10)
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title)
        axis.grid(True, which="both", linewidth=0.3)
    gain.legend(fontsize=8)
    figure.savefig(folder / "sparameters.png", dpi=90)


def esd(folder):
    figure, axis = plt.subplots(figsize=(5, 3.4), layout="constrained")
    for corner in CORNERS:
        for polarity, style in (("pos", "-"), ("neg", "--")):
            columns = measure.read_wrdata(RUNS / "esd" / corner / f"esd_{polarity}.txt", ["vgs"])
            axis.plot(columns["time"] * 1e9, columns["vgs"], style, label=f"{corner} {polarity}")
    for limit in (2.5, -2.5):
        axis.axhline(limit, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V_GS of M1 (V)")
    axis.set_title("+/-0.3 A pad pulse, unpowered")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.savefig(folder / "esd.png", dpi=90)


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "doc")
    try:
        sparameters(folder)
        esd(folder)
    except measure.MeasurementError as error:
        print(f"plots: {error}; run 'make signoff' first", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
