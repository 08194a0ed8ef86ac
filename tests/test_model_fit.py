import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
import skrf

from tcoil_lna import measure, model_fit, twotone
from tcoil_lna.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
LOW, HIGH = 2.4e9, 2.5e9
STEP = 0.5e-12
WINDOW = (5e-9, 25e-9)

# near the fitted tt values
PARAMS = {"r_in": 51.4, "c_in": 1.01e-12, "g1": 0.206, "g3": -14.9, "r_out": 25.1, "c_out": 0.96e-12,
          "tau": 21.9e-12, "en": 2.75e-19}


def grid(window=WINDOW):
    count = int(round((window[1] - window[0]) / STEP))
    return window[0] + STEP * np.arange(count + 1)


def cubic_record(g1, g3, amplitude, extra=()):
    """Output of g1 x + g3 x^3 for two equal cosines, plus any (frequency, amplitude) tones."""
    time = grid()
    drive = amplitude * (np.cos(2 * np.pi * LOW * time) + np.cos(2 * np.pi * HIGH * time))
    values = g1 * drive + g3 * drive**3
    for frequency, size in extra:
        values = values + size * np.cos(2 * np.pi * frequency * time)
    return time, values


def model_record(params, emf):
    """RFOUT of the model in the fixture, built bin by bin over one whole window."""
    time = grid()[:-1]
    span = len(time) * STEP
    control = np.zeros_like(time)
    for frequency in (LOW, HIGH):
        phasor = emf * model_fit.control_transfer(params, frequency)
        control += np.real(phasor * np.exp(2j * np.pi * frequency * time))
    current = params["g1"] * control + params["g3"] * control**3
    spectrum = np.fft.rfft(current)
    frequencies = np.fft.rfftfreq(len(time), STEP)
    frequencies[0] = 1.0 / span
    loads = np.array([model_fit.output_load(params, frequency) for frequency in frequencies])
    output = np.fft.irfft(-spectrum * loads, len(time))
    return np.append(time, time[-1] + STEP), np.append(output, output[0])


def dbm(amplitude, ohms=50.0):
    return 10 * math.log10(amplitude**2 / (2 * ohms) / 1e-3)


def write_record(path, time, values):
    rows = "\n".join(f" {t:.12e}  {v:.12e}" for t, v in zip(time, values))
    path.write_text(f"time v(rfout)\n{rows}\n")


# spectrum and intercept

