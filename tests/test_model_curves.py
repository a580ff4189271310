import numpy as np
import pytest

import model_curves
from measure import MeasureError
from model_curves import parameter_file, residual_pct


def test_residual_of_a_line_is_zero_and_a_bump_reads_in_percent_of_full_scale():
    currents = np.arange(0.0, 131.0, 5.0)
    samples = 0.4 + 0.001 * currents
    assert np.allclose(residual_pct(currents, samples), 0, atol=1e-9)
    bumped = samples.copy()
    bumped[0] += 0.0013  # 1.3 mV at 0 nA, outside the fit; full scale is 130 mV
    assert residual_pct(currents, bumped)[0] == pytest.approx(1.0)


def test_residual_keeps_its_sign_for_a_falling_transfer():
    currents = np.arange(0.0, 131.0, 5.0)
    samples = 0.6 - 0.001 * currents
    samples[0] += 0.0013
    assert residual_pct(currents, samples)[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("currents, samples", [
    ([50.0, 60.0], [0.1]),
    ([50.0, 60.0], [0.1, float("nan")]),
    ([0.0, 10.0], [0.1, 0.2]),
    ([50.0, 60.0], [0.1, 0.1]),
])
def test_residual_refuses_bad_input(currents, samples):
    with pytest.raises(MeasureError):
        residual_pct(currents, samples)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        parameter_file(tmp_path, "tt")
    assert model_curves.main(["--run", str(tmp_path), "--out", str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()
