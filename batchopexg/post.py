"""Figures of each bench, from the files its deck wrote.

Run as `python3 -m batchopexg.post BENCH [FOLDER]` after the deck. FOLDER
defaults to $SIGNOFF_DIR. Prints one `name = value` line for each figure and
exits non-zero when a figure can't be computed.
"""

import math
import os
import sys

import numpy as np

from batchopexg import measure

CHOP_PERIOD = 20e-6
CHOP_FREQUENCY = 1 / CHOP_PERIOD
NOMINAL_GAIN = 100.0

# run lengths of the decks; a run that stopped early gives no figure
STOP = {"tran_dc": 600e-6, "tran_dc_fullscale": 600e-6, "tran_gain": 1.3e-3, "tran_offset": 300e-6,
        "cmrr": 1.1e-3, "psrr": 1.1e-3, "startup": 600e-6, "startup_offset": 600e-6, "reset_current": 60e-6,
        "overload": 1.5e-3, "common_mode": 2.3e-3, "fullscale_long": 10e-3, "test_mode": 984e-6,
        "release": 150e-6}

# what ngspice prints when its .op failed and it took the end of a short
# transient instead; such a state is no operating point
TRANSIENT_FALLBACK = "Transient op started"

# startup is judged against the gain the channel must have, not its own end value
STARTUP_INPUT = 2.5e-3
STARTUP_TOLERANCE = 0.02
STARTUP_GAIN_DB = (39.5, 40.5)
STARTUP_EN_RISE = 50e-6
STARTUP_RAMP_END = 10e-6
OVERLOAD_END = 501e-6


def tran_dc(folder, bench="tran_dc"):
    data = measure.read_table(os.path.join(folder, f"{bench}.dat"), ["time", "out", "in", "idd"])
    t, stop = data["time"], STOP[bench]
    output = measure.period_average(t, data["out"], stop, CHOP_PERIOD, 10)
    inputs = measure.period_average(t, data["in"], stop, CHOP_PERIOD, 10)
    supply = measure.period_average(t, data["idd"], stop, CHOP_PERIOD, 10)
    return {"gain_db": measure.signed_db(output / inputs), "idd_ua": supply * 1e6}


def tran_dc_fullscale(folder):
    return {"gain_db": tran_dc(folder, "tran_dc_fullscale")["gain_db"]}


def tran_gain(folder):
    data = measure.read_table(os.path.join(folder, "tran_gain.dat"), ["time", "out", "in"])
    t, stop = data["time"], STOP["tran_gain"]
    start = stop - 1e-3
    output = measure.fourier(t, data["out"], 1e3, start, stop)
    inputs = measure.fourier(t, data["in"], 1e3, start, stop)
    return {"gain_db": measure.phase_gain_db(output / inputs)}


def tran_offset(folder):
    data = measure.read_table(os.path.join(folder, "tran_offset.dat"), ["time", "out"])
    t, stop = data["time"], STOP["tran_offset"]
    output = measure.average(t, data["out"], stop - 200e-6, stop)
    return {"offset_uv": output / NOMINAL_GAIN * 1e6}


def _rejection(folder, bench, disturbance):
    """Nominal gain over the gain from the disturbance to the output, at 1 kHz.

    The disturbance starts at 100 us, after the release of reset, and the
    window is one period of it from there. The channel's own gain is held to
    within 0.5 dB of the nominal 40 dB by the gain rows.
    """
    data = measure.read_table(os.path.join(folder, f"{bench}.dat"), ["time", "out", disturbance])
    t, stop = data["time"], STOP[bench]
    start = stop - 1e-3
    disturbance_gain = (measure.fourier(t, data["out"], 1e3, start, stop)
                        / measure.fourier(t, data[disturbance], 1e3, start, stop))
    if abs(disturbance_gain) == 0:
        raise measure.MeasureError(f"{bench}: no response to the disturbance at all")
    return 20 * math.log10(NOMINAL_GAIN / abs(disturbance_gain))


def cmrr(folder):
    return {"cmrr_db": _rejection(folder, "cmrr", "common")}


def psrr(folder):
    return {"psrr_db": _rejection(folder, "psrr", "supply")}


def reset_current(folder):
    data = measure.read_table(os.path.join(folder, "reset_current.dat"), ["time", "inp", "inn"])
    t, stop = data["time"], STOP["reset_current"]
    currents = [measure.average(t, data[side], stop - 30e-6, stop) for side in ("inp", "inn")]
    return {"electrode_na": abs(measure.worst(currents)) * 1e9}


