import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from batchopexg import post

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_steady(path, stop, out, inputs, points=30001):
    t = np.linspace(0, stop, points)
    write_table(path, {"time": t, "out": np.full_like(t, out), "in": np.full_like(t, inputs),
                       "idd": np.full_like(t, 40e-6)})


def run(bench, folder, capsys):
    code = post.main(["post", bench, str(folder)])
    return code, capsys.readouterr().out


def test_tran_dc_gain_sign_and_current(tmp_path, capsys):
    t = np.linspace(0, 600e-6, 30001)
    ripple = 1e-3 * np.sin(2 * np.pi * 50e3 * t)
    for sign, expected in ((1, "40"), (-1, "-40")):
        write_table(tmp_path / "tran_dc.dat", {"time": t, "out": sign * 0.1 + ripple,
                                               "in": np.full_like(t, 1e-3), "idd": np.full_like(t, 42e-6)})
        code, out = run("tran_dc", tmp_path, capsys)
        assert code == 0
        assert f"gain_db = {expected}\n" in out
        assert "idd_ua = 42\n" in out


def test_tran_dc_fullscale_gives_gain_only(tmp_path, capsys):
    write_steady(tmp_path / "tran_dc_fullscale.dat", 600e-6, 0.125, 2.5e-3)
    code, out = run("tran_dc_fullscale", tmp_path, capsys)
    assert code == 0
    assert out == f"gain_db = {20 * math.log10(50):.6g}\n"


def test_tran_gain_of_half_gain(tmp_path, capsys):
    t = np.linspace(0, 1.3e-3, 26001)
    signal = 1e-3 * np.sin(2 * np.pi * 1e3 * t)
    write_table(tmp_path / "tran_gain.dat", {"time": t, "out": 50 * signal, "in": signal})
    code, out = run("tran_gain", tmp_path, capsys)
    assert code == 0
    figure = float(out.split("=")[1])
    assert figure == pytest.approx(20 * math.log10(50), abs=1e-3)


def test_tran_offset(tmp_path, capsys):
    t = np.linspace(0, 300e-6, 15001)
    write_table(tmp_path / "tran_offset.dat", {"time": t, "out": np.full_like(t, -2e-3)})
    code, out = run("tran_offset", tmp_path, capsys)
    assert code == 0
    assert out == "offset_uv = -20\n"


def test_cmrr_and_psrr(tmp_path, capsys):
    t = np.linspace(0, 1.1e-3, 22001)
    disturbance = 0.05 * np.sin(2 * np.pi * 1e3 * t)
    for leak, expected in ((1e-3, 100.0), (2e-3, 100 - 20 * math.log10(2)), (-1e-3, 100.0)):
        output = 2e-3 + leak * disturbance
        write_table(tmp_path / "cmrr.dat", {"time": t, "out": output, "common": 0.6 + disturbance})
        write_table(tmp_path / "psrr.dat", {"time": t, "out": output, "supply": 1.2 + disturbance})
        for bench in ("cmrr", "psrr"):
            code, out = run(bench, tmp_path, capsys)
            assert code == 0
            assert float(out.split("=")[1]) == pytest.approx(expected, abs=0.01)


def test_rejection_reads_only_its_window(tmp_path, capsys):
    # a 1 kHz tone before 100 us, ten times larger, is outside the window
    t = np.linspace(0, 1.1e-3, 22001)
    disturbance = 0.05 * np.sin(2 * np.pi * 1e3 * t)
    early = np.where(t < 100e-6, 1e-2, 1e-3) * disturbance
    write_table(tmp_path / "cmrr.dat", {"time": t, "out": early, "common": 0.6 + disturbance})
    code, out = run("cmrr", tmp_path, capsys)
    assert code == 0
    assert float(out.split("=")[1]) == pytest.approx(100.0, abs=0.05)


def test_rejection_without_response_fails(tmp_path, capsys):
    t = np.linspace(0, 1.1e-3, 22001)
    disturbance = 0.05 * np.sin(2 * np.pi * 1e3 * t)
    write_table(tmp_path / "cmrr.dat", {"time": t, "out": np.zeros_like(t), "common": 0.6 + disturbance})
    code, out = run("cmrr", tmp_path, capsys)
    assert code != 0
    assert "cmrr_db" not in out


@pytest.mark.parametrize("case", ["missing", "short", "old_header"])
def test_rejection_missing_short_or_old_table_fails(tmp_path, capsys, case):
    stop = 0.8e-3 if case == "short" else 1.1e-3
    t = np.linspace(0, stop, 16001)
    disturbance = 0.05 * np.sin(2 * np.pi * 1e3 * t)
    columns = {"time": t, "out": 1e-3 * disturbance}
    if case == "old_header":
        columns["in"] = np.zeros_like(t)
    columns["common"] = 0.6 + disturbance
    if case != "missing":
        write_table(tmp_path / "cmrr.dat", columns)
    code, out = run("cmrr", tmp_path, capsys)
    assert code == 1
    assert out == ""


