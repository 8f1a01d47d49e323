"""The real-number model in Icarus against known responses, and the fit's windows.

Every test here runs iverilog and vvp; a machine without them fails these tests.
"""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hbflow import fit, model

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "model_params_example.txt"

TT = {
    "corner": "tt", "fclk_fit_hz": 20e6, "itail_fit_a": 158e-6, "ugf_hz": 103e6, "pm_deg": 85.5, "beta": 0.44,
    "gain": 2.0, "cl_eff_f": 0.9e-12, "tau_fast_s": 0.4e-6, "tau_mid_s": 0.8e-6, "tau_slow_s": 1.5e-6,
    "gap_s": 1e-9,
}
HELD_READ_S = 21 * 25e-9 - 2e-9   # tb_step's held phase at 20 MS/s: 21 half periods, less gap and read guard


def write_params(path, vid_of, **changes):
    values = TT | changes
    lines = [f"{name} {value}  # test" for name, value in values.items()]
    vout = np.round(np.linspace(-0.6, 0.6, 241), 6)
    lines += [f"transfer {v:.6f} {vid:.12e}" for v, vid in zip(vout, vid_of(vout))]
    path.write_text("\n".join(lines) + "\n")
    return path


def linear(gain):
    return lambda v: v / gain


def test_tools_are_installed():
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed by the model"
    assert model.icarus_version() >= model.ICARUS_MAJOR


# M5: distortion from the secant of the transfer

def closed_form_hd3_db(k, amplitude, beta, a0):
    return 20 * math.log10(k * amplitude ** 2 / (12 * beta * a0))


def test_m5_cubic_transfer_gives_its_hd3(tmp_path):
    a0, k = 200.0, 2.0
    # Incremental gain a0 (1 - k v^2); fast loop and no slewing, so the held sample is the static one.
    fast = {"ugf_hz": 1e9, "cl_eff_f": 1e-18}
    secant = write_params(tmp_path / "secant.txt", lambda v: (v + k * v ** 3 / 3) / a0, **fast)
    got = model.sine(secant, tmp_path / "secant")
    expected = closed_form_hd3_db(k, got["amplitude_v"], TT["beta"], a0)
    assert got["amplitude_v"] == pytest.approx(0.38, abs=0.01)
    assert got["hd3_dbc"] == pytest.approx(expected, abs=1.0)

    # Taking v / (incremental gain) as Vid, (v + k v^3) / a0, triples HD3: 9.5 dB, far outside the 1 dB.
    incremental = write_params(tmp_path / "incremental.txt", lambda v: (v + k * v ** 3) / a0, **fast)
    wrong = model.sine(incremental, tmp_path / "incremental")
    assert wrong["hd3_dbc"] - expected == pytest.approx(20 * math.log10(3), abs=1.0)
    assert abs(wrong["hd3_dbc"] - expected) > 8.0


def test_sfdr_is_fundamental_over_largest_spur():
    count, cycles = 4096, 127
    n = np.arange(count)
    record = np.sin(2 * np.pi * cycles * n / count) + 1e-3 * np.sin(2 * np.pi * 5 * cycles * n / count) + 0.5
    record += 1e-4 * np.sin(2 * np.pi * 2 * cycles * n / count)
    assert model.sfdr_db(record, cycles) == pytest.approx(60.0, abs=1e-6)
    with pytest.raises(model.ModelError):
        model.sfdr_db(record, 129)


# M2: two-pole linear step

