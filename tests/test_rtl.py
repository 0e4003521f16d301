import pathlib

import pytest

from measure.rtl import judge_log, read_counts
from measure.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "logic"


def bench_log():
    return (CASES / "bench.log").read_text()


def test_clean_bench_log():
    assert judge_log(bench_log(), "failures", "checks") == {"failures": 0, "checks": 57994}


def test_clean_reset_log():
    text = (CASES / "reset.log").read_text()
    assert judge_log(text, "unknowns", "reset_checks") == {"unknowns": 0, "reset_checks": 2816}


def test_failures_are_counted():
    text = bench_log().replace("failures = 0", "failures = 17")
    assert judge_log(text, "failures", "checks")["failures"] == 17


def test_run_that_checked_nothing_fails():
    text = bench_log().replace("checks = 57994", "checks = 0")
    with pytest.raises(MeasureError, match="checked nothing"):
        judge_log(text, "failures", "checks")


def test_unfinished_run_fails():
    # the watchdog's message and no figures
    with pytest.raises(MeasureError):
        judge_log("bench did not finish\n", "failures", "checks")


def test_empty_log_fails():
    with pytest.raises(MeasureError):
        judge_log("", "unknowns", "reset_checks")


def test_garbled_count_fails():
    text = bench_log().replace("failures = 0", "failures = x")
    with pytest.raises(MeasureError, match="not a count"):
        judge_log(text, "failures", "checks")


def test_negative_count_fails():
    with pytest.raises(MeasureError):
        read_counts("failures = -1\n", ["failures"])


def test_count_printed_twice_fails():
    with pytest.raises(MeasureError, match="2 times"):
        read_counts("failures = 0\nfailures = 3\n", ["failures"])


def test_more_failures_than_checks_fails():
    with pytest.raises(MeasureError, match="exceeds"):
        judge_log("checks = 4\nfailures = 5\n", "failures", "checks")
