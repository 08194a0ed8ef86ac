import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tcoil_lna import measure, post

CASES = Path(__file__).parent / "cases"


# S-parameters

def test_pad_s21_recovered():
    network = measure.read_touchstone(CASES / "pad6db.s2p")
    assert measure.band_min_db(network, 2, 1, 1e9, 4e9) == pytest.approx(-6.0206, abs=0.01)
    assert measure.at_db(network, 2, 1, 2.4e9) == pytest.approx(-6.0206, abs=0.01)


def test_pad_rollett_k():
    # S11 = S22 = 0 and S21 = S12 = 0.5 give K = (1 + 0.25**2) / (2 * 0.25)
    network = measure.read_touchstone(CASES / "pad6db.s2p")
    assert measure.k_min(network, 0.1e9, 10e9) == pytest.approx(2.125, rel=1e-3)


def test_pad_mu_factor():
    # S11 = S22 = 0 and S21 = S12 = 0.5 give mu = 1 / |S12 S21| = 4
    network = measure.read_touchstone(CASES / "pad6db.s2p")
    assert measure.mu_min(network, 0.1e9, 10e9) == pytest.approx(4.0, rel=1e-3)


def test_conditionally_stable_fet():
    # mu and K from the FET's Y-matrix in closed form: least at 10 GHz, and mu crosses 1 near 1.28 GHz
    network = measure.read_touchstone(CASES / "fet.s2p")
    assert measure.mu_min(network, 0.1e9, 10e9) == pytest.approx(0.4432, abs=1e-3)
    assert measure.k_min(network, 0.1e9, 10e9) == pytest.approx(0.1898, abs=1e-3)
    assert measure.mu_min(network, 0.1e9, 1e9) == pytest.approx(1.0445, abs=1e-3)


def test_mu_worst_in_both_orders():
    network = measure.read_touchstone(CASES / "pad6db.s2p")
    rising = np.linspace(0.2, 0.6, len(network.f))
    for values in (rising, rising[::-1]):
        network.s[:, 0, 1] = values
        network.s[:, 1, 0] = values
        # matched ports leave mu = 1 / S21^2, least where S21 is largest
        assert measure.mu_min(network, 0.1e9, 10e9) == pytest.approx(1 / values.max() ** 2)


def test_amplifier_forward_gain():
    network = measure.read_touchstone(CASES / "amp.s2p")
    measure.check_forward(network, 1e9, 4e9)
    assert measure.band_min_db(network, 2, 1, 1e9, 4e9) == pytest.approx(20 * math.log10(5.0812), abs=0.01)


def test_swapped_ports_caught():
    network = measure.read_touchstone(CASES / "amp_swapped.s2p")
    with pytest.raises(measure.MeasurementError, match="swapped"):
        measure.check_forward(network, 1e9, 4e9)


@pytest.mark.parametrize("name", ["truncated.s2p", "garbled.s2p", "missing.s2p"])
def test_broken_touchstone_fails(name):
    with pytest.raises(measure.MeasurementError):
        measure.read_touchstone(CASES / name)


def test_band_outside_sweep_fails():
    network = measure.read_touchstone(CASES / "pad6db.s2p")
    with pytest.raises(measure.MeasurementError, match="span"):
        measure.band_max_db(network, 1, 1, 1e9, 20e9)


def test_band_worst_in_both_orders():
    network = measure.read_touchstone(CASES / "pad6db.s2p")
    rising = np.linspace(0.1, 0.3, len(network.f))
    for values in (rising, rising[::-1]):
        network.s[:, 0, 0] = values
        inside = (network.f >= 1e9) & (network.f <= 4e9)
        assert measure.band_max_db(network, 1, 1, 1e9, 4e9) == pytest.approx(20 * np.log10(values[inside].max()))
        assert measure.band_min_db(network, 1, 1, 1e9, 4e9) == pytest.approx(20 * np.log10(values[inside].min()))