def linear_settle_s(ugf_hz, pm_deg, beta, a0, gain, vin, read_s, band=1e-3, grid_s=1e-13):
    """Last exit from +-band about v(read_s) of the closed loop x' = wk (G vin - c v), v' = p2 (x - v)."""
    wc = 2 * math.pi * ugf_hz
    p2 = wc / math.tan(math.radians(90 - pm_deg))
    wk = wc * math.sqrt(1 + (wc / p2) ** 2)
    c = 1 + 1 / (beta * a0)
    matrix = np.array([[0.0, -wk * c], [p2, -p2]])
    final = gain * vin / c
    eigenvalues, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([-final, -final]))
    t = np.arange(0.0, 60e-9, grid_s)
    v = final + np.real(vectors[1] @ (weights[:, None] * np.exp(np.outer(eigenvalues, t))))
    held = final + np.real(vectors[1] @ (weights * np.exp(eigenvalues * read_s)))
    outside = np.nonzero(np.abs(v - held) > band * abs(held))[0]
    k = outside[-1]
    level = held + math.copysign(band * abs(held), v[k] - held)
    return t[k] + grid_s * (level - v[k]) / (v[k + 1] - v[k])


def test_m2_two_pole_step_gives_its_settling_time(tmp_path):
    a0, pm = 1e5, TT["pm_deg"]
    two_pole = model.step(write_params(tmp_path / "two.txt", linear(a0), cl_eff_f=1e-18), tmp_path / "two")
    expected = linear_settle_s(TT["ugf_hz"], pm, TT["beta"], a0, 2.0, 0.2, HELD_READ_S)
    assert two_pole["t_settle_ns"] * 1e-9 == pytest.approx(expected, rel=0.02)

    # With p2 far away the loop is a single pole: its own time, ln(1000)/wc, lies 8% off the two-pole one.
    one_pole = model.step(write_params(tmp_path / "one.txt", linear(a0), cl_eff_f=1e-18, pm_deg=89.99),
                          tmp_path / "one")
    expected_single = linear_settle_s(TT["ugf_hz"], 89.99, TT["beta"], a0, 2.0, 0.2, HELD_READ_S)
    assert expected_single == pytest.approx(math.log(1000) / (2 * math.pi * TT["ugf_hz"]), rel=0.01)
    assert one_pole["t_settle_ns"] * 1e-9 == pytest.approx(expected_single, rel=0.02)
    assert abs(one_pole["t_settle_ns"] * 1e-9 / expected - 1) > 0.05


def test_slewing_lengthens_the_step(tmp_path):
    times = []
    for name, cl_eff in (("free", 1e-18), ("tt", 0.9e-12), ("slow", 3.95e-12)):
        params = write_params(tmp_path / f"{name}.txt", linear(2400), cl_eff_f=cl_eff)
        times.append(model.step(params, tmp_path / name)["t_settle_ns"])
    # At 40 V/us the 0.4 V step alone takes 10 ns of slewing.
    assert times[0] < times[1] < times[2] - 3.0
    assert times[2] > 10.0


