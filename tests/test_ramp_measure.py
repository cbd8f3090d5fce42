import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import ramp_measure
import ramp_record
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
SUPPLY = 1.2
RAMP = 10e-6
CF = 150e-15
RESET_CODE = 16


def ramp(time, at, low, high, edge=1e-9):
    return low + (high - low) * np.clip((time - at) / edge, 0, 1)


def window(time, start, stop):
    return ramp(time, start, 0, 1) - ramp(time, stop, 0, 1)


def clock_edge(after, count):
    """Time of the count-th rising clock edge after a time, edges at 50 ns + k 100 ns."""
    first = 50e-9 + np.ceil((after - 50e-9) / 100e-9 + 1e-6) * 100e-9
    return first + (count - 1) * 100e-9


def record(bench="ramp_calibration", release=None, codes=(9, 9), fails=(0, 0), cycles=(63, 63),
           done=(True, True), tau_f=85e-9, moves=None, follows_supply=False, dead=False):
    """Waveforms of one ramp bench; moves is (vector, time) for an output that moves early."""
    calibration = bench == "ramp_calibration"
    stop = 26.4e-6
    reset_at = 19.4e-6
    release = release or (12.02e-6 if calibration else 11.0e-6)
    time = np.arange(0, stop, 1e-9)
    vdd = SUPPLY * np.clip(time / RAMP, 0, 1)
    vectors = {"v(vdd)": vdd}
    vectors["v(clk)"] = np.where(((time - 50e-9) % 100e-9) < 50e-9, SUPPLY, 0.0)
    vectors["v(clk)"][time < 50e-9] = 0.0

    # reset and the controller's reset
    pulse = window(time, reset_at, reset_at + 200e-9)
    if calibration:
        vectors["v(rst_n)"] = SUPPLY * (ramp(time, 12e-6, 0, 1) - pulse)
    else:
        vectors["v(rst_n)"] = vdd * (1 - pulse)
    second_release = reset_at + 201e-9
    if follows_supply:
        vectors["v(xch.ctrl_rst_n)"] = vectors["v(rst_n)"].copy()
    else:
        vectors["v(xch.ctrl_rst_n)"] = vdd * (ramp(time, release, 0, 1)
                                              - window(time, reset_at + 1e-9, second_release))

    # controller outputs, reset levels until the release, codes from each done
    starts = (release, second_release)
    ends = (reset_at, stop)
    done_times = [clock_edge(start, count) + 2e-9 for start, count in zip(starts, cycles)]
    levels = {name: np.full_like(time, level, dtype=float)
              for name, level in ramp_measure.RESET_STATE.items()}
    for index in range(2):
        if not done[index]:
            continue
        span = window(time, done_times[index], ends[index])
        levels["v(done)"] += span
        levels["v(fail)"] += fails[index] * span
        for bit in range(5):
            change = ((codes[index] >> bit) & 1) - ((RESET_CODE >> bit) & 1)
            levels[f"v(code{bit})"] += change * span
    for start in starts:
        for trial in range(6):
            levels["v(xch.inj)"] += window(time, start + 0.3e-6 + trial * 1e-6,
                                           start + 0.5e-6 + trial * 1e-6)
            levels["v(xch.cmp_rst)"] -= window(time, start + 0.25e-6 + trial * 1e-6,
                                               start + 0.45e-6 + trial * 1e-6)
    if moves:
        name, at = moves
        levels[name] = np.abs(levels[name] - window(time, at, at + 100e-9))
    for name, level in levels.items():
        vectors[name] = level * vdd

    # 1 fC charge after the first calibration
    vectors["v(test_source)"] = ramp(time, 18.8e-6, 0, -10e-3)
    x = np.clip(time - 18.8e-6, 0, None)
    vectors["v(xch.out)"] = 0.55 + np.where(time > 18.8e-6, 1e-15 / CF * np.exp(-x / tau_f), 0)
    if dead:
        vectors["v(xch.out)"] = np.where(time < 19.4e-6, 0.98 * vdd, vectors["v(xch.out)"])
    return time, vectors


