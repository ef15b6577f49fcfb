# ----------------------------------------------------------------------
# test_pushing.py    pushing slope from printed osc lines
# ----------------------------------------------------------------------
import pytest

from euclevelvco import pushing


def log(*lines):
    return "\n".join(lines) + "\n"


def test_slope_from_two_supplies():
    text = log("osc typical vdd=1.15: amplitude_mv=300, frequency_mhz=2437.0",
               "osc typical vdd=1.2: amplitude_mv=301, frequency_mhz=2438.0")
    slope, table = pushing.slopes(text)["typical"]
    assert slope == pytest.approx(20.0)
    assert table == {1.15: 2437.0, 1.2: 2438.0}


@pytest.mark.parametrize("first, second", [((1.15, 2440.0), (1.2, 2437.5)), ((1.2, 2437.5), (1.15, 2440.0))])
def test_falling_frequency_in_either_order(first, second):
    text = log(*(f"osc slow_hot vdd={vdd}: frequency_mhz={mhz}" for vdd, mhz in (first, second)))
    assert pushing.slopes(text)["slow_hot"][0] == pytest.approx(-50.0)


def test_one_supply_fails():
    with pytest.raises(pushing.PushingError, match="two needed"):
        pushing.slopes(log("osc typical vdd=1.2: frequency_mhz=2438.0"))


def test_garbled_log_fails(tmp_path, capsys):
    path = tmp_path / "pushing.txt"
    path.write_text("osc typical: exited with 1\n")
    assert pushing.main([str(path)]) == 1
    assert "no osc line" in capsys.readouterr().err