def test_single_frequency_interpolated_between_points():
    network = measure.read_touchstone(CASES / "pad6db.s2p")
    network.s[:, 1, 0] = np.linspace(0.1, 1.0, len(network.f))
    between = (network.f[23] + network.f[24]) / 2
    expected = (20 * np.log10(network.s[23, 1, 0]) + 20 * np.log10(network.s[24, 1, 0])) / 2
    assert measure.at_db(network, 2, 1, between) == pytest.approx(expected)
    with pytest.raises(measure.MeasurementError, match="span"):
        measure.at_db(network, 2, 1, 12e9)


# noise figure

def test_pad_noise_figure():
    columns = measure.read_wrdata(CASES / "pad_noise.txt", ["inoise_spectrum"])
    assert measure.noise_figure_db(columns["inoise_spectrum"][0]) == pytest.approx(6.0206, abs=0.02)


def test_noise_figure_of_noiseless_network_is_zero_db():
    assert measure.noise_figure_db(1e-15) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("value", [0.0, -1e-9, float("nan")])
def test_bad_noise_density_fails(value):
    with pytest.raises(measure.MeasurementError):
        measure.noise_figure_db(value)


# pulse peak

def test_pulse_peaks():
    positive = measure.signed_peak(measure.read_wrdata(CASES / "pulse_pos.txt", ["vgs"])["vgs"])
    negative = measure.signed_peak(measure.read_wrdata(CASES / "pulse_neg.txt", ["vgs"])["vgs"])
    assert positive == pytest.approx(2.1, abs=1e-6)
    assert negative == pytest.approx(-1.3, abs=1e-6)


def test_worst_peak_in_both_orders():
    assert measure.worst_magnitude([2.1, -1.3]) == pytest.approx(2.1)
    assert measure.worst_magnitude([-1.3, 2.1]) == pytest.approx(2.1)
    assert measure.worst_magnitude([-2.6, 2.1]) == pytest.approx(2.6)
    assert measure.worst_magnitude([2.1, -2.6]) == pytest.approx(2.6)


@pytest.mark.parametrize("case, peaks", [
    ("pulse_pos.txt", {"vgs_m1": 2.1, "vgs_mp": 1.2, "vgd_mp": 1.4}),
    ("pulse_neg.txt", {"vgs_m1": -1.3, "vgs_mp": 1.6, "vgd_mp": -1.5}),
    ("pulse_mp_pos.txt", {"vgs_m1": 1.9, "vgs_mp": -0.3, "vgd_mp": 2.2}),
    ("pulse_mp_neg.txt", {"vgs_m1": -1.7, "vgs_mp": 2.4, "vgd_mp": -2.1}),
])
def test_input_device_peaks(case, peaks):
    # MP's V_GS is V(VDD) - V(gp) and its V_GD is V(gp) - V(OUT): a reversed difference flips the sign
    assert measure.input_device_peaks(CASES / case) == pytest.approx(peaks, abs=1e-6)


@pytest.mark.parametrize("name", ["pulse_nan.txt", "pulse_truncated.txt", "pulse_m1_only.txt", "missing.txt"])
def test_broken_pulse_fails(name):
    with pytest.raises(measure.MeasurementError):
        measure.input_device_peaks(CASES / name)


def test_waveform_with_nan_fails():
    with pytest.raises(measure.MeasurementError, match="NaN"):
        measure.read_wrdata(CASES / "pulse_nan.txt", ["vgs"])


def test_waveform_without_the_vector_fails():
    with pytest.raises(measure.MeasurementError, match="no column"):
        measure.read_wrdata(CASES / "pulse_pos.txt", ["v_gate"])


# post-processing as signoff calls it

def _run_post(monkeypatch, capsys, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["post", bench])
    return code, capsys.readouterr()


def test_post_sp_prints_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "amp.s2p", tmp_path / "sp.s2p")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "sp")
    assert code == 0
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(figures["s21_min_db"]) == pytest.approx(14.12, abs=0.01)
    assert float(figures["mu_min"]) > 1
    assert figures["pass_2g4"] == "1"


