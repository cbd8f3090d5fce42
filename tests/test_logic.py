import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def test_count_from_a_known_log():
    text = (CASES / "logic_pass.log").read_text()
    assert logic.parse_count(text, "failures") == 3


def test_other_names_are_not_taken():
    text = "reset_unknowns = 4\nfailures = 0\n"
    assert logic.parse_count(text, "reset_unknowns") == 4
    assert logic.parse_count(text, "failures") == 0


def test_missing_line_fails():
    text = (CASES / "logic_missing.log").read_text()
    with pytest.raises(logic.BenchError):
        logic.parse_count(text, "failures")


def test_garbled_number_fails():
    text = (CASES / "logic_garbled.log").read_text()
    with pytest.raises(logic.BenchError):
        logic.parse_count(text, "failures")


def test_negative_or_empty_number_fails():
    for text in ("failures = -1\n", "failures =\n", "failures = 1.5\n"):
        with pytest.raises(logic.BenchError):
            logic.parse_count(text, "failures")


def test_repeated_line_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_count("failures = 0\nfailures = 2\n", "failures")


def test_missing_tool_fails(monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(CASES))
    assert logic.main() != 0
    assert "iverilog" in capsys.readouterr().err


def test_random_misses_are_read_apart_from_failures():
    text = "MISS seed 7919 threshold 4: done 1 fail 1 code 5\nfailures = 0\nrandom_misses = 3\n"
    assert logic.parse_count(text, "random_misses") == 3
    assert logic.parse_count(text, "failures") == 0
    assert [name for _, names in logic.RUNS for name in names] == ["failures", "random_misses",
                                                                   "reset_unknowns"]
