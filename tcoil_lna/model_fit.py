"""Parameters of model/lna.va from the transistors' S-parameters, noise figure and two-tone record."""

import math

import numpy as np
import skrf

from tcoil_lna.measure import BOLTZMANN, T0, MeasurementError

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0

# bench fixture between the 50 ohm source and RFIN
C_BLOCK = 100e-12
C_PAD = 40e-15

NAMES = ["r_in", "c_in", "g1", "g3", "r_out", "c_out", "tau", "en"]


def _omega(frequency):
    return 2 * math.pi * frequency


def _parallel(first, second):
    return first * second / (first + second)


def output_load(params, frequency):
    """RFOUT's node impedance: the model's output in parallel with the 50 ohm load."""
    output = 1 / (1 / params["r_out"] + 1j * _omega(frequency) * params["c_out"])
    return _parallel(output, LOAD_OHMS)


def allpass(params, frequency):
    """Two first-order sections (1 - s tau) / (1 + s tau)."""
    s = 1j * _omega(frequency)
    return ((1 - s * params["tau"]) / (1 + s * params["tau"])) ** 2


def control_transfer(params, frequency):
    """The transconductance's control voltage over the source EMF, through the DC block and pad."""
    omega = _omega(frequency)
    shunt = 1 / (1 / params["r_in"] + 1j * omega * (params["c_in"] + C_PAD))
    rfin = shunt / (SOURCE_OHMS + 1 / (1j * omega * C_BLOCK) + shunt)
    return rfin * allpass(params, frequency)


def _rc(admittance, frequency, what, inductive=False):
    """R || C of an admittance; with inductive=True an inductive part gives C = 0 instead of failing."""
    if admittance.real <= 0:
        raise MeasurementError(f"{what} {admittance:.4g} S has no positive real part: no R || C fits it")
    if admittance.imag < 0 and not inductive:
        raise MeasurementError(f"{what} {admittance:.4g} S is inductive: no R || C fits it")
    return 1 / admittance.real, max(admittance.imag, 0.0) / _omega(frequency)


def fixture(frequency):
    """ABCD matrix of the DC block in series and the pad to ground, source side first."""
    omega = _omega(frequency)
    block = np.array([[1, 1 / (1j * omega * C_BLOCK)], [0, 1]])
    pad = np.array([[1, 0], [1j * omega * C_PAD, 1]])
    return block @ pad


def admittances(s, frequency):
    """Y matrix of the IP between RFIN and RFOUT, from S of the IP in the fixture (50 ohm ports)."""
    s = np.asarray(s, dtype=complex)
    if s.shape != (2, 2) or not np.all(np.isfinite(s)):
        raise MeasurementError("not a finite 2x2 S matrix")
    if abs(s[1, 0]) <= abs(s[0, 1]):
        raise MeasurementError("|S21| is not above |S12|: ports swapped or no gain")
    chain = np.linalg.solve(fixture(frequency), skrf.network.s2a(s[None], SOURCE_OHMS)[0])
    return skrf.network.z2y(skrf.network.a2z(chain[None]))[0]


def scattering(params, frequency):
    """S matrix of the model in the fixture, the inverse of admittances for a unilateral two-port."""
    omega = _omega(frequency)
    y = np.array([[1 / params["r_in"] + 1j * omega * params["c_in"], 0],
                  [params["g1"] * allpass(params, frequency), 1 / params["r_out"] + 1j * omega * params["c_out"]]])
    chain = fixture(frequency) @ skrf.network.z2a(skrf.network.y2z(y[None]))[0]
    return skrf.network.a2s(chain[None], SOURCE_OHMS)[0]


def linear(s, frequency):
    """R_in, C_in, g1, R_out, C_out and tau from the IP's S matrix at one frequency.

    The model is a unilateral two-port at the IP's pins, with the DC block and pad taken off.
    Y11 gives R_in || C_in and Y22 gives R_out || C_out. The transconductance is then chosen so
    that the model's own S21 in the fixture equals the IP's, because MP's gate-drain capacitance
    makes Y12 large enough that Y21 alone misses S21 by more than half a decibel. The all-pass
    takes that transconductance's phase, lagging by 0 to 360 degrees. An input that looks
    inductive at the fit frequency (the stage's loop lags) keeps its R_in and gets no C_in, since a
    negative capacitance would make the model unstable in a transient. S21 is still matched, and
    only the model's S11 differs.
    """
    y = admittances(s, frequency)
    r_in, c_in = _rc(y[0, 0], frequency, "Y11", inductive=True)
    r_out, c_out = _rc(y[1, 1], frequency, "Y22")
    params = {"r_in": r_in, "c_in": c_in, "g1": 1.0, "g3": 0.0, "r_out": r_out, "c_out": c_out, "tau": 0.0, "en": 0.0}

    # S21 of the unilateral model is proportional to its transconductance
    transconductance = complex(np.asarray(s)[1, 0]) / scattering(params, frequency)[1, 0]

    # each section lags by 2 atan(omega tau), so two share the phase equally
    lag = -np.angle(transconductance) % (2 * math.pi)
    params.update(g1=float(abs(transconductance)), tau=math.tan(lag / 4) / _omega(frequency))
    return params


def noise(params, nf_db, frequency):
    """en (V^2/Hz at the control node) that gives the model the transistors' NF."""
    if not math.isfinite(nf_db) or nf_db < 0:
        raise MeasurementError(f"noise figure {nf_db!r} dB is not a positive number")
    gain = abs(control_transfer(params, frequency)) ** 2
    return (10 ** (nf_db / 10) - 1) * 4 * BOLTZMANN * T0 * SOURCE_OHMS * gain


def cubic(params, twotone, emf):
    """g3 from a two-tone result (twotone.intermod) with both tones at EMF amplitude emf.

    The worse IM3 side sets |g3|: its ratio to the fundamental at RFOUT, taken back through the
    model's own input and output networks. The sign follows from the IM3 phase against its
    fundamentals, less the phase that the output network adds to that combination.
    """
    side = twotone["sides"][twotone["worst"]]
    near, far = (twotone["low"], twotone["high"]) if twotone["worst"] == "lower" else (twotone["high"], twotone["low"])
    product = side["frequency"]

    ratio = abs(side["product"]) / abs(side["fundamental"])
    near_control = abs(control_transfer(params, near)) * emf
    far_control = abs(control_transfer(params, far)) * emf
    load = abs(output_load(params, near)) / abs(output_load(params, product))
    magnitude = 4 / 3 * params["g1"] * ratio * load / (near_control * far_control)

    curvature = (np.angle(output_load(params, product)) - 2 * np.angle(output_load(params, near))
                 + np.angle(output_load(params, far)))
    angle = float(np.angle(np.exp(1j * (side["angle"] - curvature))))
    sign = 1.0 if math.cos(angle) > 0 else -1.0
    return sign * magnitude, angle


def write(params, path):
    missing = [name for name in NAMES if name not in params or not math.isfinite(params[name])]
    if missing:
        raise MeasurementError(f"parameters {', '.join(missing)} are missing or not finite")
    path.write_text(".param " + " ".join(f"model_{name}={params[name]:.9e}" for name in NAMES) + "\n")
