"""The pending list: every row plain, and no accuracy gate on it."""

import re
from pathlib import Path

import pytest

PENDING = Path("signoff/pending")
PREFIXES = ("plan:", "review:", "miss:", "pamet:")

# A gate row would waive a kit median, a held-out point or a timed path.
GATES = re.compile(r"(^|:)(reference|validate|paths|holdout|held_out)(:|$)|kit_median", re.IGNORECASE)


def rows(text: str) -> list[tuple[str, str]]:
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ValueError(f"line {number} has no reason: {line!r}")
        found.append((parts[0], parts[1].strip()))
    return found


def check(text: str) -> list[tuple[str, str]]:
    found = rows(text)
    keys = [key for key, _ in found]
    for key in keys:
        if not key.startswith(PREFIXES):
            raise ValueError(f"{key}: unknown kind of row")
        if GATES.search(key):
            raise ValueError(f"{key}: an accuracy gate can't stand on the pending list")
    if len(set(keys)) != len(keys):
        raise ValueError("a key is listed twice")
    return found


def test_committed_list_is_plain():
    assert check(PENDING.read_text())


@pytest.mark.parametrize("text", [
    "pamet:reference:tt_025C_1v80  11% from the kit\n",
    "plan:validate  held-out points missed\n",
    "miss:kit_median_error  over\n",
    "plan:cell:x\n",
    "nokit:cell:x  not a known kind of row\n",
    "plan:cell:x  a\nplan:cell:x  b\n",
])
def test_gates_and_garbled_rows_are_refused(text):
    with pytest.raises(ValueError):
        check(text)
