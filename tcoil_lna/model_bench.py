"""Model bench: model/lna.va fitted to the transistors at one corner, then run alone."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tcoil_lna import measure, model_fit, post, twotone
from tcoil_lna.measure import MeasurementError

CENTRE = 2.4e9
TONES = (2.4e9, 2.5e9)
TRANSISTOR_DBM = -40.0
MODEL_DBM = [-45.0, -40.0, -35.0, -30.0, -25.0, -20.0]
INTERCEPT_LEVELS = 3
OSDI = Path("build/model/lna.osdi")

# Records start from the operating point and drop their first 5 ns, while the tones build up
# through the DC block; the window then holds whole 10 ns beat periods. The transistors' record
# gave the same IM3 within 0.01 dB with a 1 ps or a 4 ps largest step, and 10 or 5 ns dropped.
TRANSISTOR_RECORD = (5e-9, 25e-9)
MODEL_RECORD = (5e-9, 105e-9)
STEP = 0.5e-12
MAX_STEP = 4e-12

FIXTURE = """\
* DC block and pad estimate
xpad rfin 0 cparasitic c=40f
cblock port rfin 100p
"""

TRANSISTORS = """\
.include {root}/spice/tcoil_lna.spice
.include {root}/spice/tcoil.spice
vsupply supply 0 {{vdd}}
lbond supply bond 1n
rbond bond vdd_ip 0.2
.param vss_wire = 0.3n
lgnd vss_ip gnd_bond {{vss_wire}}
rgnd gnd_bond 0 0.1
xdut rfin rfout vdd_ip vss_ip vdd_ip tcoil_lna
"""

MODEL = """\
.include {params}
.model lna_model tcoil_lna_model r_in={{model_r_in}} c_in={{model_c_in}} g1={{model_g1}} g3={{model_g3}}
+ r_out={{model_r_out}} c_out={{model_c_out}} tau={{model_tau}} en={{model_en}}
nlna rfin rfout lna_model
"""

SP = """\
v1 port 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.sp lin 31 1G 4G
.control
{pre}run
let Rbase = 50
wrs2p {name}.s2p
.endc
"""

NOISE = """\
vsrc drive 0 dc 0 ac 1
rsource drive port 50 noisy=0
rload rfout 0 50 noisy=0
.noise v(rfout) vsrc lin 1 2.4G 2.4G 1
.control
{pre}run
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata {name}.txt inoise_spectrum
.endc
"""

TWOTONE = """\
vtone1 drive 0 dc 0 sin(0 {emf:.9e} {first:g} 0)
vtone2 drive2 drive dc 0 sin(0 {emf:.9e} {second:g} 0)
rsource drive2 port 50
rload rfout 0 50
.control
{pre}set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} {start:g} {max_step:g}
linearize v(rfout)
wrdata {name}.txt v(rfout)
.endc
"""

# lines after which ngspice's results are worthless; warnings it recovers from are not among them
ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no such command|unable to open|^undefined parameter|is not a valid .* line|"
                    r"too (few|many) parameters for subcircuit", re.I | re.M)


def emf(pin_dbm):
    """EMF amplitude of a 50 ohm source whose available power is pin_dbm."""
    return 2 * math.sqrt(2 * model_fit.SOURCE_OHMS * 1e-3 * 10 ** (pin_dbm / 10))


def simulate(folder, name, body, header, netlist=None):
    """Write and run one deck; an ngspice error or non-zero exit raises."""
    includes = f".include {header}\n" + (f".include {netlist}\n" if netlist else "")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n{includes}{body}.end\n")
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    found = [match.group(0).strip() for match in ERRORS.finditer(done.stdout + done.stderr)]
    if done.returncode != 0 or found:
        raise MeasurementError(f"ngspice failed in {name}.sp (exit {done.returncode}, {found[:2]}); see {log}")


def transistor_runs(folder, header, netlist, root):
    circuit = TRANSISTORS.format(root=root) + FIXTURE
    simulate(folder, "sp_transistors", circuit + SP.format(pre="", name="sp_transistors"), header, netlist)
    simulate(folder, "noise_transistors", circuit + NOISE.format(pre="", name="noise_transistors"), header, netlist)
    # KLU runs the transistors' record about 2.5 times as fast as the sparse solver with every block
    # extracted. It breaks .noise, so the other runs keep the sparse solver.
    start, stop = TRANSISTOR_RECORD
    simulate(folder, "twotone_transistors", circuit + TWOTONE.format(
        pre="option klu\n", name="twotone_transistors", first=TONES[0], second=TONES[1], emf=emf(TRANSISTOR_DBM),
        step=STEP, stop=stop, start=start, max_step=MAX_STEP), header, netlist)


def model_runs(folder, header, params):
    pre = f"pre_osdi {OSDI.resolve()}\n"
    circuit = MODEL.format(params=params) + FIXTURE
    simulate(folder, "sp_model", circuit + SP.format(pre=pre, name="sp_model"), header)
    simulate(folder, "noise_model", circuit + NOISE.format(pre=pre, name="noise_model"), header)
    start, stop = MODEL_RECORD
    for index, level in enumerate(MODEL_DBM):
        name = f"twotone_model_{index}"
        simulate(folder, name, circuit + TWOTONE.format(
            pre=pre, name=name, first=TONES[0], second=TONES[1], emf=emf(level),
            step=STEP, stop=stop, start=start, max_step=MAX_STEP), header)


def at_centre(network):
    index = int(np.argmin(np.abs(network.f - CENTRE)))
    if abs(network.f[index] - CENTRE) > 1e3:
        raise MeasurementError(f"the sweep has no point at {CENTRE:g} Hz")
    return network.s[index]


def record(path, pin_dbm):
    time, values = twotone.read_record(path, "v(rfout)")
    return twotone.intermod(time, values, TONES[0], TONES[1], pin_dbm)


def write_levels(path, rows):
    lines = [",".join(twotone.LEVEL_COLUMNS)] + [f"{pin:.3f},{fund:.4f},{im3:.4f}" for pin, fund, im3 in rows]
    path.write_text("\n".join(lines) + "\n")


def level_row(pin_dbm, result):
    side = result["sides"][result["worst"]]
    return pin_dbm, side["fund_dbm"], side["im3_dbm"]


def run(folder, header, netlist, root):
    figures = {}

    # transistors
    transistor_runs(folder, header, netlist, root)
    network = measure.read_touchstone(folder / "sp_transistors.s2p")
    measure.check_forward(network, 1e9, 4e9)
    transistor_s = at_centre(network)
    transistor_nf = measure.spot_noise_figure_db(folder / "noise_transistors.txt", CENTRE)
    transistor_tones = record(folder / "twotone_transistors.txt", TRANSISTOR_DBM)
    write_levels(folder / "twotone_transistors.csv", [level_row(TRANSISTOR_DBM, transistor_tones)])

    # fit
    params = model_fit.linear(transistor_s, CENTRE)
    params["en"] = model_fit.noise(params, transistor_nf, CENTRE)
    params["g3"], angle = model_fit.cubic(params, transistor_tones, emf(TRANSISTOR_DBM))
    model_fit.write(params, folder / "lna_model.param")
    for name in model_fit.NAMES:
        print(f"fit {name}: {params[name]:.6g}")
    print(f"fit IM3 phase against its fundamentals: {math.degrees(angle):.1f} deg "
          f"({'expanding' if params['g3'] > 0 else 'compressing'}), {transistor_tones['worst']} side")

    # model alone
    model_runs(folder, header, folder / "lna_model.param")
    model_network = measure.read_touchstone(folder / "sp_model.s2p")
    model_s = at_centre(model_network)
    model_nf = measure.spot_noise_figure_db(folder / "noise_model.txt", CENTRE)
    rows = [level_row(level, record(folder / f"twotone_model_{index}.txt", level))
            for index, level in enumerate(MODEL_DBM)]
    write_levels(folder / "twotone_model.csv", rows)
    iip3, fund_slope, im3_slope = twotone.intercept(rows[:INTERCEPT_LEVELS])

    transistor_s21 = 20 * math.log10(abs(transistor_s[1, 0]))
    model_s21 = 20 * math.log10(abs(model_s[1, 0]))
    band_error = np.max(np.abs(measure.s_db(model_network, 2, 1) - measure.s_db(network, 2, 1)))
    figures["iip3_dbm"] = iip3
    figures["s21_err_db"] = abs(model_s21 - transistor_s21)
    figures["iip3_transistors_dbm"] = transistor_tones["iip3_dbm"]
    figures["s21_transistors_db"] = transistor_s21
    figures["s21_model_db"] = model_s21
    figures["s21_phase_err_deg"] = abs(math.degrees(np.angle(model_s[1, 0] / transistor_s[1, 0])))
    figures["s21_band_err_db"] = float(band_error)
    figures["nf_transistors_db"] = transistor_nf
    figures["nf_model_db"] = model_nf
    print(f"model slopes {fund_slope:.3f} and {im3_slope:.3f} over {MODEL_DBM[0]:g} to "
          f"{MODEL_DBM[INTERCEPT_LEVELS - 1]:g} dBm")
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model: {OSDI} is missing; run 'make model'", file=sys.stderr)
        return 1
    try:
        figures = run(folder, header, netlist, Path.cwd())
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
