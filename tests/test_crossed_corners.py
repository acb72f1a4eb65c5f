import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))

from crossed_corners import TableError, markdown, table_rows  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Op-amp loop phase margin | at least 55 | 73.564 | deg | ss_hot | 73.564 | 73.564 | met on the schematic |
| Common-mode loop phase margin | at least 45 | 41.2 | deg | ss_hot | 41.2 | 41.2 | missed on the schematic |
"""


def test_rows_are_read():
    rows = table_rows(TABLE, "table.md")
    assert [row["Worst"] for row in rows] == ["73.564", "41.2"]
    assert rows[1]["Status"].startswith("missed")


def test_a_missed_row_and_a_failed_run_are_listed():
    rows = table_rows(TABLE, "table.md")
    results = [("tia_loop", "ss_hot", rows, "", []), ("gm_loop", "ff_cold", None, "signoff sim exited 1", [])]
    text, failures = markdown(results, "now")
    assert len(failures) == 2
    assert "41.2" in failures[0] and "ff_cold" in failures[1]
    assert "## Failures\n\nNone." not in text


def test_empty_table_fails():
    with pytest.raises(TableError):
        table_rows("no table here\n", "table.md")


def test_garbled_row_fails():
    garbled = TABLE.replace("| 73.564 | deg |", "| 73.564 |", 1)
    with pytest.raises(TableError):
        table_rows(garbled, "table.md")


def test_other_header_fails():
    with pytest.raises(TableError):
        table_rows(TABLE.replace("| Row | Limit |", "| Name | Bound |"), "table.md")


def test_a_row_not_measured_is_no_failure():
    rows = table_rows(TABLE.replace("| 41.2 | deg | ss_hot | 41.2 | 41.2 | missed on the schematic |",
                                    "|  | deg |  |  |  | not measured |"), "table.md")
    text, failures = markdown([("channel", "fs_high", rows, "", [])], "now")
    assert failures == []
    assert "## Not measured\n\n- channel at fs_high: Common-mode loop phase margin" in text
