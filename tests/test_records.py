# ----------------------------------------------------------------------
# test_records.py    wake-up record on written waveforms
# ----------------------------------------------------------------------
import numpy as np
import pytest

from conftest import carrier
from euclevelvco import measure, records

NS = 1e-9
STEP = 4e-12


class FolderRunner:
    def __init__(self, folder):
        self.folder = folder


def wake_envelope(rise_to, settle_to, stop=400 * NS):
    """0.3 V until en falls, a 1.5 ns decay, then a linear rise from 250 ns to rise_to at 270 ns and settle_to from 280 ns."""

    def envelope(time):
        asleep = 0.3 * np.exp(-np.clip(time - 151 * NS, 0, None) / (1.5 * NS))
        rising = np.interp(time, [250 * NS, 270 * NS, 280 * NS], [0, rise_to, settle_to])
        return np.where(time < 250 * NS, np.maximum(asleep, 1e-9), np.maximum(rising, 1e-9))

    return carrier(envelope, stop, step=STEP)


def write_wake(folder, time, value):
    np.savetxt(folder / "wake.txt", np.column_stack([time, value]), header="time vdiff", comments="", fmt="%.9g")


def test_wake_figures_known_answer(tmp_path):
    write_wake(tmp_path, *wake_envelope(0.28, 0.28))
    _, _, figures = records.wake_table(FolderRunner(tmp_path), "model")
    assert figures["wake_before_mv"] == pytest.approx(300, abs=1)
    assert figures["wake_asleep_mv"] < 0.01
    assert figures["wake_amplitude_mv"] == pytest.approx(280, abs=1)
    assert figures["wake_settle_ns"] == pytest.approx(18, abs=0.5)
    assert figures["wake_overshoot_pct"] == pytest.approx(0, abs=0.5)
    assert (tmp_path / "wake_model.txt").is_file()


def test_wake_overshoot_known_answer(tmp_path):
    write_wake(tmp_path, *wake_envelope(0.35, 0.28))
    _, _, figures = records.wake_table(FolderRunner(tmp_path), "transistors")
    assert figures["wake_overshoot_pct"] == pytest.approx(25, abs=1)
    assert figures["wake_settle_ns"] == pytest.approx(26, abs=0.5)


def test_missing_wake_table_fails(tmp_path):
    with pytest.raises(OSError):
        records.wake_table(FolderRunner(tmp_path), "model")


def test_wake_record_that_ends_early_fails(tmp_path):
    write_wake(tmp_path, *wake_envelope(0.28, 0.28, stop=300 * NS))
    with pytest.raises(measure.MeasureError, match="ends at"):
        records.wake_table(FolderRunner(tmp_path), "model")
