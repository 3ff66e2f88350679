"""Energy per bit from a supply current waveform."""

import numpy as np
import pytest

from tura.energy import energy_per_bit_pj
from tura.wave import MeasurementError, read_wrdata

UI = 40e-12


def write(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_constant_current(tmp_path):
    time = np.linspace(0, 10e-9, 2001)
    path = write(tmp_path / "supply.txt", time, np.full_like(time, 10e-3))
    # 10 mA at 0.7 V is 7 mW, so 0.28 pJ in a 40 ps bit
    assert energy_per_bit_pj(path, 0.7, 1e-9, 9e-9, UI) == pytest.approx(0.28, rel=1e-9)


def test_window_and_shape(tmp_path):
    time = np.linspace(0, 10e-9, 10001)
    current = np.where(time < 5e-9, 2e-3, 6e-3)
    path = write(tmp_path / "supply.txt", time, current)
    early = energy_per_bit_pj(path, 1.0, 1e-9, 4e-9, UI)
    late = energy_per_bit_pj(path, 1.0, 6e-9, 9e-9, UI)
    assert early == pytest.approx(0.08, rel=1e-6)
    assert late == pytest.approx(0.24, rel=1e-6)
    assert energy_per_bit_pj(path, 1.0, 3e-9, 7e-9, UI) == pytest.approx(0.16, rel=1e-3)


def test_window_outside_data(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write(tmp_path / "supply.txt", time, np.ones_like(time))
    with pytest.raises(ValueError, match="outside"):
        energy_per_bit_pj(path, 0.7, 0.5e-9, 2e-9, UI)


def test_reader_rejects_bad_files(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_wrdata(tmp_path / "missing.txt", 1)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(tmp_path / "empty.txt", 1)
    (tmp_path / "text.txt").write_text("0 1\n1e-12 one\n")
    with pytest.raises(MeasurementError, match="non-numeric"):
        read_wrdata(tmp_path / "text.txt", 1)
    (tmp_path / "cut.txt").write_text("0 1\n1e-12 2\n2e-12\n")
    with pytest.raises(MeasurementError, match="truncated"):
        read_wrdata(tmp_path / "cut.txt", 1)
    (tmp_path / "back.txt").write_text("0 1\n2e-12 2\n1e-12 3\n")
    with pytest.raises(MeasurementError, match="backwards"):
        read_wrdata(tmp_path / "back.txt", 1)


def test_reader_three_vectors(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    path = write(tmp_path / "taps.txt", time, time * 1, time * 2, time * 3)
    read_time, values = read_wrdata(path, vectors=3)
    assert np.array_equal(read_time, time)
    assert [v[-1] for v in values] == pytest.approx([1e-9, 2e-9, 3e-9])
    other = np.column_stack([time, time, time + 1e-12, time])
    np.savetxt(tmp_path / "skew.txt", other)
    with pytest.raises(MeasurementError, match="time columns differ"):
        read_wrdata(tmp_path / "skew.txt", vectors=2)
