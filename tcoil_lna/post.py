"""Figures that a bench's deck leaves in its run folder, printed as 'name = value' for signoff."""

import os
import sys
from pathlib import Path

from tcoil_lna import measure

BAND = (1e9, 4e9)
STABILITY_BAND = (0.1e9, 10e9)
CENTRE = 2.4e9
S21_MIN_DB = 9.0
S11_MAX_DB = -9.0


def sp(folder):
    network = measure.read_touchstone(folder / "sp.s2p")
    measure.check_forward(network, *BAND)
    s21_centre = measure.at_db(network, 2, 1, CENTRE)
    s11_centre = measure.at_db(network, 1, 1, CENTRE)
    return {
        "s21_min_db": measure.band_min_db(network, 2, 1, *BAND),
        "s11_max_db": measure.band_max_db(network, 1, 1, *BAND),
        "k_min": measure.k_min(network, *STABILITY_BAND),
        "mu_min": measure.mu_min(network, *STABILITY_BAND),
        "s21_2g4_db": s21_centre,
        "s11_2g4_db": s11_centre,
        "pass_2g4": int(s21_centre >= S21_MIN_DB and s11_centre <= S11_MAX_DB),
    }


def noise(folder):
    figure_db = measure.spot_noise_figure_db(folder / "noise.txt", CENTRE)
    for instance, share in measure.noise_contributors(folder / "noise_parts.txt")[:5]:
        print(f"contributor {instance}: {100 * share:.1f} % of the output noise")
    return {"nf_db": figure_db}


def esd(folder):
    figures = {}
    for polarity in ("pos", "neg"):
        for part, peak in measure.input_device_peaks(folder / f"esd_{polarity}.txt").items():
            figures[f"{part}_{polarity}_v"] = peak
    figures["vgs_peak_v"] = measure.worst_magnitude(list(figures.values()))
    return figures


def print_figures(figures):
    """One 'name = value' line a figure, as signoff reads them."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


BENCHES = {"sp": sp, "noise": noise, "esd": esd}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m tcoil_lna.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](Path(folder))
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