def test_post_sp_prints_least_mu(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "fet.s2p", tmp_path / "sp.s2p")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "sp")
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert code == 0 and float(figures["mu_min"]) == pytest.approx(0.4432, abs=1e-3)


def test_post_sp_refuses_swapped_ports(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "amp_swapped.s2p", tmp_path / "sp.s2p")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "sp")
    assert code == 1 and output.out == "" and "swapped" in output.err


def test_post_esd_needs_both_polarities(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pulse_pos.txt", tmp_path / "esd_pos.txt")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "esd")
    assert code == 1 and output.out == ""
    shutil.copy(CASES / "pulse_neg.txt", tmp_path / "esd_neg.txt")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "esd")
    assert code == 0 and "vgs_peak_v = 2.1" in output.out


@pytest.mark.parametrize("case, binding, worst", [("pulse", "vgs_m1_pos_v", 2.1), ("pulse_mp", "vgs_mp_neg_v", 2.4)])
def test_post_esd_prints_every_part_and_the_worst(tmp_path, monkeypatch, capsys, case, binding, worst):
    # M1 in the positive pulse binds in one case, MP in the negative pulse in the other
    for polarity in ("pos", "neg"):
        shutil.copy(CASES / f"{case}_{polarity}.txt", tmp_path / f"esd_{polarity}.txt")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "esd")
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.out.splitlines())}
    parts = [f"{part}_{polarity}_v" for polarity in ("pos", "neg") for part in ("vgs_m1", "vgs_mp", "vgd_mp")]
    assert code == 0 and sorted(figures) == sorted([*parts, "vgs_peak_v"])
    assert figures["vgs_peak_v"] == pytest.approx(worst, abs=1e-6)
    assert abs(figures[binding]) == pytest.approx(worst, abs=1e-6)


def test_post_esd_refuses_a_garbled_pulse(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pulse_pos.txt", tmp_path / "esd_pos.txt")
    shutil.copy(CASES / "pulse_truncated.txt", tmp_path / "esd_neg.txt")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "esd")
    assert code == 1 and output.out == "" and "esd_neg.txt" in output.err


def test_post_noise_prints_nf(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "pad_noise.txt", tmp_path / "noise.txt")
    shutil.copy(CASES / "noise_parts.txt", tmp_path / "noise_parts.txt")
    code, output = _run_post(monkeypatch, capsys, tmp_path, "noise")
    assert code == 0 and "nf_db = 6.0" in output.out and "contributor xcore.xamp.xm1: 60.0 %" in output.out


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["post", "sp"]) == 2


# noise contributors

def test_noise_contributors_ranked_and_cells_summed():
    # powers: xm1 cells 9 + 9, xm5 6, xrf 4, coil 1 + 1, of 30 in all
    ranked = measure.noise_contributors(CASES / "noise_parts.txt")
    assert [name for name, _ in ranked] == ["xcore.xamp.xm1", "xbuffer.xm5", "xcore.xamp.xrf", "xcoil"]
    assert [share for _, share in ranked] == pytest.approx([0.6, 0.2, 4 / 30, 2 / 30], rel=1e-6)


def test_noise_contributors_in_both_orders(tmp_path):
    lines = (CASES / "noise_parts.txt").read_text().splitlines()
    reordered = tmp_path / "noise_parts.txt"
    reordered.write_text("\n".join(lines[:3] + lines[:2:-1]) + "\n")
    forward, backward = measure.noise_contributors(CASES / "noise_parts.txt"), measure.noise_contributors(reordered)
    assert [name for name, _ in backward] == [name for name, _ in forward]
    assert [share for _, share in backward] == pytest.approx([share for _, share in forward], rel=1e-12)


def test_noise_contributors_need_devices(tmp_path):
    empty = tmp_path / "noise_parts.txt"
    empty.write_text("frequency = 2.4e9\nonoise_spectrum = 1e-9\n")
    with pytest.raises(measure.MeasurementError):
        measure.noise_contributors(empty)
