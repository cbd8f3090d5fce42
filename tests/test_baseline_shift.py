import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import baseline_shift
import harness
from measure import MeasureError


SCHEMATIC = """.subckt preamp_core in out pz gate rdrain vref vdd vss
xcf out in cap_cmim w=9.95u l=9.95u
xmf in gate out out sg13_lv_pmos w=8u l=2u
xmr rdrain gate vref vref sg13_lv_pmos w=8u l=2u
""" + "".join(f"xmz{index} pz gate out out sg13_lv_pmos w=8u l=2u\n" for index in range(1, 9)) + """xdummy out out out out sg13_lv_pmos w=8u l=2u
.ends preamp_core
"""
DEVICES = {"mf": ["xmf"], "mr": ["xmr"], "mz": [f"xmz{index}" for index in range(1, 9)]}


def point(out=0.60, inp=0.48, pz=0.47, drain=0.475, feedback=50e-9, replica=49e-9, copy=51e-9):
    values = {"v(out)": out, "v(in)": inp, "v(xfront.pz)": pz, "v(xfront.xpre.rdrain)": drain,
              baseline_shift.DEVICE.format("xmf"): feedback, baseline_shift.DEVICE.format("xmr"): replica}
    values.update({baseline_shift.DEVICE.format(f"xmz{index}"): copy for index in range(1, 9)})
    return values


def test_feedback_devices_are_found_by_their_nets():
    assert baseline_shift.feedback_devices(SCHEMATIC) == DEVICES
    extracted = SCHEMATIC.replace("xmf in gate out out", "X3 out gate in out").replace("xmz2 pz", "X9 pz")
    found = baseline_shift.feedback_devices(extracted)
    assert found["mf"] == ["x3"]
    assert "x9" in found["mz"] and len(found["mz"]) == 8


def test_a_missing_copy_fails():
    with pytest.raises(MeasureError, match="mz devices"):
        baseline_shift.feedback_devices(SCHEMATIC.replace("xmz8 pz gate out out sg13_lv_pmos w=8u l=2u\n", ""))


def test_swapped_terminals_read_the_same_current():
    swapped = point()
    swapped[baseline_shift.DEVICE.format("xmf")] *= -1
    assert baseline_shift.copies(swapped, DEVICES) == baseline_shift.copies(point(), DEVICES)


@pytest.mark.parametrize("baselines", [{4: 0.6000, 31: 0.6015, 16: 0.5990}, {4: 0.6015, 31: 0.6000, 16: 0.5990}])
def test_shift_is_the_largest_difference_in_either_order(baselines):
    millivolts, low, high = baseline_shift.shift(baselines)
    assert millivolts == pytest.approx(2.5)
    assert baselines[low] == 0.5990 and baselines[high] == 0.6015


def test_shift_needs_two_codes():
    with pytest.raises(MeasureError):
        baseline_shift.shift({4: 0.6})


def test_copies_give_drain_voltages_and_current_errors():
    figures = baseline_shift.copies(point(), DEVICES)
    assert figures["mf_vds_mv"] == pytest.approx(120)
    assert figures["mz_vds_mv"] == pytest.approx(130)
    assert figures["mr_drain_error_mv"] == pytest.approx(-5)
    assert figures["mz_excess_pct"] == pytest.approx(2)
    assert figures["mr_excess_pct"] == pytest.approx(-2)


def test_dead_feedback_device_fails():
    with pytest.raises(MeasureError):
        baseline_shift.copies(point(feedback=0.0), DEVICES)


def test_missing_probe_fails(tmp_path):
    path = tmp_path / "baseline.txt"
    path.write_text("v(out) = 0.6\nv(in) = 0.48\n")
    with pytest.raises(MeasureError):
        baseline_shift.read_point(str(path), baseline_shift.probes(DEVICES))


def test_garbled_point_fails(tmp_path):
    path = tmp_path / "baseline.txt"
    path.write_text("v(out) = zero\n")
    with pytest.raises(MeasureError):
        baseline_shift.read_point(str(path), baseline_shift.probes(DEVICES))


def test_point_is_read(tmp_path):
    path = tmp_path / "baseline.txt"
    path.write_text("\n".join(f"{name} = {value}" for name, value in point().items()) + "\n")
    assert baseline_shift.read_point(str(path), baseline_shift.probes(DEVICES))["v(out)"] == pytest.approx(0.60)


def fake_run(decks, fail_codes, fail_again=False):
    """A runner that writes each code of the deck, leaves fail_codes empty on the first deck and
    raises as ngspice does; the second deck writes what it holds unless fail_again."""
    def run(deck, folder):
        text = open(deck).read()
        decks.append(text)
        first = len(decks) == 1
        for code in range(baseline_shift.FIRST_CODE, baseline_shift.LAST_CODE + 1):
            if f"code_{code:02d}/baseline.txt" not in text:
                continue
            empty = (first and code in fail_codes) or (not first and fail_again)
            for name in ("operating_point.txt", "baseline.txt"):
                with open(os.path.join(folder, f"code_{code:02d}", name), "w") as handle:
                    handle.write("" if empty else "v(out) = 0.6\n")
        if (first and fail_codes) or (not first and fail_again):
            raise MeasureError("ngspice failed")
    return run


def prepared(tmp_path):
    codes = range(baseline_shift.FIRST_CODE, baseline_shift.LAST_CODE + 1)
    for code in codes:
        os.makedirs(tmp_path / f"code_{code:02d}")
    return codes


def test_only_the_failed_code_runs_again_on_the_slower_ramp(tmp_path):
    codes, decks = prepared(tmp_path), []
    left = baseline_shift.run_codes(str(tmp_path), ["* front"], codes, 1.08, ["v(out)"],
                                    fake_run(decks, {24}))
    assert left == [] and len(decks) == 2
    assert harness.OPERATING_POINT_SETUP[0] in decks[0]
    assert harness.OPERATING_POINT_SETUP_SLOW_RAMP[0] in decks[1]
    assert "code_24/baseline.txt" in decks[1]
    assert "code_23/baseline.txt" not in decks[1] and "code_25/baseline.txt" not in decks[1]


def test_no_second_deck_when_every_code_passes(tmp_path):
    codes, decks = prepared(tmp_path), []
    assert baseline_shift.run_codes(str(tmp_path), [], codes, 1.2, ["v(out)"], fake_run(decks, set())) == []
    assert len(decks) == 1


def test_a_failure_that_leaves_every_code_written_is_raised(tmp_path):
    codes = prepared(tmp_path)

    def run(deck, folder):
        fake_run([], set())(deck, folder)
        raise MeasureError("ngspice failed after the last op")

    with pytest.raises(MeasureError):
        baseline_shift.run_codes(str(tmp_path), [], codes, 1.2, ["v(out)"], run)


def test_a_second_failure_is_raised(tmp_path):
    codes = prepared(tmp_path)
    with pytest.raises(MeasureError):
        baseline_shift.run_codes(str(tmp_path), [], codes, 1.2, ["v(out)"],
                                 fake_run([], {7, 31}, fail_again=True))


def test_stale_files_of_an_earlier_run_are_not_taken(tmp_path):
    codes = prepared(tmp_path)
    for name in ("operating_point.txt", "baseline.txt"):
        (tmp_path / "code_10" / name).write_text("v(out) = 0.5\n")

    def run(deck, folder):
        raise MeasureError("ngspice did not start")

    with pytest.raises(MeasureError):
        baseline_shift.run_codes(str(tmp_path), [], codes, 1.2, ["v(out)"], run)
    assert not (tmp_path / "code_10" / "baseline.txt").exists()
