import math
import stat
from pathlib import Path

import numpy as np
import pytest

from batchopexg import measure, model_bench

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")


def write_complex(path, frequency, values):
    values = np.asarray(values, dtype=complex)
    write_table(path, {"frequency": np.asarray(frequency, dtype=float), "re": values.real, "im": values.imag})


@pytest.fixture
def no_ngspice(monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda *args: "")


# ngspice runs

def fake_ngspice(tmp_path, monkeypatch, log, code=0):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat '{log}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}:{Path('/usr/bin')}:{Path('/bin')}")


def test_deck_has_one_thread_the_corner_and_whole_paths(tmp_path):
    path = model_bench.deck("model_caps", tmp_path, "/run/header.spice", "/run/cells.spice")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* batchopexg model_caps")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert f'.include "{model_bench.ROOT}/spice/batchopexg.spice"' in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_deck_keeps_an_include_from_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits")
    lines = model_bench.deck("model_clock", tmp_path, "/run/header.spice", "/run/cells.spice").read_text().splitlines()
    kit = [line for line in lines if "sg13g2_stdcell.spice" in line]
    assert kit == [".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
    assert f'.include "{model_bench.ROOT}/benches/fixture_chopped.spice"' in lines


def test_converged_run_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "converged_op_run.log")
    assert "gmin stepping completed" in model_bench.simulate("model_caps", tmp_path, "h", "n")


def test_transient_fallback_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, CASES / "transient_fallback_run.log")
    with pytest.raises(model_bench.BenchError, match="transient operating point"):
        model_bench.simulate("model_caps", tmp_path, "h", "n")


def test_error_line_or_exit_code_fails(tmp_path, monkeypatch):
    log = tmp_path / "stopped.log"
    log.write_text("Note: Starting dynamic gmin stepping\nError: Timestep too small; time = 6.47e-05\n")
    fake_ngspice(tmp_path, monkeypatch, log)
    with pytest.raises(model_bench.BenchError, match="(?i)timestep too small"):
        model_bench.simulate("model_caps", tmp_path, "h", "n")
    fake_ngspice(tmp_path, monkeypatch, CASES / "converged_op_run.log", code=1)
    with pytest.raises(model_bench.BenchError, match="exit code 1"):
        model_bench.simulate("model_caps", tmp_path, "h", "n")


# blocks

def test_ota_block_reads_gain_bandwidth_and_output(tmp_path, no_ngspice):
    frequency = 100 * 10 ** (np.arange(0, 121) / 20)
    a0, gbw = 8000.0, 3.6e8
    write_complex(tmp_path / "model_ota_gain.dat", frequency, a0 / (1 + 1j * frequency * a0 / gbw))
    write_table(tmp_path / "model_ota_noise.dat", {"frequency": [1e4, 1e7], "density": [3e-8, 3e-8]})
    (tmp_path / "model_ota_op.txt").write_text(
        "offset -1e-3\noutput_re -7e7\noutput_im -3e5\nsupply_re 3e-6\nsupply_im 4e-6\n")
    found = model_bench.ota_block(tmp_path, "h", "n")
    assert found["a0"] == pytest.approx(a0, rel=1e-5)
    assert found["gbw"] == pytest.approx(gbw, rel=1e-9)
    assert found["r_out"] == pytest.approx(3.5e7)
    assert found["ota_offset"] == -1e-3
    assert found["ota_supply_gain"] == pytest.approx(5e-6)

    write_complex(tmp_path / "model_ota_gain.dat", frequency, -a0 / (1 + 1j * frequency * a0 / gbw))
    with pytest.raises(model_bench.BenchError):
        model_bench.ota_block(tmp_path, "h", "n")


def caps_runs(folder, c_in=4.2e-12, c_fb=40e-15, r_pseudo=2e9, c_total=4.4e-12, tau=50e-9):
    frequency = np.array([1e3, 1e4, 1e5])
    omega = 2 * np.pi * frequency
    write_complex(folder / "model_caps_input.dat", frequency, 1j * omega * c_in / (1 + 1j * omega * tau))
    write_complex(folder / "model_caps_feedback.dat", frequency, -(1j * omega * c_fb + 1 / r_pseudo))
    write_complex(folder / "model_caps_total.dat", frequency, -1j * omega * c_total)