def test_known_cubic_intercept():
    g1, g3, amplitude = 0.2, -15.0, 2e-3
    time, values = cubic_record(g1, g3, amplitude)
    result = twotone.intermod(time, values, LOW, HIGH, dbm(amplitude))
    expected = dbm(math.sqrt(4 / 3 * abs(g1 / g3)))
    assert result["sides"]["lower"]["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    assert result["sides"]["upper"]["iip3_dbm"] == pytest.approx(expected, abs=0.2)


def test_factor_of_two_in_g3_moves_iip3_by_three_db():
    amplitude = 2e-3
    single = twotone.intermod(*cubic_record(0.2, -15.0, amplitude), LOW, HIGH, dbm(amplitude))
    double = twotone.intermod(*cubic_record(0.2, -30.0, amplitude), LOW, HIGH, dbm(amplitude))
    assert single["iip3_dbm"] - double["iip3_dbm"] == pytest.approx(10 * math.log10(2), abs=0.05)


@pytest.mark.parametrize("louder", ["lower", "upper"])
def test_worse_im3_side_picked_in_either_order(louder):
    amplitude = 2e-3
    product = 2 * LOW - HIGH if louder == "lower" else 2 * HIGH - LOW
    record = cubic_record(0.2, -15.0, amplitude, extra=[(product, 3e-6)])
    forward = twotone.intermod(*record, LOW, HIGH, dbm(amplitude))
    reverse = twotone.intermod(*record, HIGH, LOW, dbm(amplitude))
    assert forward["worst"] == reverse["worst"] == louder
    assert forward["iip3_dbm"] == pytest.approx(reverse["iip3_dbm"], abs=1e-9)
    other = "upper" if louder == "lower" else "lower"
    assert forward["iip3_dbm"] < forward["sides"][other]["iip3_dbm"] - 0.5


def test_tones_must_fill_whole_cycles():
    time, values = cubic_record(0.2, -15.0, 2e-3)
    with pytest.raises(MeasurementError, match="whole number of cycles"):
        twotone.intermod(time[:-1000], values[:-1000], LOW, HIGH, -40.0)


def test_tones_closer_than_two_bins_refused():
    time, values = cubic_record(0.2, -15.0, 2e-3)
    with pytest.raises(MeasurementError, match="two bins"):
        twotone.intermod(time, values, LOW, LOW + 50e6, -40.0)


def test_intercept_of_exact_lines():
    rows = [(pin, pin + 10.0, 3 * pin + 30.0) for pin in (-45.0, -40.0, -35.0)]
    iip3, fund_slope, im3_slope = twotone.intercept(rows)
    assert iip3 == pytest.approx(-10.0)
    assert (fund_slope, im3_slope) == pytest.approx((1.0, 3.0))


def test_intercept_outside_cubic_region_refused():
    rows = [(pin, pin + 10.0, 2.5 * pin + 30.0) for pin in (-45.0, -40.0, -35.0)]
    with pytest.raises(MeasurementError, match="cubic region"):
        twotone.intercept(rows)


# records on disk

def test_record_round_trip(tmp_path):
    time, values = cubic_record(0.2, -15.0, 2e-3)
    write_record(tmp_path / "record.txt", time, values)
    read_time, read_values = twotone.read_record(tmp_path / "record.txt", "v(rfout)")
    assert np.allclose(read_values, values)


def test_truncated_record_fails(tmp_path):
    time, values = cubic_record(0.2, -15.0, 2e-3)
    write_record(tmp_path / "record.txt", time, values)
    text = (tmp_path / "record.txt").read_text()
    (tmp_path / "record.txt").write_text(text[: len(text) // 2 + 7])
    with pytest.raises(MeasurementError):
        time, values = twotone.read_record(tmp_path / "record.txt", "v(rfout)")
        twotone.intermod(time, values, LOW, HIGH, -40.0)


def test_garbled_record_fails(tmp_path):
    time, values = cubic_record(0.2, -15.0, 2e-3)
    write_record(tmp_path / "record.txt", time, values)
    lines = (tmp_path / "record.txt").read_text().splitlines()
    lines.insert(500, "Error: timestep too small; time = 5.25e-09")
    (tmp_path / "record.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        twotone.read_record(tmp_path / "record.txt", "v(rfout)")


def test_uneven_record_fails(tmp_path):
    time, values = cubic_record(0.2, -15.0, 2e-3)
    time = time.copy()
    time[100] += 0.2 * STEP
    write_record(tmp_path / "record.txt", time, values)
    with pytest.raises(MeasurementError, match="evenly"):
        twotone.read_record(tmp_path / "record.txt", "v(rfout)")


# fit

def test_linear_round_trip():
    fitted = model_fit.linear(model_fit.scattering(PARAMS, LOW), LOW)
    for name in ("r_in", "c_in", "g1", "r_out", "c_out", "tau"):
        assert fitted[name] == pytest.approx(PARAMS[name], rel=1e-6)


def test_fit_keeps_s21_of_a_bilateral_two_port():
    s = model_fit.scattering(PARAMS, LOW)
    y = model_fit.admittances(s, LOW)
    y[0, 1] = -0.05 * y[1, 0]
    chain = model_fit.fixture(LOW) @ skrf.network.z2a(skrf.network.y2z(y[None]))[0]
    bilateral = skrf.network.a2s(chain[None], 50.0)[0]
    fitted = model_fit.linear(bilateral, LOW)
    assert model_fit.scattering(fitted, LOW)[1, 0] == pytest.approx(bilateral[1, 0], rel=1e-9)
    assert abs(fitted["g1"] - PARAMS["g1"]) > 0.01 * PARAMS["g1"]


def test_inductive_input_keeps_s21():
    s = model_fit.scattering(PARAMS, LOW)
    y = model_fit.admittances(s, LOW)
    y[0, 0] = y[0, 0].real - 1j * abs(y[0, 0].imag)
    chain = model_fit.fixture(LOW) @ skrf.network.z2a(skrf.network.y2z(y[None]))[0]
    inductive = skrf.network.a2s(chain[None], 50.0)[0]
    fitted = model_fit.linear(inductive, LOW)
    assert fitted["c_in"] == 0.0
    assert fitted["r_in"] == pytest.approx(PARAMS["r_in"], rel=1e-6)
    assert model_fit.scattering(fitted, LOW)[1, 0] == pytest.approx(inductive[1, 0], rel=1e-9)


def test_inductive_output_refused():
    s = model_fit.scattering(PARAMS, LOW)
    y = model_fit.admittances(s, LOW)
    y[1, 1] = y[1, 1].real - 1j * abs(y[1, 1].imag)
    chain = model_fit.fixture(LOW) @ skrf.network.z2a(skrf.network.y2z(y[None]))[0]
    with pytest.raises(MeasurementError, match="Y22.*inductive"):
        model_fit.linear(skrf.network.a2s(chain[None], 50.0)[0], LOW)


def test_swapped_ports_refused():
    with pytest.raises(MeasurementError, match="swapped"):
        model_fit.linear(model_fit.scattering(PARAMS, LOW).T, LOW)


@pytest.mark.parametrize("g3", [-14.9, 14.9])
def test_cubic_recovered_with_its_sign(g3):
    params = dict(PARAMS, g3=g3)
    emf = 2 * math.sqrt(2 * 50 * 1e-7)
    result = twotone.intermod(*model_record(params, emf), LOW, HIGH, -40.0)
    fitted, angle = model_fit.cubic(params, result, emf)
    assert fitted == pytest.approx(g3, rel=0.02)
    assert math.copysign(1, fitted) == math.copysign(1, g3)


def test_parameters_written_as_one_param_line(tmp_path):
    model_fit.write(PARAMS, tmp_path / "lna_model.param")
    words = (tmp_path / "lna_model.param").read_text().split()
    assert words[0] == ".param"
    values = {word.split("=")[0]: float(word.split("=")[1]) for word in words[1:]}
    assert values == pytest.approx({f"model_{name}": value for name, value in PARAMS.items()}, rel=1e-8)


def test_missing_parameter_refused(tmp_path):
    with pytest.raises(MeasurementError, match="en"):
        model_fit.write({name: 1.0 for name in model_fit.NAMES if name != "en"}, tmp_path / "lna_model.param")


# the compiled model against its own equations

MODEL_DECK = """model check
.model lna_model tcoil_lna_model {params}
nlna rfin rfout lna_model
cblock port rfin 100p
cpad rfin 0 40f
{body}
.control
pre_osdi {osdi}
{control}
.endc
.end
"""


def ngspice(folder, body, control, params):
    text = " ".join(f"{name}={value:.9e}" for name, value in params.items())
    (folder / "deck.sp").write_text(MODEL_DECK.format(params=text, body=body, control=control,
                                                      osdi=folder / "lna.osdi"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model/lna.va"), "-o", str(folder / "lna.osdi")], check=True,
                   capture_output=True)
    return folder


def test_model_s_parameters(compiled):
    body = "v1 port 0 dc 0 ac 1 portnum 1 z0 50\nv2 rfout 0 dc 0 ac 0 portnum 2 z0 50\n.sp lin 3 2.3G 2.5G"
    ngspice(compiled, body, f"run\nlet Rbase = 50\nwrs2p {compiled / 'model.s2p'}", PARAMS)
    network = measure.read_touchstone(compiled / "model.s2p")
    assert network.f[1] == pytest.approx(LOW)
    assert network.s[1] == pytest.approx(model_fit.scattering(PARAMS, LOW), abs=1e-4)


def test_model_two_tone(compiled, tmp_path):
    emf = 2 * math.sqrt(2 * 50 * 1e-7)
    body = (f"vtone1 drive 0 dc 0 sin(0 {emf:.9e} {LOW:g} 0)\nvtone2 drive2 drive dc 0 sin(0 {emf:.9e} {HIGH:g} 0)\n"
            "rsource drive2 port 50\nrload rfout 0 50")
    control = ("set wr_singlescale\nset wr_vecnames\ntran 0.5p 25n 5n 4p\nlinearize v(rfout)\n"
               f"wrdata {tmp_path / 'record.txt'} v(rfout)")
    ngspice(compiled, body, control, PARAMS)
    time, values = twotone.read_record(tmp_path / "record.txt", "v(rfout)")
    result = twotone.intermod(time, values, LOW, HIGH, -40.0)
    fitted, _ = model_fit.cubic(PARAMS, result, emf)
    assert fitted == pytest.approx(PARAMS["g3"], rel=0.02)


def test_model_noise_figure(compiled, tmp_path):
    params = dict(PARAMS, en=model_fit.noise(PARAMS, 4.08, LOW))
    body = ("vsrc drive 0 dc 0 ac 1\nrsource drive port 50 noisy=0\nrload rfout 0 50 noisy=0\n"
            ".noise v(rfout) vsrc lin 1 2.4G 2.4G 1")
    control = ("run\nsetplot noise1\nset wr_singlescale\nset wr_vecnames\n"
               f"wrdata {tmp_path / 'noise.txt'} inoise_spectrum")
    ngspice(compiled, body, control, params)
    density = measure.read_wrdata(tmp_path / "noise.txt", ["inoise_spectrum"])["inoise_spectrum"][0]
    assert measure.noise_figure_db(float(density)) == pytest.approx(4.08, abs=0.01)
