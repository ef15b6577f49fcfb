# ----------------------------------------------------------------------
# conftest.py    shared synthetic waveforms for the tests
# ----------------------------------------------------------------------
import numpy as np
import pytest

STEP = 2e-12


def carrier(amplitude, stop, frequency=2.44e9, step=STEP, phase=0.3):
    """Time axis and a sine whose amplitude is a function of time (or a number)."""
    time = np.arange(0.0, stop, step)
    envelope = amplitude(time) if callable(amplitude) else np.full_like(time, amplitude)
    return time, envelope * np.sin(2 * np.pi * frequency * time + phase)


@pytest.fixture
def cases():
    from pathlib import Path
    return Path(__file__).parent / "cases"
