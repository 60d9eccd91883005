"""Writing the results tables from a run's values."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_tables  # noqa: E402

ROWS = [
    {"name": "f3db", "about": "-3 dB corner", "min": 8.0, "max": 12.5, "unit": "MHz"},
    {"name": "f3db_mismatch", "about": "-3 dB corner, mismatch", "min": 8.0, "max": 12.5, "unit": "MHz",
     "samples": 8},
    {"name": "ripple", "about": "ripple", "max": 0.5, "unit": "dB"},
    {"name": "model_agreement", "about": "model against transistors", "max": 3, "unit": "%"},
]
VALUES = {
    "f3db": [("tt", 9.84, "MHz"), ("slow_cold", 7.9, "MHz"), ("fast_hot", 12.3, "MHz")],
    "f3db_mismatch": [("tt sample 1", 9.8, "MHz"), ("tt sample 2", 9.7, "MHz")],
    "ripple": [("tt", 0.2, "dB"), ("tt cmoffset=0.1", 0.3, "dB")],
}


def test_rows_give_corners_worst_sample_and_status():
    lines = {line[0]: line for line in results_tables.table_rows(VALUES, ROWS)}
    assert lines["-3 dB corner"][1:] == ["tt / slow_cold / fast_hot", "9.84 / 7.9 / 12.3 MHz", "8 to 12.5 MHz",
                                         "missed"]
    assert lines["-3 dB corner, mismatch"][2].startswith("9.7 MHz worst of 2 samples (tt sample 2)")
    assert lines["ripple"][1:3] == ["2 cases", "0.3 dB worst (tt cmoffset=0.1)"]
    assert lines["model against transistors"][1] == "not measured"
    assert lines["model against transistors"][4] == "open"


def test_a_corner_with_several_values_shows_its_worst():
    rows = [{"name": "idle", "about": "idle current", "max": 1, "unit": "uA"}]
    values = {"idle": [("tt", 0.0054, "uA"), ("tt", 0.0016, "uA"), ("slow_cold", 0.0041, "uA"),
                       ("slow_cold", 0.0002, "uA"), ("fast_hot", 0.31, "uA"), ("fast_hot", 0.14, "uA")]}
    line = results_tables.table_rows(values, rows)[0]
    assert line[1:3] == ["tt / slow_cold / fast_hot", "0.0054 / 0.0041 / 0.31 uA"]


def test_text_between_the_markers_is_replaced(tmp_path):
    path = tmp_path / "README.md"
    start, end = results_tables.readme_markers("ola_leapfrog")
    path.write_text(f"before\n{start}\nold table\n{end}\nafter\n")
    results_tables.replace_between(str(path), (start, end), ["| new |"])
    assert path.read_text() == f"before\n{start}\n\n| new |\n\n{end}\nafter\n"
    results_tables.replace_between(str(path), (start, end), ["| newer |"])
    assert "| new |" not in path.read_text() and "| newer |" in path.read_text()


def test_a_file_without_markers_fails(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("no markers\n")
    try:
        results_tables.replace_between(str(path), results_tables.readme_markers("ola_opamp"), ["x"])
    except results_tables.TableError:
        return
    raise AssertionError("a file without markers was accepted")


CHARACTERISTIC_ROWS = ROWS + [{"name": "power", "about": "power", "max": 16, "unit": "mW", "corners": ["tt"]}]
CHARACTERISTIC_VALUES = dict(VALUES, power=[("tt", 13.5, "mW")])


def test_characteristics_give_minimum_typical_and_maximum():
    chosen = [("f3db", "-3 dB corner", "10 MHz"), ("f3db_mismatch", "-3 dB corner", "mismatch"),
              ("power", "Supply power", "tt"), ("model_agreement", "Model", "model")]
    lines = {line[1]: line for line in
             results_tables.characteristics(CHARACTERISTIC_VALUES, CHARACTERISTIC_ROWS, chosen)}
    assert lines["10 MHz"][2:7] == ["7.9", "9.84", "12.3", "MHz", "8 to 12.5"]
    assert lines["mismatch"][2:5] == ["9.7", "", "9.8"]
    assert lines["tt"][2:5] == ["", "13.5", ""]
    assert lines["model"][3] == "not measured"


def test_characteristics_of_an_unknown_row_fail():
    try:
        results_tables.characteristics(VALUES, ROWS, [("nokit_row", "x", "y")])
    except results_tables.TableError:
        return
    raise AssertionError("an unknown row was accepted")
