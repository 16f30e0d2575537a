# ------------------------------------------------------------------------------------------
# test_noise.py  the kT/C term of the noise budget
# ------------------------------------------------------------------------------------------
import pytest

from model.noise import ktc_inband_vrms


def test_two_picofarad_at_85c_gives_24p8_uv():
    assert ktc_inband_vrms(2e-12, 85, 16) * 1e6 == pytest.approx(24.86, abs=0.05)


def test_scales_with_capacitance_and_oversampling():
    base = ktc_inband_vrms(2e-12, 85, 16)
    assert ktc_inband_vrms(0.5e-12, 85, 16) == pytest.approx(2 * base)
    assert ktc_inband_vrms(2e-12, 85, 64) == pytest.approx(base / 2)


def test_cold_is_quieter_than_hot():
    assert ktc_inband_vrms(2e-12, -40, 16) < ktc_inband_vrms(2e-12, 85, 16)


def test_nonsense_capacitance_fails():
    with pytest.raises(ValueError):
        ktc_inband_vrms(0, 85, 16)
