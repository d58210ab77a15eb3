"""The chopped channel as equations, with parameters measured on its blocks."""

import dataclasses
import json
import math

import numpy as np

from batchopexg import measure

BOLTZMANN = 1.380649e-23
CHOP_PERIOD = 20e-6
CHOP_FREQUENCY = 1 / CHOP_PERIOD
SIGNAL_FREQUENCY = 1e3
NOISE_BAND = (0.5, 1e3)
TEST_INPUT = 1e-3


class ModelError(Exception):
    """A parameter set the model can't be evaluated on."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Everything the equations need, in SI units; capacitances per side, differential drive."""

    temp: float             # C
    vdd: float
    c_in: float             # charge into XP per volt between the electrodes
    c_fb: float             # charge into XP per volt between YN and YP
    c_total: float          # all that XP sees: Cin, Cfb, Ctest, wiring and the OTA's gates
    r_pseudo: float         # XP to YN through the pseudo-resistor
    tau_electrode: float    # electrodes, input switches and Cin
    a0: float               # OTA differential gain at 100 Hz, demodulator open
    gbw: float              # from the first-order term of 1/A
    r_out: float            # OTA open-loop output resistance, per side
    ota_offset: float       # OTA input offset of this netlist at this corner
    ota_supply_gain: float  # OTA differential output per volt of supply, open loop
    r_switch: float         # one input switch
    r_lowpass: float        # one leg of the low-pass with its output switch
    c_lowpass: float        # across OUTP and OUTN, with half of each output's load
    duty_asymmetry: float   # on time of PO1 less that of PO2, as a fraction of the period
    coupling_x: float       # unmatched phase-line capacitance onto XP less XN, signed by phase
    coupling_a: float       # the same onto AP less AN
    noise_frequency: tuple  # OTA input-referred noise, Hz
    noise_density: tuple    # V/rtHz

    @property
    def kelvin(self):
        return self.temp + 273.15


# Gain

def capacitor_ratio(c_in, c_fb):
    return c_in / c_fb


def feedback_factor(c_fb, c_total):
    return c_fb / c_total


def loop_gain(beta, a0):
    return beta * a0


def closed_loop_tau(beta, gbw):
    return 1 / (2 * math.pi * beta * gbw)


def settling_factor(tau_loop, tau_electrode, period=CHOP_PERIOD):
    """Each half period starts with a step of twice the signal, whose error area is 2 V tau."""
    return 1 - 4 * (tau_loop + tau_electrode) / period


def droop(r_pseudo, c_fb, period=CHOP_PERIOD):
    return period / (2 * r_pseudo * c_fb)


def droop_factor(h):
    return 1 - h ** 2 / 12


def closed_loop_output_resistance(r_out, t0):
    return r_out / (1 + t0)


def lowpass_tau(r_lowpass, r_output, c_lowpass):
    return 2 * (r_lowpass + r_output) * c_lowpass


def lowpass_response(frequency, tau):
    return 1 / math.sqrt(1 + (2 * math.pi * frequency * tau) ** 2)


def loop(p):
    """Feedback factor, DC loop gain and closed-loop time constant."""
    beta = feedback_factor(p.c_fb, p.c_total)
    return beta, loop_gain(beta, p.a0), closed_loop_tau(beta, p.gbw)


def gain(p, frequency):
    """Closed-loop gain of the channel at a frequency well below the chopper's."""
    beta, t0, tau_loop = loop(p)
    ideal = capacitor_ratio(p.c_in, p.c_fb) / (1 + 1 / t0)
    tau = lowpass_tau(p.r_lowpass, closed_loop_output_resistance(p.r_out, t0), p.c_lowpass)
    return (ideal * settling_factor(tau_loop, p.tau_electrode) * droop_factor(droop(p.r_pseudo, p.c_fb))
            * lowpass_response(frequency, tau))


