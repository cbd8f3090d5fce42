import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import channel_measure
from measure import (MeasureError, decay_time_constant, edges_between, logic_level, pulse,
                     read_wrdata, steps)

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 1.2


def ramp(time, at, low, high, edge=1e-9):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def crrc2(time, at, peak, tau):
    x = np.clip((time - at) / tau, 0, None)
    return peak * (x * x / 2 * np.exp(-x)) / (2 * math.exp(-2))


TRIALS = [3.5e-6 + index * 1e-6 for index in range(6)]
CAL_CHARGE = 20e-15
INJECTION_CAPACITANCE = 20e-15
CF = 150e-15


def record(code=9, fail=0, done_at=8.66e-6, tau_f=120e-9, peak=0.15, tail=0.0, tail_from=150e-9,
           step_ratio=1.0, trial_offset=0.0, vcm_bump=0.0):
    time = np.arange(0, 12.3e-6, 0.5e-9)
    vectors = {"v(vdd)": np.full_like(time, SUPPLY), "i(vsupply)": np.full_like(time, -1.1e-3)}
    vectors["v(clk)"] = np.where(((time - 50e-9) % 100e-9) < 50e-9, SUPPLY, 0.0)
    vectors["v(clk)"][time < 50e-9] = 0.0
    vectors["v(rst_n)"] = ramp(time, 3.02e-6, 0, SUPPLY)
    vectors["v(done)"] = ramp(time, done_at, 0, SUPPLY) if done_at else np.zeros_like(time)
    vectors["v(fail)"] = ramp(time, done_at or 8.75e-6, 0, SUPPLY * fail)
    for bit in range(5):
        level = SUPPLY * ((code >> (4 - bit)) & 1)
        vectors[f"v(code{4 - bit})"] = ramp(time, 8.7e-6, 0, level)
    test = ramp(time, 9.4e-6, 0, -10e-3) + ramp(time, 10.3e-6, 0, 10e-3) + ramp(time, 11.2e-6, 0, -100e-3)
    vectors["v(test_source)"] = test
    out = np.full_like(time, 0.55)
    for at, charge in ((9.4e-6, 1e-15), (10.3e-6, -1e-15), (11.2e-6, 10e-15)):
        x = np.clip(time - at, 0, None)
        out += np.where(time > at, charge / CF * np.exp(-x / tau_f), 0)

    # calibration trials: reset released 50 ns ahead of each charge
    inject = np.zeros_like(time)
    reset = np.full_like(time, SUPPLY)
    for at in TRIALS:
        inject += ramp(time, at, 0, SUPPLY) - ramp(time, at + 200e-9, 0, SUPPLY)
        reset -= ramp(time, at - 50e-9, 0, SUPPLY) - ramp(time, at + 150e-9, 0, SUPPLY)
        x = np.clip(time - at, 0, None)
        out += np.where(time > at, step_ratio * CAL_CHARGE / CF * np.exp(-x / 20e-9), 0)
    third = (time > TRIALS[2] - 100e-9) & (time < TRIALS[2])
    out[third] += trial_offset
    vectors["v(xch.inj)"] = inject
    vectors["v(xch.cmp_rst)"] = reset
    vectors["v(xch.xfront.xinj.plate)"] = 1.0 - inject / SUPPLY
    vectors["v(xch.out)"] = out

    shaped = np.full_like(time, 0.4) + crrc2(time, 11.2e-6, peak, 12.5e-9)
    shaped += np.where((time > 11.2e-6 + tail_from) & (time < 11.2e-6 + tail_from + 50e-9), tail * peak, 0)
    vectors["v(sh_out)"] = shaped
    vectors["v(xch.xfront.vcm)"] = 0.4 + vcm_bump * np.exp(-((time - 11.23e-6) / 10e-9) ** 2)
    return time, vectors


def measured(**kwargs):
    return channel_measure.measure(*record(**kwargs), INJECTION_CAPACITANCE)