# test_mode windows (end, periods), after the frames of benches/test_mode.sp.
# Ctest is one unit and Cin 104.
TEST_UNITS = 104
SOURCE_RESISTANCE = 10e3
MINUS_WINDOW = (524e-6, 4)
PLUS_WINDOW = (804e-6, 3)
SIGNAL_WINDOW = (STOP["test_mode"], 3)
UNIT_RAMP = (0.2e-6, 0.8e-6)


def _window_average(t, v, window):
    stop, count = window
    return measure.period_average(t, v, stop, CHOP_PERIOD, count)


def _check_accepted(t, tdo, supply, window, frame):
    """Refuse a frame that TDO did not acknowledge throughout its window."""
    stop, count = window
    inside = (t >= stop - count * CHOP_PERIOD) & (t <= stop)
    if not np.any(inside):
        raise measure.MeasureError(f"test_mode: no samples in the {frame} window")
    if np.any(tdo[inside] < supply[inside] / 2):
        raise measure.MeasureError(f"test_mode: TDO is low after the {frame} frame, which was refused")


def test_mode(folder):
    data = measure.read_table(os.path.join(folder, "test_mode.dat"),
                              ["time", "out", "in", "tdo", "supply", "test", "unit_cap"])
    t = data["time"]
    _check_accepted(t, data["tdo"], data["supply"], MINUS_WINDOW, "minus")
    _check_accepted(t, data["tdo"], data["supply"], PLUS_WINDOW, "plus")

    minus = _window_average(t, data["out"], MINUS_WINDOW)
    plus = _window_average(t, data["out"], PLUS_WINDOW)
    level = _window_average(t, data["test"], PLUS_WINDOW)
    signal_gain = _window_average(t, data["out"], SIGNAL_WINDOW) / _window_average(t, data["in"], SIGNAL_WINDOW)
    unit = measure.average(t, data["unit_cap"], *UNIT_RAMP)
    if not (unit > 0 and level > 0):
        raise measure.MeasureError(f"test_mode: unit capacitance {unit} F or VTEST {level} V is not positive")

    # the injection bypasses the electrodes, so it reads 4 R_s Cin / T more gain
    electrode_loss = 1 + 4 * SOURCE_RESISTANCE * TEST_UNITS * unit / CHOP_PERIOD
    gain = (plus - minus) / (2 * level / TEST_UNITS) / electrode_loss
    return {"gain_error_pct": (gain / signal_gain - 1) * 100, "offset_uv": (plus + minus) / (2 * gain) * 1e6,
            "gain_db": measure.signed_db(gain), "signal_gain_db": measure.signed_db(signal_gain),
            "unit_cap_ff": unit * 1e15}


