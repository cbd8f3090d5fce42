import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import doubled_wait
from measure import MeasureError

SUPPLY = 1.2


def record(code, fail=0, done_at=9.1e-6, release=3.0e-6, stop=12e-6):
    time = np.arange(0, stop, 1e-9)
    vectors = {"v(vdd)": np.full_like(time, SUPPLY),
               "v(clk)": SUPPLY * ((time % 100e-9) >= 50e-9),
               "v(rst_n)": SUPPLY * (time > release),
               "v(done)": SUPPLY * (time > done_at),
               "v(fail)": SUPPLY * fail * (time > done_at)}
    for index, name in enumerate(doubled_wait.CODE_BITS):
        bit = (code >> (4 - index)) & 1
        vectors[name] = SUPPLY * bit * (time > done_at)
    return time, vectors


def test_code_fail_and_cycles_of_a_known_record():
    result = doubled_wait.calibration_result(*record(22, done_at=9.12e-6))
    assert result == {"code": 22, "fail": 0, "cycles": 61}
    assert doubled_wait.calibration_result(*record(13, fail=1))["code"] == 13
    assert doubled_wait.calibration_result(*record(13, fail=1))["fail"] == 1


def results(built, recovery, settle, doubled):
    codes = {"built": built, "recovery_doubled": recovery, "settle_doubled": settle,
             "doubled": doubled}
    cycles = {"built": 61, "recovery_doubled": 79, "settle_doubled": 91, "doubled": 109}
    return {name: {"code": code, "fail": 0, "cycles": cycles[name]}
            for name, code in codes.items()}


def test_each_variant_keeps_its_own_change():
    figures = doubled_wait.compare(results(10, 13, 9, 12))
    assert figures["cal_code"] == 10
    assert figures["cal_code_recovery_doubled"] == 13
    assert figures["code_change_recovery_doubled"] == 3
    assert figures["cal_code_settle_doubled"] == 9
    assert figures["code_change_settle_doubled"] == 1
    assert figures["code_change_doubled"] == 2
    assert figures["cal_cycles_recovery_doubled"] == 79
    assert figures["cal_cycles_settle_doubled"] == 91
    assert figures["cal_cycles_doubled"] == 109


def test_code_change_in_both_orders():
    up = doubled_wait.compare(results(10, 12, 7, 10))
    down = doubled_wait.compare(results(12, 10, 15, 12))
    assert up["code_change_recovery_doubled"] == down["code_change_recovery_doubled"] == 2
    assert up["code_change_settle_doubled"] == down["code_change_settle_doubled"] == 3
    assert up["code_change_doubled"] == down["code_change_doubled"] == 0


def test_fail_flag_of_one_variant():
    runs = results(10, 10, 10, 10)
    runs["settle_doubled"]["fail"] = 1
    figures = doubled_wait.compare(runs)
    assert figures["fail_settle_doubled"] == 1
    assert figures["fail_recovery_doubled"] == 0
    assert figures["fail_doubled"] == 0
    assert figures["fail_built"] == 0


def test_missing_variant_fails():
    runs = results(10, 11, 9, 10)
    del runs["recovery_doubled"]
    with pytest.raises(MeasureError):
        doubled_wait.compare(runs)


def test_calibration_that_never_ends_fails():
    with pytest.raises(MeasureError):
        doubled_wait.calibration_result(*record(22, done_at=20e-6))
    with pytest.raises(MeasureError):
        doubled_wait.calibration_result(*record(22, done_at=11.9e-6))


def test_missing_vector_fails():
    time, vectors = record(22)
    del vectors["v(code2)"]
    with pytest.raises(KeyError):
        doubled_wait.calibration_result(time, vectors)


def test_garbled_code_bit_fails():
    time, vectors = record(22)
    vectors["v(code1)"] = np.full_like(time, 0.5 * SUPPLY)
    with pytest.raises(MeasureError):
        doubled_wait.calibration_result(time, vectors)
