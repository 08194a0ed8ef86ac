"""S-parameter, noise-figure and pulse-peak measurements on ngspice output."""

import math
import re
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0


class MeasurementError(Exception):
    pass


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise MeasurementError(f"{path}: empty file")
    return path


# Touchstone from ngspice's wrs2p

def read_touchstone(path):
    """A two-port from a Touchstone file, refusing anything short, ragged or non-numeric."""
    path = _existing(path)
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("!", 1)[0].strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 9:
            raise MeasurementError(f"{path}:{number}: expected 9 numbers for a two-port, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {text!r}") from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two frequency points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: frequencies do not rise")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasurementError(f"{path}: scikit-rf could not read it ({error})") from None
    if network.nports != 2 or len(network.f) != len(rows):
        raise MeasurementError(f"{path}: scikit-rf read {network.nports} ports and {len(network.f)} points")
    return network


def _span(network, low, high):
    tolerance = 1e-6 * high
    if network.f[0] > low + tolerance or network.f[-1] < high - tolerance:
        raise MeasurementError(f"the sweep {network.f[0]:g} to {network.f[-1]:g} Hz does not span {low:g} to {high:g} Hz")
    return tolerance


def _band(network, low, high):
    tolerance = _span(network, low, high)
    inside = (network.f >= low - tolerance) & (network.f <= high + tolerance)
    if not inside.any():
        raise MeasurementError(f"no frequency point between {low:g} and {high:g} Hz")
    return inside


def s_db(network, to_port, from_port):
    magnitude = np.abs(network.s[:, to_port - 1, from_port - 1])
    return 20 * np.log10(np.maximum(magnitude, 1e-15))


def band_min_db(network, to_port, from_port, low, high):
    return float(np.min(s_db(network, to_port, from_port)[_band(network, low, high)]))


def band_max_db(network, to_port, from_port, low, high):
    return float(np.max(s_db(network, to_port, from_port)[_band(network, low, high)]))


def at_db(network, to_port, from_port, frequency):
    """|S| in dB at one frequency, interpolated linearly between the two nearest points."""
    _span(network, frequency, frequency)
    return float(np.interp(frequency, network.f, s_db(network, to_port, from_port)))


def rollett_k(network):
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def k_min(network, low, high):
    return float(np.min(rollett_k(network)[_band(network, low, high)]))


def edwards_sinsky_mu(network):
    """The load-side geometric stability factor; above 1 is unconditionally stable, alone."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def mu_min(network, low, high):
    return float(np.min(edwards_sinsky_mu(network)[_band(network, low, high)]))


def check_forward(network, low, high):
    """An amplifier gains forward: reverse gain well above forward gain means the ports are swapped."""
    inside = _band(network, low, high)
    excess = np.median(s_db(network, 1, 2)[inside] - s_db(network, 2, 1)[inside])
    if excess > 3:
        raise MeasurementError(f"S12 exceeds S21 by {excess:.1f} dB over the band: ports swapped")


# ngspice wrdata with wr_singlescale and wr_vecnames

def read_wrdata(path, names):
    """Columns of a wrdata file by vector name; the scale comes first."""
    path = _existing(path)
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: no header")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} in header {header}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields under {len(header)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return {name: data[:, header.index(name)] for name in [header[0], *names]}


# noise figure

def noise_figure_db(input_noise, source_ohms=50.0):
    """F referred to a source at 290 K, from the input-referred noise density in V/sqrt(Hz)
    of a bench whose source resistor is noiseless."""
    if not input_noise > 0 or not math.isfinite(input_noise):
        raise MeasurementError(f"input noise {input_noise!r} V/sqrt(Hz) is not a positive number")
    source = 4 * BOLTZMANN * T0 * source_ohms
    return 10 * math.log10(1 + input_noise**2 / source)


def spot_noise_figure_db(path, frequency):
    """F at one frequency from a wrdata file of inoise_spectrum that holds that point alone."""
    columns = read_wrdata(path, ["inoise_spectrum"])
    if len(columns["frequency"]) != 1 or abs(columns["frequency"][0] - frequency) > 1e3:
        raise MeasurementError(f"{Path(path).name} holds {list(columns['frequency'])} Hz, not the single point {frequency:g} Hz")
    return noise_figure_db(float(columns["inoise_spectrum"][0]))


def noise_contributors(path, prefix="xdut."):
    """Output noise power by block instance, largest first, from ngspice's 'print all' of a noise
    plot. Totals are the names that no other name extends with '_'; cells named X_0, X_1 ... are
    summed as X."""
    path = _existing(path)
    densities = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.startswith("onoise_") or "." not in line.partition(" = ")[0]:
            continue
        name, _, value = line.partition(" = ")
        try:
            densities[name.strip()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    def extends_another(name):
        return any(name[:index] in densities for index, letter in enumerate(name) if letter == "_")

    totals = [name for name in densities if not extends_another(name)]
    if not totals:
        raise MeasurementError(f"{path}: no device noise")
    powers = {}
    for name in totals:
        instance = name.split(".", 1)[1].rsplit(".", 1)[0]
        instance = instance.removeprefix(prefix)
        instance = ".".join(part.rstrip("0123456789").rstrip("_") if re.fullmatch(r"x\w+_\d+", part) else part
                            for part in instance.split("."))
        powers[instance] = powers.get(instance, 0.0) + densities[name] ** 2
    whole = sum(powers.values())
    if not whole > 0:
        raise MeasurementError(f"{path}: total device noise is zero")
    return sorted(((instance, power / whole) for instance, power in powers.items()), key=lambda item: -item[1])


# pulse peak

def signed_peak(values):
    """The sample of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("empty waveform")
    return float(values[np.argmax(np.abs(values))])


def worst_magnitude(peaks):
    if not peaks:
        raise MeasurementError("no peaks to compare")
    return max(abs(peak) for peak in peaks)


def input_device_peaks(path):
    """Signed peaks of M1's V_GS and MP's V_GS and V_GD in one pulse's wrdata file, whose node
    voltages are against VSS. MP's V_GS is taken as V(VDD) - V(gp), positive with the gate below the source."""
    columns = read_wrdata(path, ["vgs", "v_vdd", "v_gp", "v_out"])
    return {
        "vgs_m1": signed_peak(columns["vgs"]),
        "vgs_mp": signed_peak(columns["v_vdd"] - columns["v_gp"]),
        "vgd_mp": signed_peak(columns["v_gp"] - columns["v_out"]),
    }