def _check_operating_point(folder):
    """Refuse a run whose .op fell back to ngspice's transient operating point."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            log = handle.read()
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from error
    if TRANSIENT_FALLBACK in log:
        raise measure.MeasureError(".op did not converge: ngspice fell back to a transient operating point")


def overload(folder):
    data = measure.read_table(os.path.join(folder, "overload.dat"), ["time", "out"])
    return {"recovery_us": _settle(data["time"], data["out"], STOP["overload"], OVERLOAD_END, "overload")}


def common_mode(folder):
    data = measure.read_table(os.path.join(folder, "common_mode.dat"), ["time", "out", "in"])
    t, stop = data["time"], STOP["common_mode"]
    output = measure.average(t, data["out"], stop - 2e-3, stop)
    inputs = measure.average(t, data["in"], stop - 2e-3, stop)
    return {"gain_db": measure.signed_db(output / inputs)}


def fullscale_long(folder):
    data = measure.read_table(os.path.join(folder, "fullscale_long.dat"), ["time", "out", "input_cm"])
    t, stop = data["time"], STOP["fullscale_long"]
    output = measure.period_average(t, data["out"], stop, CHOP_PERIOD, 10)
    level = [measure.period_average(t, data["input_cm"], end, CHOP_PERIOD, 10) for end in (stop - 5e-3, stop)]
    return {"gain_db": measure.signed_db(output / STARTUP_INPUT), "input_cm_mv": level[1] * 1e3,
            "input_cm_drift_mv_per_ms": (level[1] - level[0]) * 1e3 / 5}


def read_values(path, names):
    try:
        with open(path) as handle:
            pairs = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"can't read {path}: {error}") from error
    values = {}
    for pair in pairs:
        if len(pair) != 2:
            raise measure.MeasureError(f"{path}: unparsed line {pair}")
        try:
            values[pair[0]] = float(pair[1])
        except ValueError as error:
            raise measure.MeasureError(f"{path}: unparsed line {pair}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"{path}: missing {missing}")
    return values


def _loop(folder, bench):
    data = measure.read_table(os.path.join(folder, f"{bench}.dat"), ["frequency", "re", "im"])
    return measure.phase_margin(data["frequency"], data["re"] + 1j * data["im"])


def stb_ota(folder):
    _check_operating_point(folder)
    values = read_values(os.path.join(folder, "stb_ota_op.txt"), ["input_cm", "output_diff", "hold_p", "hold_n"])
    offset = measure.worst([values["input_cm"], values["output_diff"]])
    hold = measure.worst([values["hold_p"], values["hold_n"]])
    return {"pm_deg": _loop(folder, "stb_ota"), "input_dc_mv": abs(offset) * 1e3, "hold_pa": abs(hold) * 1e12}


def stb_cmfb(folder):
    _check_operating_point(folder)
    data = measure.read_table(os.path.join(folder, "stb_cmfb.dat"),
                              ["frequency", "tv_re", "tv_im", "ti_re", "ti_im"])
    loop = measure.double_injection(data["tv_re"] + 1j * data["tv_im"], data["ti_re"] + 1j * data["ti_im"])
    return {"pm_deg": measure.phase_margin(data["frequency"], loop)}


def noise(folder):
    _check_operating_point(folder)
    data = measure.read_table(os.path.join(folder, "noise.dat"), ["frequency", "density"])
    floor = measure.harmonic_noise(data["frequency"], data["density"], CHOP_FREQUENCY)
    return {"white_nv": floor * 1e9}


def _settle(t, output, stop, start, case):
    low, high = (STARTUP_INPUT * 10 ** (gain / 20) for gain in STARTUP_GAIN_DB)
    final = measure.period_average(t, output, stop, CHOP_PERIOD, 5)
    if not low <= final <= high:
        raise measure.MeasureError(
            f"startup {case}: output ends at {final * 1e3:.2f} mV, "
            f"outside {low * 1e3:.1f} to {high * 1e3:.1f} mV")
    return measure.settle_time(t, output, final, STARTUP_TOLERANCE, start, 5 * CHOP_PERIOD) * 1e6


def startup(folder):
    data = measure.read_table(os.path.join(folder, "startup.dat"), ["time", "late", "tied"])
    t, stop = data["time"], STOP["startup"]
    return {"settle_us": [_settle(t, data[case], stop, start, case)
                          for case, start in (("late", STARTUP_EN_RISE), ("tied", STARTUP_RAMP_END))]}


def startup_offset(folder):
    data = measure.read_table(os.path.join(folder, "startup_offset.dat"), ["time", "late"])
    return {"settle_us": _settle(data["time"], data["late"], STOP["startup_offset"], STARTUP_EN_RISE, "offset")}


def release(folder):
    """When RST falls, and how long the first INN-side phase after it lasts.

    A first phase shorter than a half period, less the break-before-make gap,
    is a runt: the release raced a phase change of the clock generator.
    """
    names = ["rst", "ph1", "ph2", "pn1", "pn2", "po1", "po2"]
    data = measure.read_table(os.path.join(folder, "release.dat"), ["time", *names])
    t = data["time"]
    if t[-1] < STOP["release"] * (1 - 1e-9):
        raise measure.MeasureError(f"release: the run ends at {t[-1]:g} s, before {STOP['release']:g} s")
    level = np.max(data["rst"]) / 2
    if level < 0.3:
        raise measure.MeasureError(f"release: RST never rises above {2 * level:.3f} V")
    falls = measure.edges(t, data["rst"], level, False)
    if len(falls) == 0:
        raise measure.MeasureError("release: RST never falls")
    pulses = [measure.first_pulse(t, data[name], level, falls[0]) for name in ("pn1", "pn2")]
    rise, fall = min(pulses)
    return {"release_us": falls[0] * 1e6, "first_phase_us": (fall - rise) * 1e6}


BENCHES = {
    "tran_dc": tran_dc,
    "tran_dc_fullscale": tran_dc_fullscale,
    "tran_gain": tran_gain,
    "tran_offset": tran_offset,
    "cmrr": cmrr,
    "psrr": psrr,
    "stb_ota": stb_ota,
    "stb_cmfb": stb_cmfb,
    "stb_cmfb_reset": stb_cmfb,
    "noise": noise,
    "startup": startup,
    "startup_offset": startup_offset,
    "reset_current": reset_current,
    "overload": overload,
    "common_mode": common_mode,
    "fullscale_long": fullscale_long,
    "test_mode": test_mode,
    "release": release,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: python3 -m batchopexg.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for each in value if isinstance(value, list) else [value]:
            print(f"{name} = {each:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