def db(ratio):
    if not ratio > 0:
        raise ModelError(f"gain {ratio} has no dB value")
    return 20 * math.log10(ratio)


# Noise

def fold(spectrum, chop_frequency=CHOP_FREQUENCY, highest=15):
    """Baseband density of a chopped source, sqrt(sum over odd k of 8 / (pi^2 k^2) S(k f_chop)).

    spectrum gives the power density at an array of frequencies. Harmonics above
    `highest` take the density at `highest`, so the weights add up to one.
    """
    orders = np.arange(1, highest + 1, 2)
    weights = 8 / (math.pi ** 2 * orders ** 2)
    power = np.asarray(spectrum(orders * chop_frequency), dtype=float)
    if power.shape != orders.shape or not np.all(np.isfinite(power)) or np.any(power < 0):
        raise ModelError("the spectrum has no finite, positive value at every harmonic")
    return math.sqrt(np.sum(weights * power) + (1 - np.sum(weights)) * power[-1])


def measured_spectrum(frequency, density):
    """Power density interpolated on log-log axes, from V/rtHz samples."""
    try:
        spectrum = measure.power_spectrum(frequency, density)
    except measure.MeasureError as error:
        raise ModelError(f"the noise spectrum: {error}") from error

    def checked(at):
        try:
            return spectrum(at)
        except measure.MeasureError as error:
            raise ModelError(f"the noise spectrum: {error}") from error

    return checked


def ota_noise(p):
    """OTA noise at the channel input: its gate noise times (Cin + Cfb + Ctest + Cp) / Cin, folded."""
    scale = (p.c_total / p.c_in) ** 2
    spectrum = measured_spectrum(p.noise_frequency, p.noise_density)
    return fold(lambda at: scale * spectrum(at))


def pseudo_resistor_noise(p):
    """4kT/R from each pseudo-resistor into its OTA input, over Cin, folded."""
    current = 4 * BOLTZMANN * p.kelvin / p.r_pseudo
    return fold(lambda at: 2 * current / (2 * math.pi * at * p.c_in) ** 2)


def switch_noise(p):
    """One input switch on each side is in series with the electrodes."""
    return math.sqrt(4 * BOLTZMANN * p.kelvin * 2 * p.r_switch)


def lowpass_noise(p):
    """Both legs of the low-pass, referred back through the DC gain."""
    return math.sqrt(4 * BOLTZMANN * p.kelvin * 2 * p.r_lowpass) / gain(p, 0)


def input_noise(p):
    """White density at the channel input; the chopper leaves no 1/f corner in the band."""
    return math.sqrt(sum(term(p) ** 2 for term in (ota_noise, pseudo_resistor_noise, switch_noise, lowpass_noise)))


def integrated_noise(density, band=NOISE_BAND):
    return density * math.sqrt(band[1] - band[0])


# Offset, ripple and supply

def coupling_offset(charge, c_in):
    """Charge on XP less XN in phase 1, gone in phase 2: half of it over Cin."""
    return charge / (2 * c_in)


def feedthrough_offset(charge, c_in, tau_electrode, period=CHOP_PERIOD):
    """Charge on AP less AN at each edge, drained by the electrodes within tau_e."""
    return 2 * charge * tau_electrode / (c_in * period)


def asymmetry_offset(ota_offset, duty_asymmetry, dc_gain):
    """The OTA offset reaches the output at unity gain, and unequal output phases leave part of it."""
    return ota_offset * duty_asymmetry / dc_gain


def residual_offset(p):
    _, _, tau_loop = loop(p)
    return (coupling_offset(p.coupling_x * p.vdd, p.c_in)
            + feedthrough_offset(p.coupling_a * p.vdd, p.c_in, p.tau_electrode)
            + asymmetry_offset(p.ota_offset, p.duty_asymmetry, gain(p, 0)))


