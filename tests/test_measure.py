import math
from pathlib import Path

import numpy as np
import pytest

from batchopexg import measure

CASES = Path(__file__).parent / "cases"


def sampled(function, stop, count=20001):
    t = np.linspace(0, stop, count)
    return t, function(t)


# averages

def test_average_of_offset_sine():
    t, v = sampled(lambda t: 0.25 + 0.1 * np.sin(2 * np.pi * 50e3 * t), 200e-6)
    assert measure.period_average(t, v, 200e-6, 20e-6, 10) == pytest.approx(0.25, rel=1e-4)


def test_average_of_ramp_keeps_its_window():
    t, v = sampled(lambda t: t / 100e-6, 100e-6)
    assert measure.average(t, v, 50e-6, 100e-6) == pytest.approx(0.75, rel=1e-4)
    assert measure.average(t, v, 0, 50e-6) == pytest.approx(0.25, rel=1e-4)


def test_average_outside_data_fails():
    t, v = sampled(lambda t: t, 100e-6)
    with pytest.raises(measure.MeasureError):
        measure.period_average(t, v, 100e-6, 20e-6, 10)
    with pytest.raises(measure.MeasureError):
        measure.average(t, v, 50e-6, 150e-6)


# Fourier

def test_fourier_amplitude_and_phase():
    t, v = sampled(lambda t: 0.3 + 1.5 * np.cos(2 * np.pi * 1e3 * t + math.radians(30))
                   + 0.2 * np.cos(2 * np.pi * 2e3 * t), 3e-3)
    value = measure.fourier(t, v, 1e3, 1e-3, 3e-3)
    assert abs(value) == pytest.approx(1.5, rel=1e-4)
    assert math.degrees(np.angle(value)) == pytest.approx(30, abs=0.05)


def test_fourier_needs_whole_periods():
    t, v = sampled(lambda t: np.sin(2 * np.pi * 1e3 * t), 3e-3)
    with pytest.raises(measure.MeasureError):
        measure.fourier(t, v, 1e3, 1e-3, 2.5e-3)


def test_phase_gain_sign():
    t, v = sampled(lambda t: np.sin(2 * np.pi * 1e3 * t), 2e-3)
    inputs = measure.fourier(t, v, 1e3, 0, 2e-3)
    forward = measure.fourier(t, 100 * v, 1e3, 0, 2e-3)
    inverted = measure.fourier(t, -100 * v, 1e3, 0, 2e-3)
    assert measure.phase_gain_db(forward / inputs) == pytest.approx(40, abs=1e-3)
    assert measure.phase_gain_db(inverted / inputs) == pytest.approx(-40, abs=1e-3)


def test_signed_db():
    assert measure.signed_db(100) == pytest.approx(40)
    assert measure.signed_db(50) == pytest.approx(33.979, abs=1e-3)
    assert measure.signed_db(-100) == pytest.approx(-40)
    for bad in (0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.signed_db(bad)


# settling

def test_settle_time_of_exponential():
    tau = 20e-6
    t, v = sampled(lambda t: np.where(t < 50e-6, 0, 0.25 * (1 - np.exp(-(t - 50e-6) / tau))), 600e-6, 60001)
    assert measure.settle_time(t, v, 0.25, 0.02, 50e-6, 100e-6) == pytest.approx(tau * math.log(50), rel=0.01)


def test_settle_time_from_above_and_below():
    t = np.linspace(0, 100e-6, 10001)
    above = np.where(t < 30e-6, 1.5, 1.0)
    below = np.where(t < 60e-6, 0.5, 1.0)
    assert measure.settle_time(t, above, 1.0, 0.02, 0, 20e-6) == pytest.approx(30e-6, abs=2e-8)
    assert measure.settle_time(t, below, 1.0, 0.02, 0, 20e-6) == pytest.approx(60e-6, abs=2e-8)


def test_unsettled_waveform_fails():
    t, v = sampled(lambda t: 0.25 * (1 + 0.1 * np.sin(2 * np.pi * 50e3 * t)), 600e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 0.25, 0.02, 0, 100e-6)
    t, v = sampled(lambda t: np.where(t < 550e-6, 0, 0.25), 600e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, v, 0.25, 0.02, 0, 100e-6)


# phase margin

def two_pole_loop(unity, second_pole, dc_gain=1e5):
    frequency = np.logspace(2, 9, 1401)
    first_pole = unity / dc_gain
    return frequency, dc_gain / (1 + 1j * frequency / first_pole) / (1 + 1j * frequency / second_pole)


def test_phase_margin_of_two_pole_loop():
    frequency, loop = two_pole_loop(1e6, 1e6)
    assert measure.phase_margin(frequency, loop) == pytest.approx(51.83, abs=0.1)
    frequency, loop = two_pole_loop(1e6, 1e9)
    assert measure.phase_margin(frequency, loop) == pytest.approx(89.94, abs=0.1)


def test_phase_margin_with_low_frequency_doublet():
    # a zero at 10 Hz and a pole at 1 kHz lift |T| by 40 dB, as the CMFB loop does
    frequency, loop = two_pole_loop(1e4, 1e6, dc_gain=1e3)
    shaped = loop * (1 + 1j * frequency / 10) / (1 + 1j * frequency / 1e3)
    assert measure.phase_margin(frequency, shaped) == pytest.approx(51.9, abs=0.2)


def test_phase_margin_with_resistive_feedback_at_low_frequency():
    # the pseudo-resistor into Cin gives -90 degrees where |T| peaks, far below
    # the crossing, so the margin is that of the loop without it
    frequency, loop = two_pole_loop(1.5e6, 20e6, dc_gain=36)
    shaped = loop * (1 + 1j * frequency / 1e3) / (1j * frequency / 1e3)
    assert abs(np.degrees(np.angle(shaped[0])) + 90) < 10
    assert measure.phase_margin(frequency, shaped) == pytest.approx(measure.phase_margin(frequency, loop), abs=0.1)
    assert measure.phase_margin(frequency, loop) == pytest.approx(87.3, abs=0.3)


def test_phase_margin_of_positive_loop_fails():
    frequency, loop = two_pole_loop(1e6, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, -loop)


def test_phase_margin_without_crossing_fails():
    frequency, loop = two_pole_loop(1e6, 1e7)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:100], loop[:100])
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([], [])


