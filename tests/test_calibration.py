import pytest

from hagstone.calibration import code_volts, lock_code


@pytest.mark.parametrize("failure", range(0, 14))
def test_backs_off_two_codes(failure):
    assert lock_code(failure) == (failure + 2, False)


@pytest.mark.parametrize("failure", [14, 15])
def test_top_codes_lock_at_15_with_error(failure):
    assert lock_code(failure) == (15, True)


def test_no_failure_locks_at_zero():
    assert lock_code(None) == (0, False)


def test_code_outside_range_fails():
    with pytest.raises(ValueError):
        lock_code(16)
    with pytest.raises(ValueError):
        lock_code(-1)


def test_code_volts_ends_and_step():
    assert code_volts(0) == pytest.approx(0.30)
    assert code_volts(15) == pytest.approx(0.70)
    assert code_volts(1) - code_volts(0) == pytest.approx(0.02667, abs=1e-5)