def write(path, time, vectors, names=None):
    names = names or list(vectors)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for row in zip(time, *(vectors[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_known_channel_figures():
    figures = measured()
    assert figures["cal_code"] == 9
    assert figures["cal_cycles"] == 57
    assert figures["tau_f_ns"] == pytest.approx(120, rel=0.02)
    assert figures["peaking_ns"] == pytest.approx(25, abs=1)
    assert figures["gain_mv_fc"] == pytest.approx(15, rel=0.02)
    assert figures["power_mw"] == pytest.approx(1.32, rel=0.01)
    assert figures["return_pct"] < 0.5


@pytest.mark.parametrize("tail", [0.03, -0.03])
def test_return_is_a_magnitude_of_either_sign(tail):
    figures = measured(tail=tail, tail_from=350e-9)
    assert figures["return_pct"] == pytest.approx(3, abs=0.3)


@pytest.mark.parametrize("kwargs, says", [
    ({"fail": 1}, "fail is high"),
    ({"code": 31}, "code 31"),
    ({"code": 1}, "code 1"),
    ({"tau_f": 400e-9}, "tau_f"),
    ({"tau_f": 30e-9}, "tau_f"),
    ({"done_at": None}, "never rises"),
])
def test_failed_calibration_prints_nothing(kwargs, says):
    with pytest.raises(MeasureError, match=says):
        measured(**kwargs)


def test_negative_pulse_is_refused():
    with pytest.raises(MeasureError, match="positive"):
        measured(peak=-0.15)


def test_main_prints_figures_and_fails_on_garbage(tmp_path, capsys):
    time, vectors = record()
    write(tmp_path / "channel.dat", time, vectors)
    (tmp_path / "injection.txt").write_text("injection_capacitance = 2.000000e-14\n")
    assert channel_measure.main(["x", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "cal_code = 9" in printed
    assert "gain_mv_fc = " in printed

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    with open(os.path.join(CASES, "channel_garbled.dat")) as source:
        (garbled / "channel.dat").write_text(source.read())
    assert channel_measure.main(["x", str(garbled)]) == 1
    assert channel_measure.main(["x", str(tmp_path / "absent")]) == 1
    assert "gain_mv_fc" not in capsys.readouterr().out


def test_return_is_the_worst_from_300_ns_to_1_us():
    # a tail that crosses zero at 300 ns reads its largest deviation after it
    time, vectors = record()
    late = (time > 11.2e-6 + 250e-9) & (time < 11.2e-6 + 900e-9)
    swing = 0.02 * 0.15 * np.sin(2 * math.pi * (time[late] - 11.5e-6) / 600e-9)
    vectors["v(sh_out)"][late] += swing
    figures = channel_measure.measure(time, vectors, INJECTION_CAPACITANCE)
    assert figures["return_pct"] == pytest.approx(2, rel=0.05)
    # nothing counts before 300 ns or after 1 us
    assert measured(tail=0.05, tail_from=200e-9)["return_pct"] < 0.1
    assert measured(tail=0.05, tail_from=1.05e-6)["return_pct"] < 0.1


@pytest.mark.parametrize("ratio", [1.0, 0.5])
def test_calibration_step_ratio(ratio):
    assert measured(step_ratio=ratio)["cal_step_ratio"] == pytest.approx(ratio, rel=0.02)


def test_calibration_step_counts_the_injection_capacitor():
    figures = channel_measure.measure(*record(), 2 * INJECTION_CAPACITANCE)
    assert figures["cal_step_ratio"] == pytest.approx(0.5, rel=0.02)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_trial_baseline_is_the_worst_of_either_sign(offset):
    assert measured(trial_offset=offset)["trial_baseline_mv"] == pytest.approx(3, abs=0.05)
    assert measured()["trial_baseline_mv"] < 0.05


def test_trial_baseline_picks_the_worst_trial_in_either_order():
    time, vectors = record()
    out = vectors["v(xch.out)"]
    for index, offset in ((1, 1e-3), (4, 2e-3)):
        out[(time > TRIALS[index] - 100e-9) & (time < TRIALS[index])] += offset
    assert channel_measure.measure(time, vectors, INJECTION_CAPACITANCE)["trial_baseline_mv"] == \
        pytest.approx(2, abs=0.05)
    time, vectors = record()
    out = vectors["v(xch.out)"]
    for index, offset in ((1, 2e-3), (4, 1e-3)):
        out[(time > TRIALS[index] - 100e-9) & (time < TRIALS[index])] += offset
    assert channel_measure.measure(time, vectors, INJECTION_CAPACITANCE)["trial_baseline_mv"] == \
        pytest.approx(2, abs=0.05)


@pytest.mark.parametrize("bump", [5e-3, -5e-3])
def test_vcm_excursion(bump):
    assert measured(vcm_bump=bump)["vcm_excursion_mv"] == pytest.approx(5, rel=0.02)


def test_injection_capacitance_file(tmp_path):
    path = tmp_path / "injection.txt"
    path.write_text("injection_capacitance = 2.196000e-14\n")
    assert channel_measure.read_injection_capacitance(path) == pytest.approx(21.96e-15)
    for text in ("injection_capacitance = abc\n", "other = 2e-14\n", "injection_capacitance = 2\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            channel_measure.read_injection_capacitance(path)
    with pytest.raises(MeasureError):
        channel_measure.read_injection_capacitance(tmp_path / "absent.txt")


def test_missing_vector_fails(tmp_path):
    time, vectors = record()
    names = [name for name in vectors if name != "v(sh_out)"]
    write(tmp_path / "channel.dat", time, vectors, names)
    with pytest.raises(MeasureError, match="missing"):
        read_wrdata(tmp_path / "channel.dat", channel_measure.VECTORS)


def test_steps_times_and_signs():
    time = np.linspace(0, 1e-6, 2001)
    signal = ramp(time, 200e-9, 0, -0.05) + ramp(time, 600e-9, 0, 0.3)
    found = steps(time, signal, threshold=5e-3, settle=5e-9)
    assert [round(t * 1e9, 1) for t, _ in found] == [200.5, 600.5]
    assert found[0][1] == pytest.approx(-0.05)
    assert found[1][1] == pytest.approx(0.3)


def test_decay_constant_catches_a_factor_of_two():
    time = np.linspace(0, 2e-6, 4001)
    signal = 0.5 + np.where(time > 0.5e-6, 6e-3 * np.exp(-(time - 0.5e-6) / 100e-9), 0)
    tau = decay_time_constant(time, signal, 0.5e-6, 1.9e-6, 100e-9)
    assert tau == pytest.approx(100e-9, rel=0.02)


def test_pulse_sign_and_time():
    time = np.linspace(0, 1e-6, 2001)
    up = crrc2(time, 0.2e-6, 0.1, 10e-9)
    baseline, height, peak_time = pulse(time, up, 0.2e-6, 0.5e-6, 100e-9)
    assert height == pytest.approx(0.1, rel=0.01)
    assert peak_time == pytest.approx(0.22e-6, abs=1e-9)
    _, height, _ = pulse(time, -up, 0.2e-6, 0.5e-6, 100e-9)
    assert height == pytest.approx(-0.1, rel=0.01)


def test_clock_edges_and_logic_levels():
    time = np.linspace(0, 1e-6, 10001)
    clock = np.where((time % 100e-9) >= 50e-9, SUPPLY, 0.0)
    assert edges_between(time, clock, SUPPLY, 0, 1e-6) == 10
    assert edges_between(time, clock, SUPPLY, 0.3e-6, 0.6e-6) == 3
    assert logic_level(time, clock, 75e-9, SUPPLY) == 1
    assert logic_level(time, clock, 25e-9, SUPPLY) == 0
    with pytest.raises(MeasureError, match="undefined"):
        logic_level(time, np.full_like(time, 0.6), 0.5e-6, SUPPLY)
