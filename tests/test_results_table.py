import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import results_table  # noqa: E402


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(path)


def test_pivot_by_corner_with_sample_range(tmp_path):
    path = write(tmp_path, ["trim,slow_hot sample 2,1.9,%,schematic",
                            "trim,slow_hot sample 1,0.4,%,schematic",
                            "ac,tt,41.0,MHz,extracted"])
    values, units, _ = results_table.read_values(path)
    assert values["trim"]["slow_hot"] == [1.9, 0.4]
    assert units["ac"] == "MHz"
    text = results_table.table(path)
    assert "| trim | % |  |  | 0.4 to 1.9 |" in text
    assert "| ac | MHz | 41 |" in text
    path = write(tmp_path, ["trim,slow_hot sample 1,0.4,%,schematic",
                            "trim,slow_hot sample 2,1.9,%,schematic"])
    assert "0.4 to 1.9" in results_table.table(path)


def test_garbled_or_empty_file_fails(tmp_path):
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, ["trim,slow_hot,fast,%,schematic"]))
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, ["trim,warm,1,%,schematic"]))
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, ["trim,tt,1,%"]))
    with pytest.raises(results_table.TableError):
        results_table.read_values(write(tmp_path, []))
    path = tmp_path / "other.csv"
    path.write_text("a,b\n")
    with pytest.raises(results_table.TableError):
        results_table.read_values(str(path))
