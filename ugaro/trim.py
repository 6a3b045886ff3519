# =============================================================================
# trim.py    Production trim code selection
# =============================================================================
"""Pick the Dicke balance trim code from a tester table.

The tester measures the output noise power of the macro in the antenna and
reference states at each of the 16 trim codes, with a matched load at the pad.
The table is a CSV file with the header ``code,antenna_dbm,reference_dbm``
(columns in any order, extra columns ignored) and one row for each code.

The imbalance at a code is ``reference_dbm - antenna_dbm`` in dB. It is formed
with ``decimal.Decimal`` from the text in the file, because binary rounding of
two nearly equal levels can turn an exact tie into a false winner. The code of
least magnitude of imbalance is chosen, and a tie goes to the lower code.

Usage::

    python -m ugaro.trim FILE

prints ``code = N`` and ``imbalance_db = X`` and exits 0. Every bad table ends
with one line on stderr and exit status 2.
"""

import argparse
import csv
import math
import re
import sys
from decimal import Decimal, DecimalException, Inexact, localcontext
from pathlib import Path

CODES = range(16)
COLUMNS = ("code", "antenna_dbm", "reference_dbm")
DIGITS = 6
PRECISION = 100

_INTEGER = re.compile(r"[+-]?[0-9]+")
_DECIMAL = re.compile(r"[+-]?(?:[0-9]+(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")


class TrimError(ValueError):
    """Tester table that no trim code can be picked from."""


# =============================================================================
# Field parsing
# =============================================================================
def _parse_code(text, where):
    # Decimal and int accept underscores and non-ASCII digits, so match first
    if not _INTEGER.fullmatch(text):
        raise TrimError(f"{where}: code {text!r} is not an integer")
    code = int(text)
    if code not in CODES:
        raise TrimError(f"{where}: code {code} is outside {CODES[0]} to {CODES[-1]}")
    return code


def _parse_level(text, column, where):
    if not _DECIMAL.fullmatch(text):
        raise TrimError(f"{where}: {column} {text!r} is not a finite decimal number")
    return Decimal(text)


# =============================================================================
# Table reading
# =============================================================================
def read_table(path):
    """Read a tester table.

    Returns ``{code: (antenna_dbm, reference_dbm)}`` with Decimal values for
    every code 0 to 15. Raises TrimError on any fault in the file.
    """
    path = Path(path)
    try:
        with path.open(newline="", encoding="utf-8-sig") as stream:
            reader = csv.reader(stream)
            lines = [(reader.line_num, row) for row in reader if row]
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror or error}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise TrimError(f"cannot read {path}: {error}") from None

    if not lines:
        raise TrimError(f"{path} is empty")
    header = [name.strip() for name in lines[0][1]]
    if len(lines) == 1:
        raise TrimError(f"{path} has a header and no rows")

    index = {}
    for column in COLUMNS:
        count = header.count(column)
        if count == 0:
            raise TrimError(f"{path} has no column {column!r}")
        if count > 1:
            raise TrimError(f"{path} names column {column!r} {count} times")
        index[column] = header.index(column)

    table = {}
    for number, row in lines[1:]:
        where = f"{path} line {number}"
        if len(row) != len(header):
            raise TrimError(f"{where}: {len(row)} fields where the header has {len(header)}")
        fields = {column: row[index[column]].strip() for column in COLUMNS}
        code = _parse_code(fields["code"], where)
        if code in table:
            raise TrimError(f"{where}: code {code} appears twice")
        antenna = _parse_level(fields["antenna_dbm"], "antenna_dbm", where)
        reference = _parse_level(fields["reference_dbm"], "reference_dbm", where)
        table[code] = (antenna, reference)

    missing = [str(code) for code in CODES if code not in table]
    if missing:
        raise TrimError(f"{path} has no row for code {', '.join(missing)}")
    return table


# =============================================================================
# Code selection
# =============================================================================
def imbalance(antenna, reference):
    """Return reference minus antenna exactly, as a Decimal in dB."""
    with localcontext() as context:
        context.prec = PRECISION
        context.traps[Inexact] = True
        try:
            difference = reference - antenna
        except DecimalException:
            raise TrimError(f"imbalance of {reference} and {antenna} dBm "
                            "cannot be formed exactly") from None
    # Equal negative zeros would otherwise print as -0
    return difference.copy_abs() if difference.is_zero() else difference


def pick(table):
    """Return ``(code, imbalance_db)`` for the code of least imbalance magnitude."""
    if not table:
        raise TrimError("no trim codes to pick from")
    scored = []
    for code, (antenna, reference) in table.items():
        if not (antenna.is_finite() and reference.is_finite()):
            raise TrimError(f"code {code} has a level that is not finite")
        scored.append((abs(imbalance(antenna, reference)), code))
    _, best = min(scored)
    antenna, reference = table[best]
    return best, imbalance(antenna, reference)


# =============================================================================
# Table writing
# =============================================================================
def write_table(path, rows):
    """Write a tester table from ``(code, antenna_dbm, reference_dbm)`` rows.

    Levels are written with 6 decimals. Every code 0 to 15 must be given once.
    """
    lines = {}
    for row in rows:
        if len(row) != 3:
            raise TrimError(f"row {row!r} does not hold code, antenna_dbm and reference_dbm")
        code, antenna, reference = row
        if isinstance(code, bool) or int(code) != code or int(code) not in CODES:
            raise TrimError(f"code {code!r} is not an integer from {CODES[0]} to {CODES[-1]}")
        code = int(code)
        if code in lines:
            raise TrimError(f"code {code} is given twice")
        levels = (float(antenna), float(reference))
        if not all(math.isfinite(level) for level in levels):
            raise TrimError(f"code {code} has a level that is not finite")
        lines[code] = f"{code},{levels[0]:.{DIGITS}f},{levels[1]:.{DIGITS}f}\n"

    missing = [str(code) for code in CODES if code not in lines]
    if missing:
        raise TrimError(f"no row for code {', '.join(missing)}")
    with Path(path).open("w", newline="", encoding="utf-8") as stream:
        stream.write(",".join(COLUMNS) + "\n")
        stream.writelines(lines[code] for code in CODES)


# =============================================================================
# Command line
# =============================================================================
def _fail(message):
    # Keep the message on one line, whatever the file name holds
    text = " ".join(str(message).splitlines())
    sys.stderr.write(f"ugaro.trim: error: {text}\n")
    sys.exit(2)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        _fail(message)


def main(argv=None):
    parser = _Parser(prog="python -m ugaro.trim",
                     description="Pick the Dicke balance trim code from a tester table.")
    parser.add_argument("file", help="tester CSV with code, antenna_dbm and reference_dbm")
    arguments = parser.parse_args(argv)

    try:
        code, difference = pick(read_table(arguments.file))
    except TrimError as error:
        _fail(error)

    print(f"code = {code}")
    print(f"imbalance_db = {format(difference, 'f')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
