import pytest

from model.sweep import bit_error_ratio


def test_ber_at_known_q():
    # eye/2 = 7.03 sigma gives 1e-12
    assert bit_error_ratio(2 * 7.034, 1.0) == pytest.approx(1e-12, rel=0.02)
    assert bit_error_ratio(2 * 3.0, 1.0) == pytest.approx(1.35e-3, rel=0.01)


def test_ber_falls_with_eye_and_rises_with_noise():
    assert bit_error_ratio(0.02, 1e-3) < bit_error_ratio(0.01, 1e-3)
    assert bit_error_ratio(0.01, 2e-3) > bit_error_ratio(0.01, 1e-3)


def test_closed_eye_and_bad_noise():
    assert bit_error_ratio(-0.01, 1e-3) == 0.5
    with pytest.raises(ValueError):
        bit_error_ratio(0.01, 0.0)


def test_sensitivity_scales_the_amplitude():
    from model.sweep import sensitivity
    # an eye of 14.07 mV at 40 uA over 1 mV of noise sits exactly at the target
    assert sensitivity(0.014068, 1e-3, 40e-6) == pytest.approx(40e-6, rel=1e-3)
    assert sensitivity(0.028136, 1e-3, 40e-6) == pytest.approx(20e-6, rel=1e-3)
    with pytest.raises(ValueError):
        sensitivity(-0.01, 1e-3, 40e-6)
