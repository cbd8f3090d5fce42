import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import range_measure
import sweep
from channel_measure import CalibrationError
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")
SUPPLY = 1.2
CF = 150e-15
TIMES = [9.8e-6, 11.0e-6, 12.2e-6, 13.4e-6]
STEPS = [-20e-3, -100e-3, -200e-3, -500e-3]
CHARGES = [2, 10, 20, 50]
TEST_CAPACITANCE = 100e-15


def ramp(time, at, low, high, edge=1e-9):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def crrc2(time, at, peak, tau):
    x = np.clip((time - at) / tau, 0, None)
    return peak * (x * x / 2 * np.exp(-x)) / (2 * math.exp(-2))


def record(code=9, fail=0, done_at=8.66e-6, tau_f=120e-9, gains=(12, 12, 12, 12), steps=STEPS,
           times=TIMES, end=15.0e-6, bumps=()):
    """A calibrated channel with four test charges; gains in mV/fC, bumps as (delay, share of the
    10 fC peak) after the last charge."""
    time = np.arange(0, end, 0.5e-9)
    vectors = {"v(vdd)": np.full_like(time, SUPPLY)}
    vectors["v(clk)"] = np.where(((time - 50e-9) % 100e-9) < 50e-9, SUPPLY, 0.0)
    vectors["v(clk)"][time < 50e-9] = 0.0
    vectors["v(rst_n)"] = ramp(time, 3.02e-6, 0, SUPPLY)
    vectors["v(done)"] = ramp(time, done_at, 0, SUPPLY) if done_at else np.zeros_like(time)
    vectors["v(fail)"] = ramp(time, done_at or 8.75e-6, 0, SUPPLY * fail)
    for bit in range(5):
        level = SUPPLY * ((code >> (4 - bit)) & 1)
        vectors[f"v(code{4 - bit})"] = ramp(time, 8.7e-6, 0, level)

    source = np.zeros_like(time)
    out = np.full_like(time, 0.55)
    shaped = np.full_like(time, 0.4)
    for at, step, gain in zip(times, steps, gains):
        source += ramp(time, at, 0, step)
        charge = -step * 100e-15
        x = np.clip(time - at, 0, None)
        out += np.where(time > at, charge / CF * np.exp(-x / tau_f), 0)
        shaped += crrc2(time, at, gain * charge * 1e12, 12.5e-9)
    peak10 = gains[1] * 10e-3
    for delay, share in bumps:
        start = times[-1] + delay
        shaped += np.where((time > start) & (time < start + 50e-9), share * peak10, 0)
    vectors["v(test_source)"] = source
    vectors["v(xch.out)"] = out
    vectors["v(sh_out)"] = shaped
    return time, vectors


def measured(capacitance=TEST_CAPACITANCE, **kwargs):
    return range_measure.measure(*record(**kwargs), capacitance)