def test_capacitor_block_reads_each_capacitor(tmp_path, no_ngspice):
    caps_runs(tmp_path)
    found = model_bench.capacitor_block(tmp_path, "h", "n")
    assert found["c_in"] == pytest.approx(4.2e-12, rel=1e-4)
    assert found["c_fb"] == pytest.approx(40e-15, rel=1e-9)
    assert found["c_total"] == pytest.approx(4.4e-12, rel=1e-9)
    assert found["r_pseudo"] == pytest.approx(2e9, rel=1e-9)
    assert found["tau_electrode"] == pytest.approx(50e-9, rel=1e-3)


def test_capacitor_block_refuses_a_wrong_sign(tmp_path, no_ngspice):
    caps_runs(tmp_path, c_fb=-40e-15)
    with pytest.raises(model_bench.BenchError, match="c_fb"):
        model_bench.capacitor_block(tmp_path, "h", "n")
    caps_runs(tmp_path, r_pseudo=-2e9)
    with pytest.raises(model_bench.BenchError, match="g_pseudo"):
        model_bench.capacitor_block(tmp_path, "h", "n")


def test_capacitor_block_missing_run_fails(tmp_path, no_ngspice):
    caps_runs(tmp_path)
    (tmp_path / "model_caps_total.dat").unlink()
    with pytest.raises(measure.MeasureError):
        model_bench.capacitor_block(tmp_path, "h", "n")


