"""Reading the logs of the records made outside CI."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import runrecord  # noqa: E402

LOG = """ac tt: f3db_mhz=9.8229, ripple_db=0.15249
ac tt mismatch: f3db_mhz=9.8029..9.8445(sigma 0.0168)
stability ss_hot_1v62: pm_deg=60.8, cm_pm_deg=67.1
ac ss_hot_1v62: 7.67 is not a number here
Not a sign-off. Schematic of ola_opamp; runs in build/x
"""


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_figures_by_bench_and_corner(tmp_path):
    log = write(tmp_path, LOG)
    with pytest.raises(runrecord.RecordError):
        runrecord.read_figures(log, ["ac", "stability"], ["tt", "ss_hot_1v62"])
    figures = runrecord.read_figures(log, ["ac"], ["tt", "ss_hot_1v62"])
    assert figures[("ac", "tt")] == {"f3db_mhz": 9.8229, "ripple_db": 0.15249}
    assert figures[("ac", "ss_hot_1v62")] == "7.67 is not a number here"


def test_unfinished_log_fails(tmp_path):
    with pytest.raises(runrecord.RecordError):
        runrecord.read_figures(write(tmp_path, LOG.replace("Not a sign-off.", "Killed.")), ["ac"], ["tt"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(runrecord.RecordError):
        runrecord.read_figures(str(tmp_path / "none.log"), ["ac"], ["tt"])


def test_judge_either_bound():
    assert runrecord.judge(9.8, {"min": 8.0, "max": 12.5})
    assert not runrecord.judge(7.2, {"min": 8.0, "max": 12.5})
    assert not runrecord.judge(13.8, {"min": 8.0, "max": 12.5})
    assert not runrecord.judge(None, {"max": 0.5})


def test_a_value_printed_twice_is_read_when_both_agree(tmp_path):
    log = write(tmp_path, "startup tt: iref_ua=23.2, vcm_v=0.5832..0.5832\n"
                          "startup fast_hot: iref_ua=25.1, vcm_v=0.58..0.59\n"
                          "Not a sign-off. Schematic of ola_bias; runs in build/x\n")
    figures = runrecord.read_figures(log, ["startup"], ["tt", "fast_hot"])
    assert figures[("startup", "tt")] == {"iref_ua": 23.2, "vcm_v": 0.5832}
    assert isinstance(figures[("startup", "fast_hot")], str)


def test_kinds_sentence_explains_the_schematic_wording():
    assert "while any block runs on its schematic" in runrecord.kinds_sentence(["extracted", "schematic"])
    assert runrecord.kinds_sentence(["extracted"]) == "signoff words these rows as met on the extracted netlists."