def write(path, time, vectors, names=None):
    names = names or list(vectors)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for row in zip(time, *(vectors[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# known answers
def test_known_gains_and_a_clean_tail():
    figures = measured(gains=(12, 11.5, 11, 6))
    assert figures["gain_2fc_mv_fc"] == pytest.approx(12, rel=0.005)
    assert figures["gain_10fc_mv_fc"] == pytest.approx(11.5, rel=0.005)
    assert figures["gain_20fc_mv_fc"] == pytest.approx(11, rel=0.005)
    assert figures["gain_50fc_mv_fc"] == pytest.approx(6, rel=0.005)
    assert figures["linearity_pct"] == pytest.approx(100 * (1 - 11 / 12), rel=0.01)
    assert figures["overload_pct"] < 0.01
    assert figures["overload_recovery_ns"] < 300
    assert figures["cal_code"] == 9


@pytest.mark.parametrize("gain_20fc", [9.0, 15.0])
def test_linearity_is_a_magnitude_of_either_sign(gain_20fc):
    figures = measured(gains=(12, 12, gain_20fc, 12))
    assert figures["linearity_pct"] == pytest.approx(25, rel=0.01)


def test_linearity_compares_20_fc_with_2_fc_only():
    assert measured(gains=(12, 6, 12, 24))["linearity_pct"] < 0.05


@pytest.mark.parametrize("share", [0.03, -0.03])
def test_overload_tail_of_either_sign(share):
    figures = measured(bumps=[(800e-9, share)])
    assert figures["overload_pct"] == pytest.approx(3, rel=0.01)
    assert figures["overload_recovery_ns"] == pytest.approx(850, abs=2)


def test_overload_is_over_the_10_fc_peak():
    figures = measured(gains=(12, 6, 12, 12), bumps=[(800e-9, 0.03)])
    assert figures["overload_pct"] == pytest.approx(3, rel=0.01)


@pytest.mark.parametrize("bumps", [[(600e-9, 0.02), (1.2e-6, -0.04)], [(600e-9, -0.04), (1.2e-6, 0.02)]])
def test_overload_picks_the_worst_in_either_order(bumps):
    assert measured(bumps=bumps)["overload_pct"] == pytest.approx(4, rel=0.01)


def test_overload_window_starts_at_500_ns():
    assert measured(bumps=[(400e-9, 0.05)])["overload_pct"] < 0.01
    assert measured(bumps=[(520e-9, 0.05)])["overload_pct"] == pytest.approx(5, rel=0.01)


def test_each_baseline_is_taken_just_before_its_charge():
    time, vectors = record(gains=(12, 12, 12, 12))
    shift = np.where(time > 11.6e-6, 5e-3, 0) + np.where(time > 12.8e-6, -8e-3, 0)
    vectors["v(sh_out)"] += shift
    figures = range_measure.measure(time, vectors, TEST_CAPACITANCE)
    assert figures["gain_20fc_mv_fc"] == pytest.approx(12, rel=0.005)
    assert figures["gain_50fc_mv_fc"] == pytest.approx(12, rel=0.005)
    assert figures["overload_pct"] < 0.01


# refused records
@pytest.mark.parametrize("kwargs, says", [
    ({"fail": 1}, "fail is high"),
    ({"code": 31}, "code 31"),
    ({"code": 2}, "code 2"),
    ({"tau_f": 400e-9}, "tau_f"),
    ({"tau_f": 30e-9}, "tau_f"),
])
def test_failed_calibration_prints_nothing(kwargs, says):
    with pytest.raises(CalibrationError, match=says):
        measured(**kwargs)


def test_calibration_that_never_ends_is_refused():
    with pytest.raises(MeasureError, match="never rises"):
        measured(done_at=None)


@pytest.mark.parametrize("steps, says", [
    ([-20e-3, -100e-3, -200e-3], "expected 4"),
    ([-20e-3, -100e-3, -200e-3, 500e-3], "-50.00 fC"),
    ([-100e-3, -20e-3, -200e-3, -500e-3], "10.00 fC stands where 2 fC"),
    ([-20e-3, -100e-3, -300e-3, -500e-3], "30.00 fC"),
])
def test_wrong_charges_are_refused(steps, says):
    with pytest.raises(MeasureError, match=says):
        measured(steps=steps, times=TIMES[:len(steps)])


def test_charges_too_close_are_refused():
    with pytest.raises(MeasureError, match="apart"):
        measured(times=[9.8e-6, 10.5e-6, 12.2e-6, 13.4e-6])


def test_short_record_is_refused():
    with pytest.raises(MeasureError, match="overload window"):
        measured(end=14.6e-6)


def test_negative_pulse_is_refused():
    with pytest.raises(MeasureError, match="positive"):
        measured(gains=(12, 12, -12, 12))


def test_tail_still_outside_the_band_at_the_end_is_refused():
    with pytest.raises(MeasureError, match="end of the record"):
        measured(bumps=[(1.55e-6, 0.05)])


def write_capacitor(folder, text="test_capacitance = 1.000000000e-13\n"):
    (folder / "test_capacitor.txt").write_text(text)


def test_charges_are_counted_with_the_capacitor_of_the_run():
    figures = measured(capacitance=103e-15, gains=(12, 12, 12, 12))
    assert figures["gain_10fc_mv_fc"] == pytest.approx(12 / 1.03, rel=0.005)
    with pytest.raises(MeasureError, match="stands where"):
        measured(capacitance=120e-15)


@pytest.mark.parametrize("text", ["", "test_capacitance = \n", "test_capacitance = 1e-9\n",
                                  "capacitance 1e-13\n"])
def test_garbled_capacitor_file_is_refused(tmp_path, text):
    time, vectors = record()
    write(tmp_path / "range.dat", time, vectors)
    write_capacitor(tmp_path, text)
    assert range_measure.main(["x", str(tmp_path)]) == 1


def test_main_prints_figures_and_fails_on_garbage(tmp_path, capsys):
    time, vectors = record()
    write(tmp_path / "range.dat", time, vectors)
    write_capacitor(tmp_path)
    assert range_measure.main(["x", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "linearity_pct = " in printed
    assert "overload_pct = " in printed

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    with open(os.path.join(CASES, "range_garbled.dat")) as source:
        (garbled / "range.dat").write_text(source.read())
    write_capacitor(garbled)
    assert range_measure.main(["x", str(garbled)]) == 1
    assert range_measure.main(["x", str(tmp_path / "absent")]) == 1

    missing = tmp_path / "missing"
    missing.mkdir()
    write(missing / "range.dat", time, vectors, [name for name in vectors if name != "v(sh_out)"])
    write_capacitor(missing)
    assert range_measure.main(["x", str(missing)]) == 1
    no_capacitor = tmp_path / "no_capacitor"
    no_capacitor.mkdir()
    write(no_capacitor / "range.dat", time, vectors)
    assert range_measure.main(["x", str(missing)]) == 1
    assert "overload_pct" not in capsys.readouterr().out


# the deck
def deck_lines(name):
    with open(os.path.join(BENCH, name)) as handle:
        return [line.strip() for line in handle.read().splitlines()[1:]]


def test_range_deck_calibrates_as_the_channel_bench():
    channel, ranged = deck_lines("channel.spice"), deck_lines("range.spice")
    shared = [line for line in channel
              if re.match(r"^(vsupply|rsupply|vclock|rclock|vreset|rreset|vcal|rcal|cdet|rtest|xch) ",
                          line, re.IGNORECASE)]
    assert len(shared) == 11
    for line in shared:
        assert line in ranged
    capacitor = [line for line in ranged if line.lower().startswith("xctest ")]
    assert len(capacitor) == 1 and "cap_cmim" in capacitor[0]


def test_range_deck_steps_down_in_the_order_measured():
    lines = deck_lines("range.spice")
    start = [index for index, line in enumerate(lines) if line.lower().startswith("vtest ")]
    assert len(start) == 1
    text = lines[start[0]]
    for line in lines[start[0] + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    words = re.match(r"^vtest\s+test_source\s+0\s+pwl\((.*)\)$", text, re.IGNORECASE).group(1).split()
    points = [sweep.spice_number(word) for word in words]
    times, levels = points[0::2], points[1::2]
    changes = [(times[index], levels[index] - levels[index - 1])
               for index in range(1, len(levels)) if levels[index] != levels[index - 1]]
    assert [round(size, 6) for _, size in changes] == [-0.02, -0.1, -0.2, -0.5]
    assert min(np.diff([at for at, _ in changes])) >= range_measure.SPACING
    end = [line for line in lines if line.startswith("tran ")]
    assert len(end) == 1
    assert sweep.spice_number(end[0].split()[2]) >= changes[-1][0] + range_measure.OVERLOAD_END