def test_lowpass_block(tmp_path, no_ngspice):
    omega = 2 * math.pi * 1e3
    (tmp_path / "model_lowpass_op.txt").write_text(f"leg_current {5e-3 / 1.5e6}\noutput_im {2 * omega * 6.5e-12}\n")
    found = model_bench.lowpass_block(tmp_path, "h", "n")
    assert found["r_lowpass"] == pytest.approx(1.5e6)
    assert found["c_lowpass"] == pytest.approx(6.5e-12)
    (tmp_path / "model_lowpass_op.txt").write_text("leg_current -3e-9\noutput_im 8e-8\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.lowpass_block(tmp_path, "h", "n")
    (tmp_path / "model_lowpass_op.txt").write_text("leg_current 3e-9 ohm\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.lowpass_block(tmp_path, "h", "n")


def test_switch_block(monkeypatch):
    monkeypatch.setattr(model_bench, "simulate", lambda *args: "ron_kohm = 0.131\n")
    assert model_bench.switch_block("f", "h", "n") == {"r_switch": pytest.approx(131)}
    for text in ("", "ron_kohm = 0.1\nron_kohm = 0.2\n", "ron_kohm = -0.1\n"):
        monkeypatch.setattr(model_bench, "simulate", lambda *args, text=text: text)
        with pytest.raises(model_bench.BenchError):
            model_bench.switch_block("f", "h", "n")


def square(t, period, on_start, on_time, edge=1e-9):
    phase = np.mod(t - on_start, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((on_time - phase) / edge, 0, 1)
    return np.minimum(rise, fall)


def write_clock(folder, first, second, skew, rst=0.0, vdd=1.2):
    t = np.arange(0, 50e-6, 0.5e-9)
    period = 20e-6
    phases = {"ph1": square(t, period, 1e-6, 9.9e-6), "ph2": square(t, period, 11e-6, 9.9e-6)}
    phases["pn1"], phases["pn2"] = phases["ph1"], phases["ph2"]
    phases["po1"] = square(t, period, 1e-6 + skew, first)
    phases["po2"] = square(t, period, 11e-6 + skew, second)
    write_table(folder / "model_clock.dat", {"time": t, **{name: vdd * wave for name, wave in phases.items()},
                                             "rst": np.full_like(t, rst)})


def test_clock_block_duty_and_skew_in_both_orders(tmp_path, no_ngspice):
    write_clock(tmp_path, 10.1e-6, 9.7e-6, 5e-9)
    found = model_bench.clock_block(tmp_path, "h", "n", 1.2)
    assert found["duty_asymmetry"] == pytest.approx(0.4e-6 / 20e-6, rel=1e-3)
    assert found["skew"] == pytest.approx(5e-9, rel=1e-3)
    write_clock(tmp_path, 9.7e-6, 10.1e-6, -5e-9)
    found = model_bench.clock_block(tmp_path, "h", "n", 1.2)
    assert found["duty_asymmetry"] == pytest.approx(-0.4e-6 / 20e-6, rel=1e-3)
    assert found["skew"] == pytest.approx(-5e-9, rel=1e-3)


def test_clock_block_in_reset_fails(tmp_path, no_ngspice):
    write_clock(tmp_path, 9.9e-6, 9.9e-6, 0, rst=1.2)
    with pytest.raises(model_bench.BenchError, match="RST"):
        model_bench.clock_block(tmp_path, "h", "n", 1.2)


CHOPPER_IN = """* chopper_in, extracted by Magic
.subckt chopper_in INP INN AP AN XP XN PH1 PH1B PH2 PH2B PN1 PN1B PN2 PN2B INJP INJN VTEST VDD VSS
Cw0 PH1 XP 1e-15
Cw1 XN PH2 2e-15
Cw2 AP PN1B 5e-16
Cw3 AN PN1 3e-16
Cw4 VSS XP 9e-16
Cw5 PH1 PH1B 2.5e-17
.ends chopper_in
"""


def test_phase_coupling_signs_each_line_by_its_phase(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CHOPPER_IN)
    found = model_bench.phase_coupling(path)
    assert found["coupling_x"] == pytest.approx(1e-15 + 2e-15, rel=1e-12)
    assert found["coupling_a"] == pytest.approx(-5e-16 - 3e-16, rel=1e-12)


def test_phase_coupling_refuses_what_it_cannot_read(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CHOPPER_IN.replace("2e-15", "2f"))
    with pytest.raises(model_bench.BenchError):
        model_bench.phase_coupling(path)
    path.write_text(CHOPPER_IN.replace("Cw0 PH1 XP 1e-15", "Cw0 PH1 XP 1e-15 m=2"))
    with pytest.raises(model_bench.BenchError):
        model_bench.phase_coupling(path)
    path.write_text(CHOPPER_IN.replace("chopper_in", "other"))
    with pytest.raises(model_bench.BenchError):
        model_bench.phase_coupling(path)


def test_transistor_gain_both_signs_and_ripple(tmp_path, no_ngspice):
    t = np.linspace(0, 600e-6, 60001)
    ripple = 1e-4 * np.sin(2 * np.pi * 50e3 * t) + 2e-4 * np.cos(2 * np.pi * 100e3 * t)
    for sign, expected in ((1, 40.0), (-1, -40.0)):
        write_table(tmp_path / "tran_dc.dat", {"time": t, "out": sign * 0.1 + ripple,
                                               "in": np.full_like(t, 1e-3), "idd": np.full_like(t, 40e-6)})
        gain, amplitude = model_bench.transistors(tmp_path, "h", "n")
        assert gain == pytest.approx(expected, abs=1e-6)
        assert amplitude == pytest.approx(3e-4, rel=1e-4)
    (tmp_path / "tran_dc.dat").write_text("time out in idd\n0 1 2\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.transistors(tmp_path, "h", "n")


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 2


# whole bench

@pytest.fixture
def blocks_faked(tmp_path, monkeypatch):
    """Every block run and the model replaced by fixed figures; the transient counts its calls."""
    for name in ("ota_block", "capacitor_block", "lowpass_block", "switch_block", "phase_coupling"):
        monkeypatch.setattr(model_bench, name, lambda *args: {})
    monkeypatch.setattr(model_bench, "clock_block", lambda *args: {"duty_asymmetry": 1e-4, "skew": 2e-9})
    monkeypatch.setattr(model_bench.model, "Parameters", lambda **found: found)
    monkeypatch.setattr(model_bench.model, "save", lambda parameters, path: None)
    monkeypatch.setattr(model_bench.model, "load", lambda path: {})
    monkeypatch.setattr(model_bench.model, "figures", lambda parameters: {"model_gain_db": 39.9, "model_dc_gain_db": 40.0})
    calls = []

    def transistors(*args):
        calls.append(args)
        return 40.1, 250e-6

    monkeypatch.setattr(model_bench, "transistors", transistors)
    for key, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                       ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, value)
    return calls


def figures_printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_whole_bench_compares_model_with_transistors(blocks_faked, capsys):
    assert model_bench.main([]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert len(blocks_faked) == 1
    assert printed["gain_error_db"] == pytest.approx(-0.1)
    assert printed["model_gain_db"] == pytest.approx(39.9)


def test_model_only_runs_no_transient(blocks_faked, capsys):
    assert model_bench.main(["--model-only"]) == 0
    printed = figures_printed(capsys.readouterr().out)
    assert blocks_faked == []
    assert printed["model_gain_db"] == pytest.approx(39.9)
    assert "gain_error_db" not in printed and "transistor_gain_db" not in printed


def test_unknown_argument_fails(blocks_faked, capsys):
    assert model_bench.main(["--transistors-only"]) == 2
    assert capsys.readouterr().out == ""
    assert blocks_faked == []
