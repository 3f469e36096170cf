import pytest

from coswake import trim

STEP = 0.33e-3
TARGET = 2.0e-3


class Dac:
    """Decision point against code, counting the calls."""

    def __init__(self, point):
        self.point = point
        self.calls = []

    def __call__(self, code):
        assert 0 <= code <= 63
        self.calls.append(code)
        return self.point(code)


def nearest(point, codes=range(64)):
    return min(codes, key=lambda code: abs(point(code) - TARGET))


def plain_sar(point):
    code = 0
    for bit in reversed(range(6)):
        if point(code | 1 << bit) <= TARGET:
            code |= 1 << bit
    return code


def check(dac, rising=True):
    result = trim.search(dac, target=TARGET, bits=6, rising=rising)
    assert len(dac.calls) <= 8
    assert len(set(dac.calls)) == len(dac.calls)
    assert result.measurements == [(code, dac.point(code)) for code in dac.calls]
    assert result.point == dac.point(result.code)
    return result


@pytest.mark.parametrize("fraction", [0.0, 0.1, 0.3, 0.49, 0.51, 0.7, 0.9])
def test_ideal_dac_gives_nearest_code(fraction):
    # target sits `fraction` of a step above code 29
    offset = TARGET - (29 + fraction) * STEP
    dac = Dac(lambda code: offset + code * STEP)
    result = check(dac)
    assert result.code == nearest(dac.point)
    assert result.code == (29 if fraction < 0.5 else 30)
    assert not result.out_of_range


@pytest.mark.parametrize("target_steps, expected", [(31.3, 31), (31.9, 32), (32.3, 32), (33.2, 33)])
def test_carry_error_at_msb(target_steps, expected):
    # code 32 and above sit half a step higher than an ideal DAC
    offset = TARGET - target_steps * STEP
    dac = Dac(lambda code: offset + (code + (0.5 if code >= 32 else 0)) * STEP)
    result = check(dac)
    assert result.code == expected == nearest(dac.point)


def test_carry_error_defeats_plain_sar():
    offset = TARGET - 31.9 * STEP
    point = lambda code: offset + (code + (0.5 if code >= 32 else 0)) * STEP
    assert plain_sar(point) == 31
    assert trim.search(Dac(point), target=TARGET).code == 32


@pytest.mark.parametrize("fraction", [0.2, 0.8])
def test_falling_dac(fraction):
    offset = TARGET + (40 + fraction) * STEP
    dac = Dac(lambda code: offset - code * STEP)
    result = check(dac, rising=False)
    assert result.code == nearest(dac.point) == (40 if fraction < 0.5 else 41)


def test_range_short_of_target_returns_top_code():
    dac = Dac(lambda code: -20e-3 + code * STEP)
    result = check(dac)
    assert result.code == 63
    assert result.out_of_range


def test_range_beyond_target_returns_bottom_code():
    dac = Dac(lambda code: 5e-3 + code * STEP)
    result = check(dac)
    assert result.code == 0
    assert result.out_of_range


def test_measure_error_propagates():
    def broken(code):
        raise RuntimeError(f"ngspice failed at code {code}")

    with pytest.raises(RuntimeError, match="code 32"):
        trim.search(broken)


def test_bad_measurement_is_rejected():
    with pytest.raises(ValueError, match="not a finite decision point"):
        trim.search(lambda code: float("nan"))


def test_bits_must_be_positive():
    with pytest.raises(ValueError, match="bits"):
        trim.search(lambda code: 0.0, bits=0)
