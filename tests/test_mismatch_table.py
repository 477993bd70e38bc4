import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch_table  # noqa: E402


def sample(run, number, error=None, model=None, valid=4, split=0.5, text=None):
    folder = run / "spec" / "mismatch_reading" / f"ss_cold_temp_0_sample_{number}"
    folder.mkdir(parents=True)
    if text is None:
        text = "# corner ss_cold\n"
        if error is not None:
            text += (f"valid = {valid}\nswap_split_cycles = {split}\nerror_c = {error}\n"
                     f"model_error_c = {model}\nmodel_gap_c = {model - error}\n")
        else:
            text += f"valid = {valid}\n"
    (folder / "command.log").write_text(text)
    return folder


def test_known_answer_in_sample_order(tmp_path):
    # errors 0.1, 0.5, -0.3: mean 0.1, sigma 0.4, worst 0.5
    sample(tmp_path, 10, -0.3, -0.2)
    sample(tmp_path, 2, 0.5, 0.45)
    sample(tmp_path, 1, 0.1, 0.3)
    text, result = mismatch_table.table(tmp_path)
    assert result["samples"] == 3
    assert result["mean_c"] == pytest.approx(0.1)
    assert result["sigma_c"] == pytest.approx(0.4)
    assert result["worst_c"] == pytest.approx(0.5)
    # gaps +0.2, -0.05, +0.1: the largest by size keeps its sign
    assert result["gap_worst_c"] == pytest.approx(0.2)
    rows = [line for line in text.splitlines() if line.startswith("| ") and "sample" not in line]
    assert [row.split("|")[1].strip() for row in rows] == ["1", "2", "10"]


def test_worst_by_size_in_both_orders(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    sample(first, 1, -0.7, -0.6)
    sample(first, 2, 0.6, 0.6)
    sample(second, 1, 0.6, 0.6)
    sample(second, 2, -0.7, -0.6)
    assert mismatch_table.table(first)[1]["worst_c"] == pytest.approx(-0.7)
    assert mismatch_table.table(second)[1]["worst_c"] == pytest.approx(-0.7)


def test_lost_and_failed_samples_are_listed(tmp_path, capsys):
    sample(tmp_path, 1, 0.1, 0.1)
    sample(tmp_path, 2, 0.2, 0.1, valid=3)
    sample(tmp_path, 3)
    text, result = mismatch_table.table(tmp_path)
    assert result["lost"] == [2] and result["failed"] == [3]
    assert "| 3 | failed |" in text
    # a failed sample is shown and makes the run fail
    assert mismatch_table.main([str(tmp_path)]) == 1
    assert "failed samples [3]" in capsys.readouterr().out


def test_garbled_or_partial_log_fails(tmp_path):
    sample(tmp_path / "a", 1, text="error_c = 0.1x\n")
    with pytest.raises(mismatch_table.TableError, match="unread"):
        mismatch_table.table(tmp_path / "a")
    sample(tmp_path / "b", 1, text="valid = 4\nerror_c = 0.1\n")
    with pytest.raises(mismatch_table.TableError, match="missing"):
        mismatch_table.table(tmp_path / "b")


def test_missing_run_fails(tmp_path):
    with pytest.raises(mismatch_table.TableError, match="no sample folders"):
        mismatch_table.table(tmp_path)
    assert mismatch_table.main([str(tmp_path)]) == 1
    assert mismatch_table.main([]) == 2


def test_one_sample_is_no_sigma(tmp_path):
    sample(tmp_path, 1, 0.1, 0.1)
    with pytest.raises(mismatch_table.TableError, match="two"):
        mismatch_table.table(tmp_path)
