import pathlib
import shutil
import subprocess
import sys
import tempfile

import pytest

from model import samples

CASES = "tests/cases"


def laid_out(folder):
    """A case folder copied with each command.txt as the command.log that signoff writes."""
    source = pathlib.Path(folder)
    if not source.is_dir() or not str(source).startswith(CASES):
        return folder
    target = pathlib.Path(tempfile.mkdtemp(prefix="samples_")) / source.name
    for sample in sorted(source.iterdir()):
        (target / sample.name).mkdir(parents=True)
        text = sample / "command.txt"
        if text.exists():
            shutil.copy(text, target / sample.name / "command.log")
    return str(target)


def run(folder, *arguments):
    return subprocess.run([sys.executable, "-m", "model.samples", laid_out(folder), *arguments],
                          capture_output=True, text=True)


def rows(text):
    return [[cell.strip() for cell in line.strip("|").split("|")]
            for line in text.splitlines() if line.startswith("| ")]


# DISTRIBUTION
@pytest.mark.parametrize("case, worst_sample", [("samples_rising", "1"), ("samples_falling", "5")])
def test_worst_and_median_in_either_order(case, worst_sample):
    result = run(f"{CASES}/{case}", "--count", "5")
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table[1] == ["sndr_db", "70.00 dB", "74.00 dB", "88.00 dB"]
    worst = [row for row in table if row[0].isdigit()][:5]
    assert [row[1] for row in worst] == ["70.00 dB", "71.50 dB", "74.00 dB", "80.00 dB", "88.00 dB"]
    assert worst[0][0] == worst_sample
    assert worst[0][3:] == ["5.000e-04", "+5.000e-04", "-5.000e-04"]


def test_median_of_an_even_count():
    result = run(f"{CASES}/samples_even", "--count", "4")
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert table[1] == ["sndr_db", "70.00 dB", "73.50 dB", "79.00 dB"]
    assert table[2] == ["sndr_corrected_db", "91.00 dB", "94.00 dB", "97.00 dB"]
    assert [row[0] for row in table if row[0].isdigit()][:4] == ["2", "1", "4", "3"]


def test_worst_keeps_the_lower_sample_on_a_tie():
    figures = {3: {"sndr_db": 70.0}, 1: {"sndr_db": 70.0}, 2: {"sndr_db": 69.99}}
    assert samples.worst(figures) == [2, 1, 3]


def test_spread_of_the_weights():
    figures = {1: {f"weight_{bit}": 2 ** bit for bit in range(5)},
               2: {"weight_0": 1.001, "weight_1": 2, "weight_2": 4, "weight_3": 8, "weight_4": 16.0032}}
    spread = [row for row in rows(samples.table_spread(figures)) if row[0].startswith("B")]
    assert spread[0] == ["B0, 1", "+5.000e-04", "7.071e-04"]
    assert spread[4] == ["B4, 16", "+1.000e-04", "1.414e-04"]


# REFUSALS
@pytest.mark.parametrize("case, count, message", [
    ("samples_no_figure", 3, "sample 2: no sndr_corrected_db"),
    ("samples_garbled", 3, "sample 3: sndr_db = 7l.20 is not a number"),
    ("samples_nan", 3, "sample 2: sndr_db = nan is not finite"),
    ("samples_twice", 3, "sample 1: sndr_db is printed twice"),
    ("samples_error", 3, "sample 2: cannot read the line"),
    ("samples_missing", 3, "sample 3: cannot read"),
    ("samples_no_log", 3, "sample 2: cannot read"),
    ("samples_rising", 4, "the folder holds sample 5, beyond the 4 expected"),
    ("samples_rising", 6, "sample 6: cannot read"),
    ("absent", 3, "is not a folder"),
    ("samples_rising", 0, "the count must be at least 1"),
])
def test_bad_runs_fail(case, count, message):
    result = run(f"{CASES}/{case}", "--count", str(count))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# TWELVE POINTS
def test_points_are_listed():
    result = run(f"{CASES}/samples_points", "--count", "3", "--points")
    assert result.returncode == 0, result.stderr
    points = [row for row in rows(result.stdout) if " C, " in row[0]]
    assert len(points) == 12
    assert points[0] == ["tt, -40 C, 1.62 V", "1.000e-04", "80.00 dB", "90.00 dB"]
    assert points[11] == ["ff, 125 C, 1.98 V", "1.200e-03", "91.00 dB", "101.00 dB"]


def test_points_are_not_read_unasked():
    result = run(f"{CASES}/samples_point_missing", "--count", "3")
    assert result.returncode == 0, result.stderr
    assert " C, " not in result.stdout


@pytest.mark.parametrize("case, count, message", [
    ("samples_point_missing", 3, "point ff_temp_125_vdd_1.62: cannot read"),
    ("samples_point_no_figure", 3, "point ss_temp_-40_vdd_1.98: no sndr_corrected_db"),
    ("samples_even", 4, "point tt_temp_-40_vdd_1.62: cannot read"),
])
def test_bad_points_fail(case, count, message):
    result = run(f"{CASES}/{case}", "--count", str(count), "--points")
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
