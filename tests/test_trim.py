"""Trim procedure against a simulated part."""

import math

import pytest

from okeref.trim import (
    CodeOutOfRange,
    GarbledReading,
    LevelOutOfRange,
    MissingReading,
    code_for,
    off_target,
    pin_levels,
    reading,
    trim,
)


class LadderPart:
    """Part whose output is gain (652 + code) plus offset, as on the ladder."""

    def __init__(self, vout_code32, offset=0.0, readings=None):
        self.gain = (vout_code32 - offset) / (652 + 32)
        self.offset = offset
        self.readings = readings
        self.applied = []

    def apply(self, code):
        self.applied.append(code)

    def measure(self):
        if self.readings is not None:
            return self.readings.pop(0)
        return self.offset + self.gain * (652 + self.applied[-1])


def test_known_code():
    # 684 x 1.000 / 1.010 - 652 = 677.228 - 652 = 25.228, so code 25
    assert code_for(1.010) == 25


def test_known_code_with_offset():
    # 684 x (1.000 - 0.05) / (1.010 - 0.05) - 652 = 676.875 - 652 = 24.875, so code 25
    assert code_for(1.010, offset=0.05) == 25
    # 684 x 0.9 / 0.91 - 652 = 24.484, so code 24
    assert code_for(1.010, offset=0.1) == 24


def test_high_reading_gives_lower_code():
    assert code_for(1.003) < 32


def test_low_reading_gives_higher_code():
    # 684 / 0.990 - 652 = 38.909, so code 39
    assert code_for(0.990) == 39


def test_centre_reading_keeps_code():
    assert code_for(1.000) == 32


def test_applies_code_and_reports_second_reading():
    part = LadderPart(1.010, readings=[1.010, "1.0004 V"])
    result = trim(part.measure, part.apply)
    assert part.applied == [32, 25]
    assert result.code == 25
    assert result.vout == pytest.approx(1.0004)
    assert result.vout_code32 == pytest.approx(1.010)


def test_trims_ladder_part_to_target():
    part = LadderPart(0.985)
    result = trim(part.measure, part.apply)
    assert part.applied[0] == 32
    assert part.applied[-1] == result.code
    assert abs(result.vout - 1.000) < 0.001


@pytest.mark.parametrize("value", [None, "", "   \n"])
def test_missing_reading_fails(value):
    part = LadderPart(1.0, readings=[value, 1.0])
    with pytest.raises(MissingReading):
        trim(part.measure, part.apply)


@pytest.mark.parametrize("value", ["abc", "1.0.0", "1,003", "nan", "inf", "1000 mV", math.nan, math.inf, True, [1.0]])
def test_garbled_reading_fails(value):
    part = LadderPart(1.0, readings=[value, 1.0])
    with pytest.raises(GarbledReading):
        trim(part.measure, part.apply)


def test_garbled_second_reading_fails():
    part = LadderPart(1.0, readings=[1.0, "ERR"])
    with pytest.raises(GarbledReading):
        trim(part.measure, part.apply)


@pytest.mark.parametrize("value", ["1.0123", " 1.0123\r\n", "1.0123V", "1.0123 v", b"1.0123", 1.0123])
def test_tester_text_is_read(value):
    assert reading(value) == pytest.approx(1.0123)


@pytest.mark.parametrize("value", [0.95, 1.05, 0.0, -1.0])
def test_out_of_range_reading_fails(value):
    # 684 / 0.95 - 652 = 68 and 684 / 1.05 - 652 = -0.57, both outside 0 to 63
    part = LadderPart(1.0, readings=[value, 1.0])
    with pytest.raises(CodeOutOfRange):
        trim(part.measure, part.apply)
    assert part.applied == [32]


def test_final_reading_off_target_fails():
    part = LadderPart(1.010, readings=[1.010, 1.0025])
    with pytest.raises(LevelOutOfRange) as caught:
        trim(part.measure, part.apply)
    assert caught.value.result.code == 25
    assert caught.value.result.vout == pytest.approx(1.0025)


# With no offset c = round(684 / V_32 - 652), halves rounded up.
# Code 0 holds while 684 / V_32 - 652 >= -0.5, so up to V_32 = 684 / 651.5 = 1.049885 V.
# Code 63 holds while 684 / V_32 - 652 < 63.5, so down to V_32 = 684 / 715.5 = 0.955975 V, not included.
# 684 / 1.0498 - 652 = -0.447 gives code 0 and 684 / 1.0499 - 652 = -0.509 lies beyond.
# 684 / 0.9560 - 652 = 63.481 gives code 63 and 684 / 0.9559 - 652 = 63.556 lies beyond.
@pytest.mark.parametrize(("value", "code"), [(1.0498, 0), (0.9560, 63)])
def test_reading_at_end_of_range(value, code):
    assert code_for(value) == code


@pytest.mark.parametrize("value", [1.0499, 0.9559])
def test_reading_just_beyond_range_fails(value):
    part = LadderPart(1.0, readings=[value, 1.0])
    with pytest.raises(CodeOutOfRange):
        trim(part.measure, part.apply)
    assert part.applied == [32]


def test_final_reading_at_window_edge_passes():
    for value in (1.002, 0.998):
        part = LadderPart(1.010, readings=[1.010, value])
        assert trim(part.measure, part.apply).vout == pytest.approx(value)


@pytest.mark.parametrize(("value", "fails"), [(1.002, False), (0.998, False), (1.0021, True), (0.9979, True), (1.0, False)])
def test_window(value, fails):
    assert off_target(value) is fails


@pytest.mark.parametrize(("code", "levels"), [(25, [1, 0, 0, 1, 1, 0]), (0, [0] * 6), (63, [1] * 6), (32, [0, 0, 0, 0, 0, 1])])
def test_pin_levels_lsb_first(code, levels):
    assert pin_levels(code) == levels


def test_codes_stay_in_range():
    for millivolts in range(900, 1100):
        try:
            code = code_for(millivolts / 1000)
        except CodeOutOfRange:
            continue
        assert 0 <= code <= 63
