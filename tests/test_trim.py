# =============================================================================
# test_trim.py    Tests of the production trim tool
# =============================================================================
import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT))
from ugaro import trim  # noqa: E402


def run_trim(*arguments):
    return subprocess.run([sys.executable, "-m", "ugaro.trim", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def expect_pass(path):
    result = run_trim(path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    lines = result.stdout.splitlines()
    assert len(lines) == 2
    code = lines[0].removeprefix("code = ")
    value = lines[1].removeprefix("imbalance_db = ")
    assert lines[0] == f"code = {code}"
    assert lines[1] == f"imbalance_db = {value}"
    return int(code), value


# =============================================================================
# Normal tables
# =============================================================================
def test_nominal_picks_nearer_side_of_zero():
    # Imbalance goes from +0.070 dB at code 5 to -0.042 dB at code 6
    assert expect_pass(CASES / "trim_nominal.csv") == (6, "-0.042")


def test_swapped_states_flip_sign():
    assert expect_pass(CASES / "trim_swapped.csv") == (6, "0.042")


def test_columns_read_by_name():
    # Columns reordered, rows shuffled and an extra column added
    assert expect_pass(CASES / "trim_reordered.csv") == (6, "-0.042")


def test_decimal_tie_goes_to_lower_code():
    # Code 7 is at +0.02 dB and code 8 at -0.02 dB exactly. In binary floating
    # point the code 8 difference comes out smaller, so a float tool picks 8.
    table = trim.read_table(CASES / "trim_tie.csv")
    float_gap = {code: abs(float(reference) - float(antenna))
                 for code, (antenna, reference) in table.items()}
    assert float_gap[8] < float_gap[7]
    assert min(float_gap, key=float_gap.get) == 8

    assert trim.pick(table) == (7, Decimal("0.02"))
    assert expect_pass(CASES / "trim_tie.csv") == (7, "0.02")


def test_library_matches_command_line():
    table = trim.read_table(CASES / "trim_nominal.csv")
    assert sorted(table) == list(range(16))
    assert table[6] == (Decimal("-89.900"), Decimal("-89.942"))
    assert trim.pick(table) == (6, Decimal("-0.042"))


def test_plain_decimal_output(tmp_path):
    # Exponent input must still print without an exponent
    rows = [f"{code},-8.99e1,{-89.9 + 0.1 * (code + 1):.1f}" for code in range(16)]
    rows[3] = "3,-8.99E+1,-89.9000"
    path = tmp_path / "exponent.csv"
    path.write_text("code,antenna_dbm,reference_dbm\n" + "\n".join(rows) + "\n")
    assert expect_pass(path) == (3, "0.0000")


def test_write_table_reads_back(tmp_path):
    rows = [(code, -89.9 + 0.001 * code, -89.3 - 0.1 * code) for code in range(16)]
    path = tmp_path / "written.csv"
    trim.write_table(path, rows)
    assert path.read_text().splitlines()[0] == "code,antenna_dbm,reference_dbm"
    table = trim.read_table(path)
    for code, antenna, reference in rows:
        assert float(table[code][0]) == pytest.approx(antenna, abs=1e-6)
        assert float(table[code][1]) == pytest.approx(reference, abs=1e-6)
    assert trim.pick(table)[0] == 6


@pytest.mark.parametrize("rows", [
    [(code, -89.9, -89.8) for code in range(15)],
    [(code, -89.9, -89.8) for code in range(16)] + [(3, -89.9, -89.8)],
    [(code, -89.9, float("nan") if code == 4 else -89.8) for code in range(16)],
    [(code + 0.5, -89.9, -89.8) for code in range(16)],
])
def test_write_table_refuses_bad_rows(tmp_path, rows):
    path = tmp_path / "refused.csv"
    with pytest.raises(trim.TrimError):
        trim.write_table(path, rows)
    assert not path.exists()


# =============================================================================
# Bad tables
# =============================================================================
@pytest.mark.parametrize("name, reason", [
    ("no_such_table.csv",       "No such file"),
    ("trim_empty.csv",          "is empty"),
    ("trim_header_only.csv",    "no rows"),
    ("trim_missing_column.csv", "no column 'reference_dbm'"),
    ("trim_short_row.csv",      "line 9: 2 fields"),
    ("trim_garbled.csv",        "'-89.9x' is not a finite decimal"),
    ("trim_nan.csv",            "'nan' is not a finite decimal"),
    ("trim_inf.csv",            "'inf' is not a finite decimal"),
    ("trim_empty_value.csv",    "'' is not a finite decimal"),
    ("trim_code_fraction.csv",  "'6.5' is not an integer"),
    ("trim_code_16.csv",        "code 16 is outside 0 to 15"),
    ("trim_code_negative.csv",  "code -1 is outside 0 to 15"),
    ("trim_duplicate_code.csv", "code 4 appears twice"),
    ("trim_missing_code.csv",   "no row for code 9"),
])
def test_bad_table_fails(name, reason):
    path = CASES / name
    assert path.exists() == (name != "no_such_table.csv")

    result = run_trim(path)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("ugaro.trim: error: ")
    assert reason in lines[0]

    with pytest.raises(trim.TrimError, match="."):
        trim.read_table(path)


@pytest.mark.parametrize("arguments", [(), ("a.csv", "b.csv")])
def test_bad_command_line_fails(arguments):
    result = run_trim(*arguments)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("ugaro.trim: error: ")


def test_directory_fails():
    result = run_trim(CASES)
    assert result.returncode == 2
    assert result.stderr.startswith("ugaro.trim: error: cannot read")