# double injection

def soft_driver_loop():
    """1 mS into 1 MOhm and 1 pF, then -2 behind 100 kOhm driving 1 pF at the break."""
    frequency = np.logspace(3, 10, 1401)
    s = 2j * np.pi * frequency
    source_over_load = s * 100e3 * 1e-12
    loop = 2000 / (1 + s * 1e-6) / (1 + source_over_load)
    voltage_loop = loop * (1 + source_over_load) + source_over_load
    current_loop = loop * (1 + 1 / source_over_load) + 1 / source_over_load
    return frequency, loop, voltage_loop, current_loop


def test_double_injection_recovers_the_loop_behind_a_soft_driver():
    frequency, loop, voltage_loop, current_loop = soft_driver_loop()
    combined = measure.double_injection(voltage_loop, current_loop)
    assert np.allclose(combined, loop, rtol=1e-9)
    assert measure.phase_margin(frequency, combined) == pytest.approx(4.46, abs=0.02)
    # the voltage injection alone hides the 100 kOhm and 1 pF pole
    assert measure.phase_margin(frequency, voltage_loop) == pytest.approx(96.2, abs=0.2)


def test_double_injection_is_symmetric_in_its_two_readings():
    frequency, loop, voltage_loop, current_loop = soft_driver_loop()
    assert np.allclose(measure.double_injection(current_loop, voltage_loop), loop, rtol=1e-9)


def test_double_injection_with_a_stiff_driver_is_the_voltage_reading():
    frequency, loop = two_pole_loop(1e6, 1e7)
    stiff = measure.double_injection(loop, np.full_like(loop, 1e12))
    assert np.allclose(stiff, loop, rtol=1e-6)


def test_double_injection_of_garbled_data_fails():
    frequency, loop, voltage_loop, current_loop = soft_driver_loop()
    with pytest.raises(measure.MeasureError):
        measure.double_injection(voltage_loop, current_loop[:-1])
    current_loop[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.double_injection(voltage_loop, current_loop)


# chopped noise floor

def test_harmonic_noise_of_flat_density():
    frequency = np.logspace(4, 6.2, 200)
    density = np.full_like(frequency, 10e-9)
    partial = sum(8 / (math.pi ** 2 * k ** 2) for k in range(1, 16, 2))
    assert partial == pytest.approx(0.9747, abs=1e-4)
    assert measure.harmonic_noise(frequency, density, 50e3) == pytest.approx(10e-9 * math.sqrt(partial), rel=1e-6)


def test_harmonic_noise_weights_the_first_harmonic_most():
    frequency = np.logspace(4, 6.2, 2001)
    low = np.where(frequency < 100e3, 100e-9, 1e-12)
    high = np.where(frequency > 100e3, 100e-9, 1e-12)
    assert measure.harmonic_noise(frequency, low, 50e3) == pytest.approx(100e-9 * math.sqrt(8) / math.pi, rel=1e-3)
    assert measure.harmonic_noise(frequency, high, 50e3) < measure.harmonic_noise(frequency, low, 50e3) / 2


def test_harmonic_noise_needs_coverage_and_clean_data():
    frequency = np.logspace(4, 5.5, 100)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_noise(frequency, np.full_like(frequency, 1e-8), 50e3)
    frequency = np.logspace(4, 6.2, 100)
    density = np.full_like(frequency, 1e-8)
    density[5] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.harmonic_noise(frequency, density, 50e3)


# worst value

def test_worst_in_both_orders():
    assert measure.worst([0.01, -0.03]) == -0.03
    assert measure.worst([-0.03, 0.01]) == -0.03
    assert measure.worst([0.02, 0.05]) == 0.05
    assert measure.worst([0.05, 0.02]) == 0.05
    with pytest.raises(measure.MeasureError):
        measure.worst([])


# files

def test_read_table(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" time out\n 0 1\n 1e-6 2\n 2e-6 3\n")
    data = measure.read_table(path, ["time", "out"])
    assert list(data["out"]) == [1, 2, 3]


def test_read_table_refuses_bad_files(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.dat", ["time", "out"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "garbled_tran_dc.dat", ["time", "out", "in", "idd"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "short_header_tran_dc.dat", ["time", "out", "in", "idd"])


def test_first_pulse_after_start_and_its_failures():
    t = np.linspace(0, 10, 1001)
    v = np.where(((t > 2) & (t < 3)) | ((t > 5) & (t < 8)), 1.0, 0.0)
    assert measure.first_pulse(t, v, 0.5, 0) == pytest.approx((2.005, 2.995), abs=0.006)
    assert measure.first_pulse(t, v, 0.5, 4) == pytest.approx((5.005, 7.995), abs=0.006)
    assert measure.edges(t, -v, -0.5, True) == pytest.approx([2.995, 7.995], abs=0.006)
    with pytest.raises(measure.MeasureError):
        measure.first_pulse(t, v, 0.5, 9)
    with pytest.raises(measure.MeasureError):
        measure.first_pulse(t, np.where(t > 6, 1.0, 0.0), 0.5, 0)
