import dataclasses
import json
import math

import numpy as np
import pytest

from batchopexg import model

BASE = model.Parameters(
    temp=27.0, vdd=1.2, c_in=4.2e-12, c_fb=40e-15, c_total=4.4e-12, r_pseudo=2e9, tau_electrode=50e-9,
    a0=8000.0, gbw=350e6, r_out=35e6, ota_offset=1e-3, ota_supply_gain=1e-4, r_switch=150.0,
    r_lowpass=1.5e6, c_lowpass=6.5e-12, duty_asymmetry=1e-4, coupling_x=0.0, coupling_a=0.0,
    noise_frequency=(1e4, 1e7), noise_density=(30e-9, 30e-9))

IDEAL = dataclasses.replace(BASE, a0=math.inf, gbw=math.inf, r_pseudo=math.inf, tau_electrode=0.0, r_lowpass=0.0)


# gain

def test_ideal_ota_gives_the_capacitor_ratio():
    assert model.gain(IDEAL, 1e3) == BASE.c_in / BASE.c_fb
    assert model.gain(IDEAL, 0) == BASE.c_in / BASE.c_fb


def test_each_loss_lowers_the_gain_by_its_own_factor():
    ratio = BASE.c_in / BASE.c_fb
    finite = dataclasses.replace(IDEAL, a0=BASE.a0)
    t0 = BASE.a0 * BASE.c_fb / BASE.c_total
    assert model.gain(finite, 0) == pytest.approx(ratio / (1 + 1 / t0), rel=1e-12)

    slow = dataclasses.replace(IDEAL, gbw=BASE.gbw, tau_electrode=BASE.tau_electrode)
    tau = 1 / (2 * math.pi * BASE.c_fb / BASE.c_total * BASE.gbw)
    assert model.gain(slow, 0) == pytest.approx(ratio * (1 - 4 * (tau + 50e-9) / 20e-6), rel=1e-12)


def test_doubled_droop_quadruples_its_loss():
    h = model.droop(2e9, 40e-15)
    assert h == pytest.approx(20e-6 / (2 * 2e9 * 40e-15))
    assert 1 - model.droop_factor(2 * h) == pytest.approx(4 * (1 - model.droop_factor(h)), rel=1e-12)

    once = dataclasses.replace(IDEAL, r_pseudo=2e9)
    twice = dataclasses.replace(IDEAL, r_pseudo=1e9)
    ideal = model.gain(IDEAL, 0)
    assert ideal - model.gain(twice, 0) == pytest.approx(4 * (ideal - model.gain(once, 0)), rel=1e-9)


def test_lowpass_corner_includes_the_ota_output():
    t0 = BASE.a0 * BASE.c_fb / BASE.c_total
    tau = 2 * (BASE.r_lowpass + BASE.r_out / (1 + t0)) * BASE.c_lowpass
    corner = 1 / (2 * math.pi * tau)
    flat = dataclasses.replace(BASE, c_lowpass=1e-30)
    assert model.gain(BASE, corner) / model.gain(flat, corner) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert model.gain(BASE, 0) == model.gain(flat, 0)


def test_db_of_no_gain_fails():
    with pytest.raises(model.ModelError):
        model.db(0.0)
    with pytest.raises(model.ModelError):
        model.db(-100.0)


# noise

def test_flat_spectrum_folds_to_itself():
    assert model.fold(lambda f: np.full_like(f, 4e-16)) == pytest.approx(2e-8, rel=1e-12)


def test_fold_weighs_the_fundamental_by_8_over_pi_squared():
    only_fundamental = model.fold(lambda f: np.where(np.isclose(f, 50e3), 1.0, 0.0))
    assert only_fundamental ** 2 == pytest.approx(8 / math.pi ** 2, rel=1e-12)
    only_third = model.fold(lambda f: np.where(np.isclose(f, 150e3), 1.0, 0.0))
    assert only_third ** 2 == pytest.approx(8 / (9 * math.pi ** 2), rel=1e-12)


def test_fold_refuses_a_negative_or_missing_spectrum():
    with pytest.raises(model.ModelError):
        model.fold(lambda f: np.full_like(f, -1.0))
    with pytest.raises(model.ModelError):
        model.fold(lambda f: np.full_like(f, np.nan))


