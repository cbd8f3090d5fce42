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


def test_code_change_in_both_orders():
    low = {"code": 10, "fail": 0, "cycles": 61}
    high = {"code": 12, "fail": 0, "cycles": 109}
    assert doubled_wait.compare(low, high)["code_change"] == 2
    assert doubled_wait.compare(high, low)["code_change"] == 2
    assert doubled_wait.compare(low, high)["cal_cycles_doubled"] == 109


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
