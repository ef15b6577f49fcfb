# ----------------------------------------------------------------------
# test_waveform.py    wrdata reader on clean and garbled tables
# ----------------------------------------------------------------------
import numpy as np
import pytest

from euclevelvco.waveform import WaveformError, read


def test_reads_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time vdiff v(outp)\n0 0.5 1\n1e-12 -0.5 2\n2e-12 0.25 3\n")
    table = read(path, ["vdiff", "V(OUTP)"])
    assert np.allclose(table["scale"], [0, 1e-12, 2e-12])
    assert np.allclose(table["vdiff"], [0.5, -0.5, 0.25])
    assert np.allclose(table["v(outp)"], [1, 2, 3])


@pytest.mark.parametrize("name, message", [
    ("missing.txt", "missing"),
    ("empty.txt", "empty"),
    ("nonnumeric.txt", "non-numeric"),
    ("truncated.txt", "truncated"),
    ("noheader.txt", "name the columns"),
    ("backwards.txt", "rise strictly"),
    ("notfinite.txt", "not finite"),
])
def test_garbled_files_fail(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        read(cases / name)


def test_absent_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time vdiff\n0 0\n1e-12 1\n2e-12 0\n")
    with pytest.raises(WaveformError, match="no column 'v\\(outp\\)'"):
        read(path, ["v(outp)"])


def test_too_short_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time vdiff\n0 0\n1e-12 1\n")
    with pytest.raises(WaveformError, match="at least 3"):
        read(path)
