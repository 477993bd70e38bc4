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


def group_runs(tmp_path, sigmas, temps=("0.0", "70.0")):
    """GROUP=VALUES.csv arguments, two seed sets of 30 samples a group, each
    at sigma at every temperature."""
    arguments = []
    for group, sigma in sigmas.items():
        for seed in (1, 2):
            path = values(tmp_path, f"{group}_{seed}.csv", [(temp, sigma, 30) for temp in temps])
            arguments.append(f"{group}={path}")
    return arguments


def full_runs(tmp_path):
    return [str(values(tmp_path, f"full_{seed}.csv", [("0.0", 0.5, 30), ("70.0", 0.5, 30)]))
            for seed in (1, 2)]


def test_groups_add_up_by_variance():
    # 0.3 and 0.4: RSS 0.5, shares 0.09 / 0.25 and 0.16 / 0.25
    for order in (("pair", "bank"), ("bank", "pair")):
        sigmas = {"pair": {0.0: 0.3}, "bank": {0.0: 0.4}}
        lines, rss = pooled_sigma.group_split({name: sigmas[name] for name in order})[0.0]
        assert rss == pytest.approx(0.5)
        shares = {group: (sigma, share) for group, sigma, share in lines}
        assert shares["pair"] == pytest.approx((0.3, 0.36))
        assert shares["bank"] == pytest.approx((0.4, 0.64))
        assert [group for group, _, _ in lines] == list(order)


def test_groups_of_zero_variance_fail():
    with pytest.raises(pooled_sigma.PoolError, match="sum to zero"):
        pooled_sigma.group_split({"pair": {0.0: 0.0}, "bank": {0.0: 0.0}})


def test_split_is_printed_beside_the_full_sigma(tmp_path, capsys):
    known = ("pair", "bank")
    for order in (known, known[::-1]):
        arguments = full_runs(tmp_path) + group_runs(tmp_path, {name: {"pair": 0.3, "bank": 0.4}[name]
                                                                for name in order})
        assert pooled_sigma.main(arguments, known_groups=known) == 0
        printed = capsys.readouterr().out
        assert "not paired" in printed
        assert "0 C  pair           pooled 0.300 C   36.0 %" in printed
        assert "70 C  bank           pooled 0.400 C   64.0 %" in printed
        assert "0 C  root-sum-square of the groups 0.500 C, full 0.500 C" in printed


def test_missing_or_garbled_group_run_fails(tmp_path):
    known = ("pair", "bank")
    full = full_runs(tmp_path)
    runs = group_runs(tmp_path, {"pair": 0.3, "bank": 0.4})
    assert pooled_sigma.main(full + runs, known_groups=known) == 0

    # a missing file, a group without runs, an unknown group
    assert pooled_sigma.main(full + runs[:-1] + [f"bank={tmp_path / 'none.csv'}"],
                             known_groups=known) == 1
    assert pooled_sigma.main(full + runs[:2], known_groups=known) == 1
    assert pooled_sigma.main(full + runs + [runs[0].replace("pair=", "pairs=")],
                             known_groups=known) == 1

    # a garbled file, a group run at another temperature, a garbled argument
    garbled = values(tmp_path, "garbled.csv", [("0.0", "0.4x", 30), ("70.0", 0.4, 30)])
    assert pooled_sigma.main(full + runs[:-1] + [f"bank={garbled}"], known_groups=known) == 1
    other = values(tmp_path, "other.csv", [("0.0", 0.4, 30), ("37.0", 0.4, 30)])
    assert pooled_sigma.main(full + runs[:-2] + [f"bank={other}"], known_groups=known) == 1
    assert pooled_sigma.main(full + runs + ["bank="], known_groups=known) != 0
    assert pooled_sigma.main(full + runs + ["=x.csv"], known_groups=known) != 0


def test_group_runs_need_the_full_runs(tmp_path):
    runs = group_runs(tmp_path, {"pair": 0.3, "bank": 0.4})
    assert pooled_sigma.main(runs, known_groups=("pair", "bank")) == 2


def test_every_group_of_the_split_is_asked_for(tmp_path):
    runs = group_runs(tmp_path, {"fe_pair": 0.3})
    assert pooled_sigma.main(full_runs(tmp_path) + runs) == 1


def test_split_at_fewer_temperatures_than_the_full_runs(tmp_path, capsys):
    known = ("pair", "bank")
    arguments = full_runs(tmp_path) + group_runs(tmp_path, {"pair": 0.3, "bank": 0.4},
                                                 temps=("0.0",))
    assert pooled_sigma.main(arguments, known_groups=known) == 0
    printed = capsys.readouterr().out
    assert "0 C  root-sum-square of the groups 0.500 C, full 0.500 C" in printed
    assert "70 C  pair" not in printed and "70 C: sigma 0.500, 0.500 C" in printed
    # every group at the same temperatures
    mixed = full_runs(tmp_path) + group_runs(tmp_path, {"pair": 0.3}, temps=("0.0",)) + \
        group_runs(tmp_path, {"bank": 0.4})
    assert pooled_sigma.main(mixed, known_groups=known) == 1
