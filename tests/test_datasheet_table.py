"""The datasheet's row table from a configuration and the table that signoff leaves."""

import pytest

from datasheet import table

CONFIG = """
[[bench]]
name = "ac"

[[bench]]
name = "flow"
no_corners = "its own slow and fast corners"

[[spec]]
name = "gain"
about = "Gain"
figure = "ac.gain_db"

[[spec]]
name = "setup"
about = "Setup slack"
figure = "flow.setup_slack_ns"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Gain | at least 13 | 18.0 | dB | ss_hot | met on the schematic |
| Setup slack | at least 0 | 32.1 | ns | tt | met on the schematic |
"""


def write(tmp_path, config=CONFIG):
    (tmp_path / "chain.toml").write_text(config)
    (tmp_path / "table.md").write_text(TABLE)
    return [(tmp_path / "chain.toml", tmp_path / "table.md")]


def test_rows_with_their_corner_and_source(tmp_path):
    lines = table.render(write(tmp_path), "a run").splitlines()
    assert "| chain | Gain | at least 13 | 18.0 | dB | ss_hot | transistors, extracted core | met |" in lines
    assert ("| chain | Setup slack | at least 0 | 32.1 | ns | slow and fast Liberty | routed layout, OpenROAD "
            "| met |") in lines


def test_a_no_corner_bench_without_words_fails(tmp_path):
    config = CONFIG.replace('name = "flow"', 'name = "other"').replace("flow.setup", "other.setup")
    with pytest.raises(table.TableError, match="bench other simulates no corner"):
        table.render(write(tmp_path, config), "a run")


def test_a_row_missing_from_the_table_fails(tmp_path):
    config = CONFIG.replace('about = "Gain"', 'about = "Gain in band"')
    with pytest.raises(table.TableError, match="no line for the row gain"):
        table.render(write(tmp_path, config), "a run")