def direct_step_settle_s(values, vid_of, vin, read_s, dt=0.5e-12):
    """The interface's equations by fourth-order Runge-Kutta at dt, then the last exit from 0.1%."""
    wc = 2 * math.pi * values["ugf_hz"]
    p2 = wc / math.tan(math.radians(90 - values["pm_deg"]))
    wk = wc * math.sqrt(1 + (wc / p2) ** 2)
    slew_rate = values["itail_fit_a"] / values["cl_eff_f"]

    def slope(state):
        x, v = state
        drive = wk * (values["gain"] * vin - v - vid_of(v) / values["beta"])
        return np.array([min(max(drive, -slew_rate), slew_rate), p2 * (x - v)])

    count = int(round(read_s / dt))
    trace = np.empty(count + 1)
    state = np.zeros(2)
    trace[0] = 0.0
    for k in range(count):
        k1 = slope(state)
        k2 = slope(state + dt / 2 * k1)
        k3 = slope(state + dt / 2 * k2)
        k4 = slope(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        trace[k + 1] = state[1]
    held = trace[-1]
    k = np.nonzero(np.abs(trace - held) > 1e-3 * abs(held))[0][-1]
    level = held + math.copysign(1e-3 * abs(held), trace[k] - held)
    return k * dt + dt * (level - trace[k]) / (trace[k + 1] - trace[k])


def test_slewed_cubic_step_matches_a_direct_integration(tmp_path):
    # The example: slewing for the first 0.13 V, then two poles, on the cubic transfer.
    cubic = lambda v: (v + 0.1 * v ** 3) / 2400
    got = model.step(write_params(tmp_path / "p.txt", cubic), tmp_path / "run")
    expected = direct_step_settle_s(TT, cubic, 0.2, 30e-9)
    assert got["t_settle_rise_ns"] * 1e-9 == pytest.approx(expected, rel=0.005)
    assert got["held_rise_v"] == pytest.approx(0.4 / (1 + (1 + 0.1 * 0.16) / (0.44 * 2400)), rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_reports_the_worse_step_in_either_order(tmp_path, sign):
    # Vid = (v + q v^2) / a0: the incremental loop gain differs between the steps, and the
    # mirrored table swaps which of them is slower.
    a0, q = 20.0, 1.0
    params = write_params(tmp_path / "skew.txt", lambda v: (v + sign * q * v ** 2) / a0)
    got = model.step(params, tmp_path / "skew")
    rise, fall = got["t_settle_rise_ns"], got["t_settle_fall_ns"]
    assert abs(rise - fall) > 0.2
    assert (rise < fall) if sign > 0 else (rise > fall)
    assert got["t_settle_ns"] == pytest.approx(max(rise, fall), abs=1e-6)


# the example and the command line

def test_example_parameters_step_and_command(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hbflow.model", "step", str(EXAMPLE), str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    found = model.figures(done.stdout)
    assert 5.0 < found["t_settle_ns"] < 20.0
    assert found["held_rise_v"] == pytest.approx(0.4 / (1 + 1 / (0.44 * 2400)), rel=1e-3)


def test_t_settle_error_pct():
    assert model.t_settle_error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert model.t_settle_error_pct(9.0, 10.0) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        model.t_settle_error_pct(9.0, 0.0)


@pytest.mark.parametrize("edit", ["drop_beta", "drop_tau_mid", "garble_ugf", "no_transfer", "unknown_name", "twice"])
def test_model_refuses_a_broken_parameter_file(tmp_path, edit):
    lines = EXAMPLE.read_text().splitlines()
    if edit == "drop_beta":
        lines = [line for line in lines if not line.startswith("beta ")]
    elif edit == "drop_tau_mid":
        lines = [line for line in lines if not line.startswith("tau_mid_s ")]
    elif edit == "garble_ugf":
        lines = [("ugf_hz 103e6x" if line.startswith("ugf_hz ") else line) for line in lines]
    elif edit == "no_transfer":
        lines = [line for line in lines if not line.startswith("transfer ")]
    elif edit == "unknown_name":
        lines.append("ugf_mhz 103")
    else:
        lines.append("beta 0.44")
    broken = tmp_path / "broken.txt"
    broken.write_text("\n".join(lines) + "\n")
    done = subprocess.run([sys.executable, "-m", "hbflow.model", "step", str(broken), str(tmp_path / "run")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "t_settle_ns" not in done.stdout


LAG_BENCH = """
module tb_lag;
  timeunit 1ns;
  timeprecision 1fs;
  logic clk = 1'b1;
  logic spd1, spd0;
  real vin = 0.1, vheld, vfinal, itail, tsettle;
  housebias_model dut (.clk(clk), .spd1(spd1), .spd0(spd0), .vin(vin), .vheld(vheld), .vfinal(vfinal),
                       .itail(itail), .tsettle(tsettle));
  initial begin
    void'($value$plusargs("spd1=%d", spd1));
    void'($value$plusargs("spd0=%d", spd0));
    repeat (20) begin #25 clk = 1'b0; #25 clk = 1'b1; end
    $display("itail_fast = %.12e", itail);
    repeat (3) begin #100 clk = 1'b0; #100 clk = 1'b1; end
    $display("itail_after = %.12e", itail);
    repeat (2) begin #50 clk = 1'b0; #50 clk = 1'b1; end
    $display("itail_turn = %.12e", itail);
    repeat (400) begin #50 clk = 1'b0; #50 clk = 1'b1; end
    $display("itail_mid = %.12e", itail);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("code, lag", [((1, 0), "tau_fast_s"), ((0, 1), "tau_mid_s"), ((0, 0), "tau_slow_s"),
                                       ((1, 1), "tau_fast_s")])
def test_tail_current_lags_a_clock_change_by_the_speed_code(tmp_path, code, lag):
    bench = tmp_path / "tb_lag.sv"
    bench.write_text(LAG_BENCH)
    image = tmp_path / "tb_lag.vvp"
    assert model.icarus_version() >= model.ICARUS_MAJOR
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(model.MODEL), str(bench)], check=True)
    found = model.figures(model.run_bench(image, EXAMPLE, tmp_path, [f"+spd1={code[0]}", f"+spd0={code[1]}"]))
    tau = TT[lag]
    assert found["itail_fast"] == pytest.approx(158e-6, rel=1e-9)

    # falls at 975 ns, then 1100, 1300, 1500 ns: one 125 ns period and two of 200 ns; then 1650 and
    # 1750 ns, one of 150 ns and one of 100 ns
    current = 158e-6
    periods = ((125e-9, None), (200e-9, None), (200e-9, "itail_after"), (150e-9, None), (100e-9, "itail_turn"))
    for period, name in periods:
        target = 158e-6 * (1 / period) / 20e6
        current = target + (current - target) * math.exp(-period / tau)
        if name:
            assert found[name] == pytest.approx(current, rel=1e-6), name

    # 40 us at 10 MS/s: half the current of 20 MS/s
    assert found["itail_mid"] == pytest.approx(79e-6, rel=1e-6)


def test_step_at_10_msps(tmp_path):
    # A fit at 20 MS/s run at 10 MS/s: half the tail current, so slower slewing and a lower ugf.
    fast = model.step(EXAMPLE, tmp_path / "fast")
    slow = model.step(EXAMPLE, tmp_path / "slow", fclk=10e6)
    assert fast["itail_ua"] == pytest.approx(158.0, rel=1e-9)
    assert slow["itail_ua"] == pytest.approx(79.0, rel=1e-9)
    assert slow["held_rise_v"] == pytest.approx(fast["held_rise_v"], rel=1e-9)
    assert slow["t_settle_ns"] > 1.5 * fast["t_settle_ns"]

    # a fit at 10 MS/s gives the model its own current at 10 MS/s
    own = write_params(tmp_path / "own.txt", linear(2400), fclk_fit_hz=10e6, itail_fit_a=80e-6, ugf_hz=60e6)
    assert model.step(own, tmp_path / "own", fclk=10e6)["itail_ua"] == pytest.approx(80.0, rel=1e-9)


# fit

MEASURED_TT = {"ugf_mhz": 103, "pm_deg": 85.5, "beta": 0.44, "itail_ua": 158, "sr_v_per_us": 175.6,
               "itail_step_ua": 158.0, "tau_fast_us": 0.4, "tau_mid_us": 0.8, "tau_slow_us": 1.5,
               "tau_fast_from_10_us": 0.45, "dc_gain_db": 67.6}
MEASURED_CORNER = {"ugf_mhz": 88, "pm_deg": 86, "beta": 0.44, "itail_ua": 139.6}


def write_measured(path, values):
    path.write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return path


def write_transfer(path, a0, offset=1.2e-3, span=0.6):
    v = np.linspace(-span, span, 121)
    np.savetxt(path, np.c_[v, (v + 0.1 * v ** 3) / a0 + offset], fmt="%.9e")
    return path


def run_fit(folder, measured, transfer, corner="tt", fclk=20e6, base=None):
    out = folder / f"fit_{corner}.txt"
    command = [sys.executable, "-m", "hbflow.fit", "--corner", corner, "--fclk", str(fclk),
               "--measured", str(measured), "--transfer", str(transfer), "--out", str(out)]
    if base is not None:
        command += ["--base", str(base)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return done, out


def test_fit_writes_a_file_the_model_runs(tmp_path):
    done, out = run_fit(tmp_path, write_measured(tmp_path / "m.txt", MEASURED_TT), write_transfer(tmp_path / "t.txt", 2400))
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    parameters = fit.read_params(out)
    assert float(parameters["cl_eff_f"][0]) == pytest.approx(158e-6 / 175.6e6, rel=1e-6)
    assert parameters["cl_eff_f"][1].startswith("transistor step, tt")
    assert parameters["ugf_hz"][1] == "loop bench AC, corner tt"
    rows = [line.split()[1:] for line in text.splitlines() if line.startswith("transfer ")]
    zero = [float(vid) for vout, vid in rows if float(vout) == 0.0]
    assert zero == [pytest.approx(0.0, abs=1e-15)]
    assert model.step(out, tmp_path / "run")["t_settle_ns"] > 0

    # another corner without a step takes the tt fit's load and lags, and says so
    corner, corner_out = run_fit(tmp_path, write_measured(tmp_path / "c.txt", MEASURED_CORNER),
                                 write_transfer(tmp_path / "t.txt", 2400), corner="ss_hot", base=out)
    assert corner.returncode == 0, corner.stderr
    taken = fit.read_params(corner_out)
    assert taken["cl_eff_f"] == (parameters["cl_eff_f"][0], "from the tt fit (base)")
    assert taken["tau_mid_s"] == (parameters["tau_mid_s"][0], "from the tt fit (base)")
    assert taken["tau_slow_s"] == (parameters["tau_slow_s"][0], "from the tt fit (base)")
    assert taken["ugf_hz"] == ("88000000", "loop bench AC, corner ss_hot")

    # tt at 10 MS/s, as the model bench runs it: its own step, and the lags of the fit at 20 MS/s
    values = {name: value for name, value in MEASURED_TT.items() if not name.startswith("tau_")}
    values.update(ugf_mhz=62, itail_ua=79, itail_step_ua=79, sr_v_per_us=87.8)
    slow, slow_out = run_fit(tmp_path, write_measured(tmp_path / "s.txt", values), write_transfer(tmp_path / "t.txt", 2400),
                             fclk=10e6, base=out)
    assert slow.returncode == 0, slow.stderr
    own = fit.read_params(slow_out)
    assert float(own["cl_eff_f"][0]) == pytest.approx(79e-6 / 87.8e6, rel=1e-6)
    assert own["fclk_fit_hz"][0] == "10000000"
    assert own["tau_mid_s"] == (parameters["tau_mid_s"][0], "from the tt fit (base)")
    assert model.step(slow_out, tmp_path / "slow", fclk=10e6)["itail_ua"] == pytest.approx(79.0, rel=1e-9)


def test_dc_gain_of_a_slipped_cascode_stops_the_fit(tmp_path):
    stale = tmp_path / "fit_tt.txt"
    stale.write_text("left from an earlier fit\n")
    done, out = run_fit(tmp_path, write_measured(tmp_path / "m.txt", MEASURED_TT), write_transfer(tmp_path / "t.txt", 560))
    assert done.returncode != 0
    assert "dc_gain_db = 54.96 dB" in done.stderr and "at least 60" in done.stderr
    assert "fit_outside = 1" in done.stdout
    assert not out.exists()


@pytest.mark.parametrize("name, value, fclk, passes", [
    ("ugf_mhz", 50, 20e6, False),
    ("ugf_mhz", 50, 5e6, True),
    ("ugf_mhz", 250, 20e6, False),
    ("pm_deg", 55, 20e6, False),
    ("beta", 0.38, 20e6, False),
    ("beta", 0.52, 20e6, False),
    ("itail_ua", 100, 20e6, False),
    ("itail_ua", 220, 20e6, False),
    ("sr_v_per_us", 100, 20e6, False),
    ("sr_v_per_us", 0, 20e6, False),
    ("tau_slow_us", 20, 20e6, False),
    ("tau_mid_us", 12, 20e6, False),
    ("tau_mid_us", 0.03, 20e6, False),
    ("tau_fast_us", 0.01, 20e6, False),
])
def test_fit_windows(tmp_path, name, value, fclk, passes):
    values = dict(MEASURED_TT, **{name: value})
    if fclk != 20e6:
        values.update(itail_ua=40, sr_v_per_us=175.6 / 4, itail_step_ua=40)
    done, out = run_fit(tmp_path, write_measured(tmp_path / "m.txt", values), write_transfer(tmp_path / "t.txt", 2400),
                        fclk=fclk)
    assert (done.returncode == 0) == passes, done.stderr
    assert out.exists() == passes
    if not passes:
        assert "outside its window" in done.stderr or "did not slew" in done.stderr


@pytest.mark.parametrize("missing", fit.LOOP_NAMES + fit.STEP_NAMES[:1] + fit.TAU_NAMES[1:])
def test_fit_missing_measured_line_fails(tmp_path, missing):
    values = {name: value for name, value in MEASURED_TT.items() if name != missing}
    done, out = run_fit(tmp_path, write_measured(tmp_path / "m.txt", values), write_transfer(tmp_path / "t.txt", 2400))
    assert done.returncode != 0 and missing in done.stderr
    assert not out.exists()


def test_fit_without_step_or_base_fails(tmp_path):
    done, out = run_fit(tmp_path, write_measured(tmp_path / "m.txt", MEASURED_CORNER),
                        write_transfer(tmp_path / "t.txt", 2400), corner="ss_hot")
    assert done.returncode != 0 and "--base" in done.stderr
    assert not out.exists()


@pytest.mark.parametrize("garble", ["three_columns", "word", "short", "narrow", "empty", "repeated"])
def test_fit_garbled_transfer_fails(tmp_path, garble):
    path = write_transfer(tmp_path / "t.txt", 2400)
    lines = path.read_text().splitlines()
    if garble == "three_columns":
        lines[40] += " 0.1"
    elif garble == "word":
        lines[40] = "-0.2 nan"
    elif garble == "short":
        lines = lines[58:62]
    elif garble == "narrow":
        lines = lines[30:91]
    elif garble == "empty":
        lines = []
    else:
        lines.append(lines[40])
    path.write_text("\n".join(lines) + "\n")
    done, out = run_fit(tmp_path, write_measured(tmp_path / "m.txt", MEASURED_TT), path)
    assert done.returncode != 0 and str(path) in done.stderr
    assert not out.exists()


def test_fit_garbled_measured_line_fails(tmp_path):
    path = write_measured(tmp_path / "m.txt", MEASURED_TT)
    path.write_text(path.read_text() + "pm_margin is 85 deg\n")
    done, out = run_fit(tmp_path, path, write_transfer(tmp_path / "t.txt", 2400))
    assert done.returncode != 0 and "expected 'name = number'" in done.stderr


@pytest.mark.parametrize("order", [(90, 70), (70, 90)])
def test_fit_refuses_a_figure_given_twice_in_either_order(tmp_path, order):
    # No worst is picked from two runs that disagree: the fit stops, whichever comes first.
    values = {name: value for name, value in MEASURED_TT.items() if name != "pm_deg"}
    path = write_measured(tmp_path / "m.txt", values)
    path.write_text(path.read_text() + f"pm_deg = {order[0]}\npm_deg = {order[1]}\n")
    done, out = run_fit(tmp_path, path, write_transfer(tmp_path / "t.txt", 2400))
    assert done.returncode != 0 and "pm_deg is given twice" in done.stderr
    assert f"({order[0]:g} and {order[1]:g})" in done.stderr
    assert not out.exists()


def test_fit_removes_the_offset_and_reads_the_gain(tmp_path):
    v = np.linspace(-0.5, 0.5, 101)
    vid = (v + 0.1 * v ** 3) / 2400 + 3e-3
    vout, cleaned = v, fit.remove_offset(v, vid)
    assert np.interp(0.0, vout, cleaned) == pytest.approx(0.0, abs=1e-15)
    assert fit.dc_gain_db(vout, cleaned) == pytest.approx(20 * math.log10(2400), abs=0.01)
