import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pooled_sigma  # noqa: E402


def values(tmp_path, name, rows):
    path = tmp_path / name
    lines = ["row,where,value,unit,netlist"]
    lines += [f'mismatch_spread,"ss_cold temp={temp}, sigma of {count} samples",{sigma},C,schematic'
              for temp, sigma, count in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_equal_sets_pool_to_the_root_mean_square():
    # 0.3 and 0.5 over 30 samples each: sqrt((0.09 + 0.25) / 2) = 0.4123
    entries = [(0.3, 30), (0.5, 30)]
    assert pooled_sigma.pooled(entries) == pytest.approx(0.41231, rel=1e-4)
    assert pooled_sigma.pooled(entries[::-1]) == pytest.approx(0.41231, rel=1e-4)


def test_unequal_sets_weigh_by_degrees_of_freedom():
    # 1.0 over 11 samples and 0 over 31: sqrt(10 / 40) = 0.5
    assert pooled_sigma.pooled([(1.0, 11), (0.0, 31)]) == pytest.approx(0.5)


def test_read_sets_by_temperature(tmp_path):
    first = values(tmp_path, "a.csv", [("0.0", 0.4, 30), ("70.0", 0.2, 30)])
    second = values(tmp_path, "b.csv", [("0.0", 0.6, 30), ("70.0", 0.1, 30)])
    sets = pooled_sigma.read_sets([first, second])
    assert sets[0.0] == [(0.4, 30), (0.6, 30)]
    assert sets[70.0] == [(0.2, 30), (0.1, 30)]
    assert pooled_sigma.main([str(first), str(second)]) == 0


def test_missing_row_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("row,where,value,unit,netlist\nother,x,1,C,schematic\n")
    with pytest.raises(pooled_sigma.PoolError, match="no mismatch_spread"):
        pooled_sigma.read_sets([path])


def test_garbled_value_fails(tmp_path):
    path = values(tmp_path, "bad.csv", [("0.0", "0.4x", 30)])
    with pytest.raises(pooled_sigma.PoolError):
        pooled_sigma.read_sets([path])


def test_missing_temperature_in_one_set_fails(tmp_path):
    first = values(tmp_path, "a.csv", [("0.0", 0.4, 30), ("70.0", 0.2, 30)])
    second = values(tmp_path, "b.csv", [("0.0", 0.6, 30)])
    assert pooled_sigma.main([str(first), str(second)]) == 1
    assert pooled_sigma.main([str(tmp_path / "none.csv")]) == 1
