"""Eye plot from a synthetic PRBS7 waveform."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import synthetic  # noqa: E402
from tura import prbs  # noqa: E402
from tura.plot_eye import plot_eye  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402


def test_plot_of_known_eye(tmp_path):
    bits = prbs.generate("prbs7", 300, 0x7F)
    levels = np.where(bits == 1, 0.2, -0.2)
    time, value = synthetic.wave(levels, np.zeros(bits.size), 8e-12)
    wave = synthetic.write_wrdata(tmp_path / "far.txt", time, value)
    output = tmp_path / "eye.png"
    result = plot_eye(wave, synthetic.UI, 1e-9, 11e-9, "test", output)
    assert result.errors == 0
    assert result.eye_height_mv == pytest.approx(400, abs=1)
    assert output.stat().st_size > 1000


def test_plot_of_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        plot_eye(tmp_path / "none.txt", 40e-12, 1e-9, 2e-9, "test", tmp_path / "eye.png")