def measured(bench="ramp_calibration", **kwargs):
    return ramp_measure.BENCHES[bench](*record(bench, **kwargs))


def write(path, time, vectors, names=None):
    names = names or list(vectors)
    with open(path, "w") as handle:
        handle.write("time " + " ".join(names) + "\n")
        for row in zip(time[::4], *(vectors[name][::4] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# ramp_calibration

def test_known_ramp_calibration():
    figures = measured(codes=(9, 10), cycles=(63, 57))
    assert figures["code_difference"] == 1
    assert figures["first_code"] == 9
    assert figures["second_code"] == 10
    assert figures["first_cycles"] == 63
    assert figures["second_cycles"] == 57
    assert figures["tau_f_ns"] == pytest.approx(85, rel=0.02)
    assert figures["ctrl_release_us"] == pytest.approx(12.02, abs=0.002)


@pytest.mark.parametrize("codes", [(9, 11), (11, 9)])
def test_code_difference_in_both_orders(codes):
    assert measured(codes=codes)["code_difference"] == 2
    assert measured("early_reset", codes=codes)["early_reset_error"] == 2


@pytest.mark.parametrize("kwargs, says", [
    ({"fails": (1, 0), "codes": (1, 9)}, "first calibration: fail is high, code 1"),
    ({"done": (False, True)}, "done does not rise"),
    ({"codes": (28, 28)}, "code 28 is outside"),
    ({"cycles": (65, 63)}, "first calibration: 65 clock cycles"),
    ({"fails": (0, 1)}, "second calibration: fail is high"),
    ({"codes": (9, 3)}, "second calibration: code 3"),
    ({"cycles": (63, 66)}, "second calibration: 66 clock cycles"),
    ({"done": (True, False)}, "second calibration: done does not rise"),
    ({"tau_f": 30e-9}, "tau_f 29"),
    ({"dead": True}, "first calibration: the 1 fC charge gives no feedback time constant"),
    ({"release": 18.4e-6, "cycles": (3, 63)}, "done rose at 18.652 us, too late"),
    ({"release": 18.7e-6}, "done does not rise between the controller.s reset release at 18.70"),
    ({"moves": ("v(code3)", 8e-6)}, "v\\(code3\\) leaves its reset level at 8.00"),
    ({"moves": ("v(xch.cmp_rst)", 11e-6)}, "v\\(xch.cmp_rst\\) leaves"),
])
def test_invalid_ramp_calibration_prints_nothing(kwargs, says):
    with pytest.raises(MeasureError, match=says):
        measured(**kwargs)


def test_ramp_calibration_judges_tau_f_against_a_factor_of_two():
    assert measured(tau_f=200e-9)["tau_f_ns"] == pytest.approx(200, rel=0.02)
    with pytest.raises(MeasureError, match="tau_f"):
        measured(tau_f=40e-9)


def test_movement_below_half_supply_is_not_judged():
    assert measured(moves=("v(done)", 2e-6))["code_difference"] == 0


# early_reset

def test_known_early_reset():
    figures = measured("early_reset", codes=(12, 13), cycles=(61, 63))
    assert figures["early_reset_error"] == 1
    assert figures["first_fail"] == 0
    assert (figures["first_code"], figures["second_code"]) == (12, 13)
    assert (figures["first_cycles"], figures["second_cycles"]) == (61, 63)
    assert figures["ctrl_release_us"] == pytest.approx(11.0, abs=0.002)
    assert figures["release_supply_v"] == pytest.approx(SUPPLY, rel=0.01)


def test_early_release_during_the_ramp():
    figures = measured("early_reset", release=7e-6)
    assert figures["ctrl_release_us"] == pytest.approx(7.0, abs=0.002)
    assert figures["release_supply_v"] == pytest.approx(0.84, rel=0.01)


def test_first_calibration_that_raises_fail_scores_zero():
    figures = measured("early_reset", codes=(1, 9), fails=(1, 0), dead=True)
    assert figures["early_reset_error"] == 0
    assert figures["first_fail"] == 1
    assert figures["first_code"] == 1
    assert "tau_f_ns" not in figures


def test_valid_first_calibration_leaves_a_working_channel():
    assert measured("early_reset")["tau_f_ns"] == pytest.approx(85, rel=0.02)
    assert measured("early_reset", tau_f=170e-9)["tau_f_ns"] == pytest.approx(170, rel=0.02)


@pytest.mark.parametrize("kwargs, says", [
    ({"codes": (5, 1), "fails": (0, 1)}, "second calibration: fail is high"),
    ({"codes": (1, 9), "fails": (1, 1)}, "second calibration: fail is high"),
    ({"codes": (2, 9)}, "fail low but is not valid: code 2"),
    ({"codes": (30, 30)}, "fail low but is not valid: code 30"),
    ({"cycles": (70, 63)}, "fail low but is not valid: 70 clock cycles"),
    ({"done": (False, True)}, "done does not rise"),
    ({"done": (True, False)}, "second calibration: done does not rise"),
    ({"moves": ("v(fail)", 9e-6)}, "v\\(fail\\) leaves its reset level at 9.00"),
    ({"moves": ("v(xch.inj)", 10.5e-6)}, "v\\(xch.inj\\) leaves"),
    ({"follows_supply": True}, "at 5.000 us with the supply at 0.600 V, before the supply passes half"),
    ({"tau_f": 30e-9}, "fail low but is not valid: tau_f 29"),
    ({"dead": True}, "fail low but is not valid: the 1 fC charge gives no feedback time constant"),
])
def test_invalid_early_reset_prints_nothing(kwargs, says):
    with pytest.raises(MeasureError, match=says):
        measured("early_reset", **kwargs)


# files

@pytest.mark.parametrize("bench", ["ramp_calibration", "early_reset"])
def test_main_prints_figures_and_fails_on_bad_files(bench, tmp_path, capsys):
    time, vectors = record(bench)
    write(tmp_path / f"{bench}.dat", time, vectors)
    assert ramp_measure.main(["x", bench, str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    figure = "code_difference" if bench == "ramp_calibration" else "early_reset_error"
    assert f"{figure} = 0" in printed
    assert "first_code = 9" in printed

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    with open(os.path.join(CASES, "ramp_garbled.dat")) as source:
        (garbled / f"{bench}.dat").write_text(source.read())
    assert ramp_measure.main(["x", bench, str(garbled)]) == 1
    assert ramp_measure.main(["x", bench, str(tmp_path / "absent")]) == 1

    short = tmp_path / "short"
    short.mkdir()
    write(short / f"{bench}.dat", time, vectors, [name for name in vectors if name != "v(done)"])
    assert ramp_measure.main(["x", bench, str(short)]) == 1
    assert figure not in capsys.readouterr().out


def test_main_refuses_an_unknown_bench(tmp_path):
    assert ramp_measure.main(["x", "channel", str(tmp_path)]) == 1
    assert ramp_measure.main(["x"]) == 1


# the record's longer ramp

@pytest.mark.parametrize("bench", ["ramp_calibration", "early_reset"])
def test_record_sets_the_ramp_of_each_deck(bench):
    with open(os.path.join(os.path.dirname(__file__), "..", "bench", f"{bench}.spice")) as handle:
        lines = handle.read().splitlines()
    changed = ramp_record.with_ramp(lines, 100e-6)
    assert [line for line in changed if line not in lines] == [".param ramp = 0.0001"]
    assert len(changed) == len(lines)


def test_record_refuses_a_deck_without_one_ramp_and_a_wild_ramp():
    lines = [".param ramp = 10u", "Vsupply vsupply 0 pwl(0 0 {ramp} {vdd})"]
    with pytest.raises(MeasureError, match="0 times"):
        ramp_record.with_ramp(lines[1:], 100e-6)
    with pytest.raises(MeasureError, match="2 times"):
        ramp_record.with_ramp(lines + [".param ramp = 20u"], 100e-6)
    with pytest.raises(MeasureError, match="outside"):
        ramp_record.with_ramp(lines, 100)