def test_stb_ota_takes_worst_dc_in_both_orders(tmp_path, capsys):
    frequency = np.logspace(2, 9, 141)
    loop = 1e5 / (1 + 1j * frequency / 20) / (1 + 1j * frequency / 100e6)
    write_table(tmp_path / "stb_ota.dat", {"frequency": frequency, "re": loop.real, "im": loop.imag})
    (tmp_path / "run.log").write_text((CASES / "converged_op_run.log").read_text())
    for first, second in (("0.012", "-0.031"), ("-0.031", "0.012")):
        (tmp_path / "stb_ota_op.txt").write_text(
            f"input_cm {first}\noutput_diff {second}\nhold_p {first}E-9\nhold_n {second}E-9\n")
        code, out = run("stb_ota", tmp_path, capsys)
        assert code == 0
        assert "input_dc_mv = 31\n" in out
        assert "hold_pa = 31\n" in out
        assert 88 < float(out.split("\n")[0].split("=")[1]) < 90


def test_operating_point_from_transient_fallback_fails(tmp_path, capsys):
    frequency = np.logspace(2, 9, 141)
    loop = 1e5 / (1 + 1j * frequency / 20) / (1 + 1j * frequency / 100e6)
    write_table(tmp_path / "stb_cmfb.dat", {"frequency": frequency, "tv_re": loop.real, "tv_im": loop.imag,
                                            "ti_re": np.full_like(frequency, 1e12), "ti_im": np.zeros_like(frequency)})
    (tmp_path / "run.log").write_text((CASES / "converged_op_run.log").read_text())
    assert run("stb_cmfb", tmp_path, capsys)[0] == 0
    (tmp_path / "run.log").write_text((CASES / "transient_fallback_run.log").read_text())
    assert run("stb_cmfb", tmp_path, capsys) == (1, "")
    (tmp_path / "run.log").unlink()
    assert run("stb_cmfb", tmp_path, capsys) == (1, "")