def test_measured_spectrum_interpolates_power_on_log_axes():
    spectrum = model.measured_spectrum([1e4, 1e6], [1e-7, 1e-8])
    assert spectrum(np.array([1e5]))[0] == pytest.approx(1e-15, rel=1e-9)
    with pytest.raises(model.ModelError):
        spectrum(np.array([1e7]))
    for frequency, density in (([1e4], [1e-8]), ([1e4, 1e6], [1e-8, 0.0]), ([1e6, 1e4], [1e-8, 1e-8])):
        with pytest.raises(model.ModelError):
            model.measured_spectrum(frequency, density)


def test_ota_noise_is_referred_through_the_capacitors():
    white = dataclasses.replace(BASE, c_total=2 * BASE.c_in)
    assert model.ota_noise(white) == pytest.approx(60e-9, rel=1e-12)


def test_switch_and_integrated_noise():
    kelvin = 300.15
    p = dataclasses.replace(BASE, temp=kelvin - 273.15, r_switch=1e3)
    assert model.switch_noise(p) == pytest.approx(math.sqrt(4 * 1.380649e-23 * kelvin * 2e3), rel=1e-12)
    assert model.integrated_noise(40e-9) == pytest.approx(40e-9 * math.sqrt(999.5), rel=1e-12)


def test_pseudo_resistor_noise_falls_with_its_resistance():
    low = model.pseudo_resistor_noise(dataclasses.replace(BASE, r_pseudo=1e9))
    high = model.pseudo_resistor_noise(dataclasses.replace(BASE, r_pseudo=4e9))
    assert low == pytest.approx(2 * high, rel=1e-12)


# offset, ripple, supply

def test_coupled_charge_gives_half_its_voltage_on_cin():
    assert model.coupling_offset(0.35e-15 * 1.2, 4.2e-12) == pytest.approx(50e-6, rel=1e-12)
    p = dataclasses.replace(BASE, coupling_x=0.35e-15, vdd=1.2, ota_offset=0.0)
    assert model.residual_offset(p) == pytest.approx(50e-6, rel=1e-12)
    assert model.residual_offset(dataclasses.replace(p, coupling_x=-0.35e-15)) == pytest.approx(-50e-6, rel=1e-12)


def test_ota_offset_passes_only_through_unequal_phases():
    even = dataclasses.replace(BASE, duty_asymmetry=0.0)
    assert model.residual_offset(even) == 0
    uneven = dataclasses.replace(BASE, duty_asymmetry=1e-3, ota_offset=-2e-3)
    assert model.residual_offset(uneven) == pytest.approx(-2e-6 / model.gain(uneven, 0), rel=1e-12)


def test_ripple_grows_with_the_ota_offset():
    quiet = dataclasses.replace(BASE, ota_offset=0.0)
    loud = dataclasses.replace(BASE, ota_offset=10e-3)
    assert model.ripple(loud) > model.ripple(quiet) > 0


def test_supply_coupling_of_a_balanced_channel_is_zero():
    p = dataclasses.replace(BASE, duty_asymmetry=0.0)
    assert model.supply_coupling(p) == 0
    assert model.supply_coupling(dataclasses.replace(p, coupling_x=1e-15)) == pytest.approx(1e-15 / (2 * 4.2e-12))


# parameter file

def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_parameters_round_trip(tmp_path):
    model.save(BASE, tmp_path / "p.json")
    assert model.load(tmp_path / "p.json") == BASE


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "none.json")


@pytest.mark.parametrize("change", [
    lambda data: data.pop("c_in"),
    lambda data: data.update(c_in="4.2p"),
    lambda data: data.update(a0=float("nan")),
    lambda data: data.update(c_fb=-40e-15),
    lambda data: data.update(noise_density=[]),
    lambda data: data.update(noise_density=30e-9),
    lambda data: data.update(extra=1.0),
])
def test_garbled_parameters_fail(tmp_path, change):
    model.save(BASE, tmp_path / "p.json")
    data = json.loads((tmp_path / "p.json").read_text())
    change(data)
    with pytest.raises(model.ModelError):
        model.load(write(tmp_path / "p.json", data))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "p.json"
    path.write_text('{"c_in": 4.2e-12,')
    with pytest.raises(model.ModelError):
        model.load(path)
    with pytest.raises(model.ModelError):
        model.load(write(path, [1, 2, 3]))
