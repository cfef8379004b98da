"""Trim command line as a tester runs it."""

import subprocess
import sys
from pathlib import Path

import pytest

from okeref.trim import FAILED, PASSED, REFUSED

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def run(*arguments, case=None):
    stdin = open(CASES / case, "rb") if case else subprocess.DEVNULL
    try:
        return subprocess.run(
            [sys.executable, "-m", "okeref.trim", *arguments],
            cwd=ROOT,
            stdin=stdin,
            capture_output=True,
            text=True,
            timeout=60,
        )
    finally:
        if case:
            stdin.close()


def lines(done):
    return dict(line.split(" = ") for line in done.stdout.splitlines())


def pins(code):
    return {f"trim{pin}": str((code >> pin) & 1) for pin in range(6)}


def assert_refused(done, words):
    assert done.returncode == REFUSED
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert words in done.stderr


def test_exit_statuses_differ():
    assert len({PASSED, REFUSED, FAILED, 1, 2}) == 5


def test_known_code():
    done = run("code", "1.010")
    assert done.returncode == PASSED
    assert done.stderr == ""
    assert done.stdout.splitlines() == ["code = 25", "trim0 = 1", "trim1 = 0", "trim2 = 0", "trim3 = 1", "trim4 = 1", "trim5 = 0"]


# 684 / 1.010 - 652 = 25.228 and 684 / 0.990 - 652 = 38.909
@pytest.mark.parametrize(("case", "code"), [("trim_reading_high.txt", 25), ("trim_reading_low.txt", 39)])
def test_error_of_each_sign_from_file(case, code):
    done = run("code", "-", case=case)
    assert done.returncode == PASSED
    assert lines(done) == {"code": str(code), **pins(code)}


# 684 / 1.0498 - 652 = -0.447 and 684 / 0.9560 - 652 = 63.481, the last readings inside
@pytest.mark.parametrize(("value", "code"), [("1.0498", 0), ("0.9560", 63)])
def test_end_of_range(value, code):
    done = run("code", value)
    assert done.returncode == PASSED
    assert lines(done) == {"code": str(code), **pins(code)}


# 684 / 1.0499 - 652 = -0.509 and 684 / 0.9559 - 652 = 63.556, the first readings beyond
@pytest.mark.parametrize(("value", "words"), [
    ("1.0499", "outside 0 to 63"),
    ("0.9559", "outside 0 to 63"),
    ("0", "at or below the offset"),
    ("-1.0", "at or below the offset"),
])
def test_beyond_range_refused(value, words):
    assert_refused(run("code", value), words)


def test_offset():
    # 684 x 0.9 / 0.91 - 652 = 24.484, so code 24
    done = run("code", "1.010", "--offset", "0.1")
    assert done.returncode == PASSED
    assert lines(done)["code"] == "24"


@pytest.mark.parametrize("offset", ["abc", "", "1.0", "nan"])
def test_bad_offset_refused(offset):
    assert_refused(run("code", "1.010", "--offset", offset), "offset")


@pytest.mark.parametrize(("arguments", "case"), [(("code",), None), (("code", ""), None), (("code", "-"), "trim_reading_empty.txt")])
def test_missing_reading_refused(arguments, case):
    assert_refused(run(*arguments, case=case), "reading")


@pytest.mark.parametrize(("arguments", "case"), [(("code", "1,010"), None), (("code", "1.0.0"), None), (("code", "-"), "trim_reading_garbled.txt")])
def test_garbled_reading_refused(arguments, case):
    assert_refused(run(*arguments, case=case), "no voltage")


def test_verify_passes():
    done = run("verify", "25", "-", case="trim_reading_verify.txt")
    assert done.returncode == PASSED
    assert done.stderr == ""
    assert done.stdout.splitlines() == ["code = 25", "vout = 1.000400", "result = pass"]


@pytest.mark.parametrize("value", ["1.002", "0.998", "1.0 V"])
def test_verify_window_edge_passes(value):
    done = run("verify", "25", value)
    assert done.returncode == PASSED
    assert lines(done)["result"] == "pass"


@pytest.mark.parametrize("value", ["1.0021", "0.9979", "0.5"])
def test_verify_fails(value):
    done = run("verify", "25", value)
    assert done.returncode == FAILED
    assert lines(done)["result"] == "fail"
    assert len(done.stderr.splitlines()) == 1
    assert "more than 2 mV" in done.stderr


@pytest.mark.parametrize(("code", "words"), [("64", "outside 0 to 63"), ("-1", "outside 0 to 63"), ("2.5", "no whole number"), ("x", "no whole number"), ("", "no code")])
def test_verify_bad_code_refused(code, words):
    assert_refused(run("verify", code, "1.0"), words)


@pytest.mark.parametrize(("arguments", "case", "words"), [
    (("verify", "25"), None, "no reading"),
    (("verify", "25", "-"), "trim_reading_empty.txt", "empty reading"),
    (("verify", "25", "-"), "trim_reading_garbled.txt", "no voltage"),
])
def test_verify_bad_reading_refused(arguments, case, words):
    assert_refused(run(*arguments, case=case), words)