def test_cmfb_loop_reads_the_loop_behind_a_soft_driver(tmp_path, capsys):
    loop = (Path(__file__).parent.parent / "benches" / "cmfb_loop.spice").read_text()
    circuit = (CASES / "soft_driver_loop.spice").read_text()
    (tmp_path / "run.sp").write_text("* cmfb_loop around a test case\n" + circuit + loop + ".end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    (tmp_path / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stdout + result.stderr
    for bench in ("stb_cmfb", "stb_cmfb_reset"):
        code, out = run(bench, tmp_path, capsys)
        assert code == 0
        assert float(out.split("=")[1]) == pytest.approx(4.46, abs=0.1)


def test_stb_cmfb_with_a_missing_current_injection_fails(tmp_path, capsys):
    frequency = np.logspace(2, 9, 141)
    loop = 1e5 / (1 + 1j * frequency / 20) / (1 + 1j * frequency / 100e6)
    (tmp_path / "run.log").write_text((CASES / "converged_op_run.log").read_text())
    write_table(tmp_path / "stb_cmfb.dat", {"frequency": frequency, "tv_re": loop.real, "tv_im": loop.imag})
    assert run("stb_cmfb", tmp_path, capsys) == (1, "")


def test_reset_current_takes_worst_electrode_in_both_orders(tmp_path, capsys):
    t = np.linspace(0, 60e-6, 6001)
    settling = 1e-6 * np.exp(-t / 1e-6)
    for first, second in ((-0.25e-9, 0.4e-9), (0.4e-9, -0.25e-9)):
        write_table(tmp_path / "reset_current.dat", {"time": t, "inp": settling + first, "inn": second - settling})
        code, out = run("reset_current", tmp_path, capsys)
        assert code == 0
        assert float(out.split("=")[1]) == pytest.approx(0.4, rel=1e-3)


def test_startup_settles_against_expected_level(tmp_path, capsys):
    t = np.linspace(0, 600e-6, 60001)
    tau = 20e-6
    late = np.where(t < 50e-6, 0, 0.25 * (1 - np.exp(-(t - 50e-6) / tau)))
    tied = np.where(t < 10e-6, 0, 0.25 * (1 - np.exp(-(t - 10e-6) / (2 * tau))))
    write_table(tmp_path / "startup.dat", {"time": t, "late": late, "tied": tied})
    code, out = run("startup", tmp_path, capsys)
    assert code == 0
    figures = [float(line.split("=")[1]) for line in out.splitlines()]
    assert figures == pytest.approx([20 * math.log(50), 40 * math.log(50)], rel=0.01)


def test_startup_offset_single_case(tmp_path, capsys):
    t = np.linspace(0, 600e-6, 60001)
    late = np.where(t < 50e-6, 0, 0.25 * (1 - np.exp(-(t - 50e-6) / 30e-6)))
    write_table(tmp_path / "startup_offset.dat", {"time": t, "late": late})
    code, out = run("startup_offset", tmp_path, capsys)
    assert code == 0
    assert float(out.split("=")[1]) == pytest.approx(30 * math.log(50), rel=0.01)


def test_startup_refuses_a_low_steady_output(tmp_path, capsys):
    t = np.linspace(0, 600e-6, 6001)
    low = np.full_like(t, 0.12)
    write_table(tmp_path / "startup.dat", {"time": t, "late": low, "tied": low})
    code, out = run("startup", tmp_path, capsys)
    assert code == 1
    assert out == ""


def test_missing_and_garbled_inputs_fail(tmp_path, capsys):
    assert run("noise", tmp_path, capsys)[0] == 1
    (tmp_path / "tran_dc.dat").write_text((CASES / "garbled_tran_dc.dat").read_text())
    assert run("tran_dc", tmp_path, capsys)[0] == 1
    (tmp_path / "stb_ota_op.txt").write_text((CASES / "garbled_stb_ota_op.txt").read_text())
    assert run("stb_ota", tmp_path, capsys)[0] == 1
    assert post.main(["post", "unknown", str(tmp_path)]) == 2


def test_run_that_stopped_early_fails(tmp_path, capsys):
    write_steady(tmp_path / "tran_dc.dat", 345e-6, 0.1, 1e-3)
    code, out = run("tran_dc", tmp_path, capsys)
    assert code == 1
    assert out == ""


def test_overload_recovery_from_the_end_of_the_step(tmp_path, capsys):
    t = np.linspace(0, 1.5e-3, 30001)
    out = np.where(t < 501e-6, 0.4, 0.25 + 0.15 * np.exp(-(t - 501e-6) / 40e-6))
    write_table(tmp_path / "overload.dat", {"time": t, "out": out})
    code, printed = run("overload", tmp_path, capsys)
    assert code == 0
    assert float(printed.split("=")[1]) == pytest.approx(40 * math.log(0.15 / 0.005), rel=0.01)


def test_common_mode_gain_signed(tmp_path, capsys):
    t = np.linspace(0, 2.3e-3, 23001)
    for sign in (1, -1):
        out = sign * 0.05 + 1e-3 * np.sin(2 * np.pi * 1e3 * t)
        write_table(tmp_path / "common_mode.dat", {"time": t, "out": out, "in": np.full_like(t, 1e-3)})
        code, printed = run("common_mode", tmp_path, capsys)
        assert code == 0
        assert float(printed.split("=")[1]) == pytest.approx(sign * 20 * math.log10(50), abs=1e-3)


def test_fullscale_long_level_and_drift(tmp_path, capsys):
    t = np.linspace(0, 10e-3, 20001)
    input_cm = 2e-3 + 0.4 * t
    write_table(tmp_path / "fullscale_long.dat", {"time": t, "out": np.full_like(t, 0.25), "input_cm": input_cm})
    code, printed = run("fullscale_long", tmp_path, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["gain_db"]) == pytest.approx(40, abs=1e-3)
    assert float(figures["input_cm_mv"]) == pytest.approx(2 + 0.4 * (10 - 0.1), rel=1e-3)
    assert float(figures["input_cm_drift_mv_per_ms"]) == pytest.approx(0.4, rel=1e-3)


def write_test_mode(path, plus, minus, signal=0.1, tdo_low=None, stop=984e-6):
    t = np.linspace(0, stop, 49201)
    ripple = 2e-3 * np.sin(2 * np.pi * 50e3 * t)
    out = np.select([t < 604e-6, t < 884e-6], [minus, plus], signal) + ripple
    tdo = np.where(t < 210e-6, 0.0, 1.2)
    if tdo_low is not None:
        tdo[(t > tdo_low[0]) & (t < tdo_low[1])] = 0.0
    write_table(path, {"time": t, "out": out, "in": np.where(t < 884e-6, 0.0, 1e-3), "tdo": tdo,
                       "supply": np.full_like(t, 1.2), "test": np.full_like(t, 0.1),
                       "unit_cap": np.full_like(t, 40e-15)})


def injection_levels(gain, offset):
    """Plus and minus outputs for a test-mode gain and an input offset."""
    electrode_loss = 1 + 4 * 10e3 * 104 * 40e-15 / 20e-6
    swing = gain * 2 * 0.1 / 104 * electrode_loss
    return gain * offset + swing / 2, gain * offset - swing / 2


def test_test_mode_known_answer(tmp_path, capsys):
    plus, minus = injection_levels(101.0, 2e-6)
    write_test_mode(tmp_path / "test_mode.dat", plus, minus)
    code, out = run("test_mode", tmp_path, capsys)
    assert code == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["offset_uv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(101), abs=1e-4)
    assert figures["signal_gain_db"] == pytest.approx(40, abs=1e-4)
    assert figures["unit_cap_ff"] == pytest.approx(40)


def test_test_mode_swapped_injection_reads_negative(tmp_path, capsys):
    plus, minus = injection_levels(101.0, 2e-6)
    write_test_mode(tmp_path / "test_mode.dat", minus, plus)
    code, out = run("test_mode", tmp_path, capsys)
    assert code == 0
    figures = {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}
    assert figures["gain_error_pct"] == pytest.approx(-201.0, abs=1e-3)
    assert figures["offset_uv"] == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("low", [(500e-6, 501e-6), (790e-6, 804e-6)])
def test_test_mode_refused_frame_fails(tmp_path, capsys, low):
    plus, minus = injection_levels(101.0, 0.0)
    write_test_mode(tmp_path / "test_mode.dat", plus, minus, tdo_low=low)
    assert run("test_mode", tmp_path, capsys) == (1, "")


def test_test_mode_missing_garbled_or_short_fails(tmp_path, capsys):
    assert run("test_mode", tmp_path, capsys) == (1, "")
    (tmp_path / "test_mode.dat").write_text((CASES / "garbled_test_mode.dat").read_text())
    assert run("test_mode", tmp_path, capsys) == (1, "")
    plus, minus = injection_levels(101.0, 0.0)
    write_test_mode(tmp_path / "test_mode.dat", plus, minus, stop=900e-6)
    assert run("test_mode", tmp_path, capsys) == (1, "")


# release: RST falls at 74.77 us, and the phases alternate every 10 us after a 9 ns gap

def release_table(path, runt=False, stop=150e-6, first="pn2"):
    t = np.linspace(0, stop, 150001)
    high = lambda start, end: np.where((t > start) & (t < end), 1.2, 0.0)
    release = 74.77e-6
    rst = np.where(t < release, 1.2, 0.0)
    inn = {"pn1": np.zeros_like(t), "pn2": np.zeros_like(t)}
    second = "pn1" if first == "pn2" else "pn2"
    for k in range(4):
        start = release + 9e-9 + k * 10e-6
        inn[first if k % 2 == 0 else second] += high(start, start + 9.99e-6)
    if runt:
        inn[second] += high(release + 1e-9, release + 3e-9)
    table = {"time": t, "rst": rst, "ph1": rst, "ph2": rst, **inn, "po1": inn["pn1"], "po2": inn["pn2"]}
    write_table(path, {name: table[name] for name in ("time", "rst", "ph1", "ph2", "pn1", "pn2", "po1", "po2")})


@pytest.mark.parametrize("first", ["pn1", "pn2"])
def test_release_time_and_whole_first_phase(tmp_path, capsys, first):
    release_table(tmp_path / "release.dat", first=first)
    code, out = run("release", tmp_path, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["release_us"]) == pytest.approx(74.77, abs=0.002)
    assert float(figures["first_phase_us"]) == pytest.approx(9.99, abs=0.002)


def test_release_finds_a_runt(tmp_path, capsys):
    release_table(tmp_path / "release.dat", runt=True)
    code, out = run("release", tmp_path, capsys)
    assert code == 0
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["first_phase_us"]) == pytest.approx(0.002, abs=0.0005)


def test_release_that_stopped_never_released_or_is_missing_fails(tmp_path, capsys):
    assert run("release", tmp_path, capsys)[0] != 0
    release_table(tmp_path / "release.dat", stop=100e-6)
    assert run("release", tmp_path, capsys)[0] != 0
    t = np.linspace(0, 150e-6, 1001)
    flat = {name: np.full_like(t, 1.2) for name in ("rst", "ph1", "ph2", "pn1", "pn2", "po1", "po2")}
    write_table(tmp_path / "release.dat", {"time": t, **flat})
    assert run("release", tmp_path, capsys)[0] != 0
    (tmp_path / "release.dat").write_text("time rst ph1 ph2 pn1 pn2 po1 po2\n0 1.2 x\n1 0 0\n")
    code, out = run("release", tmp_path, capsys)
    assert code != 0 and out == ""
