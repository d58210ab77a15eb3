"""The model bench: block runs, the model on their parameters, and the channel on transistors, at one corner.

With --model-only it stops after the model: the block runs and the model's
own figures, without the channel's transient.
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from batchopexg import measure, model, post

ROOT = Path(__file__).resolve().parent.parent

# phase lines that rise as phase 1 begins, and those that fall
RISING = ("PH1", "PN1", "PH2B", "PN2B")
FALLING = ("PH1B", "PN1B", "PH2", "PN2")

ERRORS = re.compile(r"(?i)^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"undefined parameter|unable to open|is not a valid|too (few|many) parameters")
OTA_GBW_FREQUENCY = 10e3
CAP_FREQUENCY = 1e3
ELECTRODE_FREQUENCY = 100e3
CLOCK_STOP = 50e-6


class BenchError(Exception):
    """A block run that failed or gave data the model can't use."""


def deck(name, folder, header, netlist):
    """Write benches/NAME.sp into the run folder with the corner's models and cells, one thread."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        include = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        if include and not os.path.isabs(os.path.expandvars(include[1])):
            line = f'.include "{ROOT / include[1]}"'
        if line.strip().lower() != ".end":
            body.append(line)
        if line.strip().lower() == ".control":
            body.append("set num_threads=1")
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(body + [".end"]) + "\n")
    return path


def simulate(name, folder, header, netlist):
    """Run one deck; a failed run, an error line or a .op reached by the transient fallback fails the bench."""
    path = deck(name, folder, header, netlist)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    if found := [line.strip() for line in text.splitlines() if ERRORS.search(line)]:
        raise BenchError(f"{name}: ngspice printed '{found[0]}', see {log}")
    if post.TRANSIENT_FALLBACK in text:
        raise BenchError(f"{name}: .op did not converge, ngspice fell back to a transient operating point")
    return text


def complex_table(path):
    data = measure.read_table(path, ["frequency", "re", "im"])
    return data["frequency"], data["re"] + 1j * data["im"]


def at_frequency(frequency, values, wanted):
    index = int(np.argmin(np.abs(np.log(frequency / wanted))))
    if abs(math.log(frequency[index] / wanted)) > 0.01:
        raise BenchError(f"no point at {wanted:g} Hz")
    return frequency[index], values[index]


def read_values(path, names):
    try:
        return post.read_values(path, names)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error


# Blocks

def ota_block(folder, header, netlist):
    simulate("model_ota", folder, header, netlist)
    frequency, gain = complex_table(folder / "model_ota_gain.dat")
    low, a0 = at_frequency(frequency, gain, 100)
    middle, slope = at_frequency(frequency, 1 / gain, OTA_GBW_FREQUENCY)
    if not (a0.real > 0 and slope.imag > 0):
        raise BenchError(f"the ota is not a positive amplifier with a falling gain: A = {a0:.4g} at {low:g} Hz")
    noise = measure.read_table(folder / "model_ota_noise.dat", ["frequency", "density"])
    values = read_values(folder / "model_ota_op.txt", ["offset", "output_re", "output_im", "supply_re", "supply_im"])

    # 1 A out of YP into YN gives -2 Rout across the outputs
    r_out = -values["output_re"] / 2
    if r_out <= 0:
        raise BenchError(f"the ota output resistance {r_out:g} is not positive")
    return {
        "a0": abs(a0),
        "gbw": middle / slope.imag,
        "r_out": r_out,
        "ota_offset": values["offset"],
        "ota_supply_gain": math.hypot(values["supply_re"], values["supply_im"]),
        "noise_frequency": tuple(noise["frequency"]),
        "noise_density": tuple(noise["density"]),
    }


def capacitor_block(folder, header, netlist):
    simulate("model_caps", folder, header, netlist)
    runs = {name: complex_table(folder / f"model_caps_{name}.dat") for name in ("input", "feedback", "total")}
    omega = 2 * math.pi * CAP_FREQUENCY

    # currents into the inputs for 1 V between the driven pair: out of XP and XN
    # for the electrodes and the outputs, into them for the inputs themselves
    _, electrode = at_frequency(*runs["input"], CAP_FREQUENCY)
    _, feedback = at_frequency(*runs["feedback"], CAP_FREQUENCY)
    _, total = at_frequency(*runs["total"], CAP_FREQUENCY)
    found = {"c_in": electrode.imag / omega, "c_fb": -feedback.imag / omega, "c_total": -total.imag / omega,
             "g_pseudo": -feedback.real}
    if bad := [name for name, value in found.items() if not value > 0]:
        raise BenchError(f"model_caps: {', '.join(bad)} not positive: {found}")
    found["r_pseudo"] = 1 / found.pop("g_pseudo")

    # the electrode time constant is the delay of the charge into Cin
    high, electrode = at_frequency(*runs["input"], ELECTRODE_FREQUENCY)
    found["tau_electrode"] = -np.angle(electrode / 1j) / (2 * math.pi * high)
    if not found["tau_electrode"] > 0:
        raise BenchError(f"model_caps: electrode time constant {found['tau_electrode']:g} s")
    return found


def lowpass_block(folder, header, netlist):
    simulate("model_lowpass", folder, header, netlist)
    values = read_values(folder / "model_lowpass_op.txt", ["leg_current", "output_im"])
    if not (values["leg_current"] > 0 and values["output_im"] > 0):
        raise BenchError(f"model_lowpass: {values}")

    # 5 mV across each leg; 1 V between the outputs
    return {"r_lowpass": 5e-3 / values["leg_current"],
            "c_lowpass": values["output_im"] / (2 * 2 * math.pi * CAP_FREQUENCY)}


def switch_block(folder, header, netlist):
    text = simulate("cell_chopper_in", folder, header, netlist)
    values = [float(value) for value in re.findall(r"(?m)^ron_kohm = (\S+)\s*$", text)]
    if len(values) != 1 or not values[0] > 0:
        raise BenchError(f"cell_chopper_in printed no single positive ron_kohm: {values}")
    return {"r_switch": values[0] * 1e3}


def on_time(t, v, level, start, stop):
    """Time above level within [start, stop], from interpolated crossings."""
    rising = measure.edges(t, v, level, True)
    falling = measure.edges(t, v, level, False)
    times = np.sort(np.concatenate(([start, stop], rising, falling)))
    times = times[(times >= start) & (times <= stop)]
    middles = (times[:-1] + times[1:]) / 2
    return float(np.sum(np.diff(times)[np.interp(middles, t, v) > level]))


def clock_block(folder, header, netlist, vdd):
    simulate("model_clock", folder, header, netlist)
    names = ["ph1", "ph2", "pn1", "pn2", "po1", "po2", "rst"]
    data = measure.read_table(folder / "model_clock.dat", ["time", *names])
    t, stop = data["time"], CLOCK_STOP
    start = stop - 2 * post.CHOP_PERIOD
    if np.max(data["rst"][t >= start]) > vdd / 2:
        raise BenchError("model_clock: RST is high in the last two periods")
    duty = {name: on_time(t, data[name], vdd / 2, start, stop) / (stop - start) for name in names[:-1]}

    # delay from each input phase turning on to its output phase
    skew = []
    for phase in ("1", "2"):
        inputs = measure.edges(t, data["ph" + phase], vdd / 2, True)
        outputs = measure.edges(t, data["po" + phase], vdd / 2, True)
        for edge in inputs[inputs > start]:
            after = outputs[outputs > edge - post.CHOP_PERIOD / 4]
            if len(after) == 0:
                raise BenchError(f"model_clock: no PO{phase} edge after PH{phase} at {edge:g} s")
            skew.append(after[0] - edge)
    if not skew:
        raise BenchError("model_clock: no PH1 or PH2 edge in the last two periods")
    return {"duty_asymmetry": duty["po1"] - duty["po2"], "skew": float(np.mean(skew))}


def phase_coupling(netlist):
    """Capacitance of the phase lines onto XP, XN, AP and AN in the extracted chopper_in, signed by phase."""
    text = Path(netlist).read_text(errors="replace")
    found = re.search(r"(?ims)^\.subckt chopper_in .*?^\.ends", text)
    if not found:
        raise BenchError(f"{netlist} holds no chopper_in")
    coupling = {"XP": 0.0, "XN": 0.0, "AP": 0.0, "AN": 0.0}
    for line in found[0].upper().splitlines():
        words = line.split()
        if not words or not words[0].startswith("C"):
            continue
        pair = set(words[1:3])
        if len(pair) != 2 or not pair & set(coupling) or not pair & set(RISING + FALLING):
            continue
        try:
            if len(words) != 4:
                raise ValueError(f"{len(words)} fields")
            farad = float(words[3])
        except ValueError as error:
            raise BenchError(f"chopper_in: unparsed capacitor '{line.strip()}': {error}") from error
        (node,), (phase,) = pair & set(coupling), pair & set(RISING + FALLING)
        coupling[node] += farad if phase in RISING else -farad
    return {"coupling_x": coupling["XP"] - coupling["XN"], "coupling_a": coupling["AP"] - coupling["AN"]}


def transistors(folder, header, netlist):
    """DC gain of the channel, and its output amplitude at the chopper frequency and twice it."""
    simulate("tran_dc", folder, header, netlist)
    try:
        gain = post.tran_dc(folder)["gain_db"]
        data = measure.read_table(folder / "tran_dc.dat", ["time", "out", "in", "idd"])
        stop = post.STOP["tran_dc"]
        ripple = sum(abs(measure.fourier(data["time"], data["out"], order * post.CHOP_FREQUENCY,
                                         stop - 10 * post.CHOP_PERIOD, stop)) for order in (1, 2))
    except measure.MeasureError as error:
        raise BenchError(f"tran_dc: {error}") from error
    return gain, ripple


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--model-only"]):
        print(f"model bench: unknown arguments {arguments}; the only one is --model-only", file=sys.stderr)
        return 2
    with_transistors = not arguments

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"model bench: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 2

    try:
        found = {"temp": temp, "vdd": vdd}
        found |= ota_block(folder, header, netlist)
        found |= capacitor_block(folder, header, netlist)
        found |= lowpass_block(folder, header, netlist)
        found |= switch_block(folder, header, netlist)
        clock = clock_block(folder, header, netlist, vdd)
        found |= phase_coupling(netlist)
        found["duty_asymmetry"] = clock["duty_asymmetry"]
        model.save(model.Parameters(**found), folder / "model_parameters.json")
        parameters = model.load(folder / "model_parameters.json")
        figures = model.figures(parameters)
        blocks = cpu_seconds()
        if with_transistors:
            measured, ripple = transistors(folder, header, netlist)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    figures["skew_ns"] = clock["skew"] * 1e9
    figures["block_cpu_s"] = blocks
    if with_transistors:
        figures["transistor_gain_db"] = measured
        figures["transistor_ripple_uv"] = ripple * 1e6
        figures["gain_error_db"] = figures["model_dc_gain_db"] - measured
        figures["transistor_cpu_s"] = cpu_seconds() - blocks
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
