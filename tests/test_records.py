# -----------------------------------------------------------------------------
# test_records.py    record tables from signoff's own output
# -----------------------------------------------------------------------------

import tomllib

import pytest

from isebuf import records

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop DC gain | at least 55 | 57.3 | dB | ff_hot code=0 | 57.3 | 63.6 | met on the schematic |
| supply rejection | at least 30 | 29.3 | dB | ff_hot | 29.3 | 31.7 | missed on the schematic (stretch) |
"""


def test_known_table(tmp_path):
    (tmp_path / "table.md").write_text(TABLE)
    rows = records.table_rows(tmp_path)
    assert [row[2] for row in rows] == ["57.3", "29.3"]
    assert rows[1][7].startswith("missed")


def test_missing_table_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.table_rows(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text(TABLE + "| cut short | 3 |\n")
    with pytest.raises(records.RecordError):
        records.table_rows(tmp_path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.values(tmp_path)


def test_crossing_config_adds_only_new_corners(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/leaf.toml").write_text('kind = "analog"\n[[corner]]\nname = "ff_hot"\n'
                                                'process = "ff"\nvdd = 1.32\ntemp = 105\n')
    monkeypatch.setattr(records, "CORNERS", records.CORNERS)
    path, corners = records.crossing_config("signoff/leaf.toml", tmp_path)
    written = tomllib.loads((tmp_path / path).read_text())
    added = [corner["name"] for corner in written["corner"]]
    assert "ff_hot" in corners and "ff_hot" not in added
    assert "ss_hot_bcs" in added
    assert written["include"] == "signoff/leaf.toml"