def ripple(p, signal=TEST_INPUT):
    """Output amplitude at the chopper frequency and twice it, for a DC input.

    The OTA offset is a square wave at the chopper frequency. Settling (an error
    of 2 V tau at each edge) and droop (a sawtooth of h V) repeat every half
    period and lie in quadrature.
    """
    beta, t0, tau_loop = loop(p)
    tau = lowpass_tau(p.r_lowpass, closed_loop_output_resistance(p.r_out, t0), p.c_lowpass)
    output = gain(p, 0) * signal
    square = 4 / math.pi * abs(p.ota_offset) * lowpass_response(CHOP_FREQUENCY, tau)
    settling = 8 * output * (tau_loop + p.tau_electrode) / CHOP_PERIOD
    sawtooth = droop(p.r_pseudo, p.c_fb) * output / math.pi
    return square + math.hypot(settling, sawtooth) * lowpass_response(2 * CHOP_FREQUENCY, tau)


def supply_coupling(p):
    """Input-referred supply gain: the phase lines swing with VDD, and the OTA's share passes the output phases."""
    ota = p.ota_supply_gain / p.a0 * p.c_total / p.c_in * p.duty_asymmetry
    return (coupling_offset(p.coupling_x, p.c_in) + feedthrough_offset(p.coupling_a, p.c_in, p.tau_electrode)
            + ota)


# Figures

def figures(p):
    beta, t0, tau_loop = loop(p)
    return {
        "model_gain_db": db(gain(p, SIGNAL_FREQUENCY)),
        "model_dc_gain_db": db(gain(p, 0)),
        "capacitor_ratio": capacitor_ratio(p.c_in, p.c_fb),
        "loop_gain": t0,
        "tau_loop_ns": tau_loop * 1e9,
        "tau_electrode_ns": p.tau_electrode * 1e9,
        "droop": droop(p.r_pseudo, p.c_fb),
        "lowpass_khz": 1 / (2 * math.pi * lowpass_tau(p.r_lowpass, closed_loop_output_resistance(p.r_out, t0),
                                                      p.c_lowpass)) / 1e3,
        "noise_white_nv": input_noise(p) * 1e9,
        "noise_ota_nv": ota_noise(p) * 1e9,
        "noise_int_uv": integrated_noise(input_noise(p)) * 1e6,
        "offset_uv": residual_offset(p) * 1e6,
        "ripple_uv": ripple(p) * 1e6,
        "supply_uv_per_v": supply_coupling(p) * 1e6,
    }


def load(path):
    """Parameters from a JSON file that holds every field, as numbers (lists for the spectrum)."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read the parameters in {path}: {error}") from error
    if not isinstance(data, dict):
        raise ModelError(f"{path}: parameters are not a table")

    fields = {field.name: field for field in dataclasses.fields(Parameters)}
    missing = sorted(set(fields) - set(data))
    unknown = sorted(set(data) - set(fields))
    if missing or unknown:
        raise ModelError(f"{path}: missing {missing}, unknown {unknown}")

    values = {}
    for name, value in data.items():
        spectrum = name.startswith("noise_")
        items = value if spectrum and isinstance(value, list) else [value]
        if not items or not all(isinstance(item, (int, float)) and not isinstance(item, bool)
                                and math.isfinite(item) for item in items):
            raise ModelError(f"{path}: {name} is not {'a list of numbers' if spectrum else 'a finite number'}")
        if spectrum != isinstance(value, list):
            raise ModelError(f"{path}: {name} should {'' if spectrum else 'not '}be a list")
        values[name] = tuple(float(item) for item in items) if spectrum else float(value)

    for name in ("c_in", "c_fb", "c_total", "r_pseudo", "a0", "gbw", "r_out", "r_switch", "r_lowpass", "c_lowpass"):
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive, not {values[name]}")
    return Parameters(**values)


def save(p, path):
    data = dataclasses.asdict(p)
    data["noise_frequency"] = list(data["noise_frequency"])
    data["noise_density"] = list(data["noise_density"])
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
