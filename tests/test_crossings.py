"""Reading the headroom bench's log lines into the crossings record."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings  # noqa: E402
from runrecord import RecordError  # noqa: E402


def test_each_kind_of_margin_is_named():
    assert crossings.describe_margin("high: xdut.xint1.xamp.xmcps (saturation) -11 mV") == \
        "xdut.xint1.xamp.xmcps, saturation margin -11 mV, input CM 0.1 V above VCM"
    assert crossings.describe_margin("low: xdut.xgain.xswp3 (switch) 80 mV") == \
        "xdut.xgain.xswp3, switch overdrive 80 mV, input CM 0.1 V below VCM"
    assert crossings.describe_margin("swing: xdut.xint5.xamp.xmzn (nulling) 53 mV, output 251 mV above VCM") == \
        "xdut.xint5.xamp.xmzn, nulling overdrive 53 mV, output driven 0.25 V above VCM"


@pytest.mark.parametrize("line", ["middle: xdut.x (saturation) 5 mV", "high: xdut.x (gate) 5 mV"])
def test_unknown_kinds_fail(line):
    with pytest.raises(RecordError):
        crossings.describe_margin(line)


def test_worst_margin_comes_first_whatever_the_order(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "crossings" / "run" / "spec" / "headroom" / "ss_hot_1v62"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("high: a (saturation) 70 mV\nlow: b (switch) 40 mV\n"
                                        "swing: c (nulling) 55 mV, output 250 mV above VCM\nmargin_mv = 40\n")
    monkeypatch.setattr(crossings.runrecord, "ROOT", str(tmp_path))
    lines = crossings.headroom_worst("ss_hot_1v62")
    assert [line.split()[1] for line in lines] == ["b", "c", "a"]
    (folder / "command.log").write_text("low: b (switch) 40 mV\nhigh: a (saturation) 30 mV\n")
    assert crossings.headroom_worst("ss_hot_1v62")[0].startswith("high: a")


def test_op_amp_names_carry_the_code():
    assert crossings.describe_opamp("code63_amp5_bw1") == "op-amp 5, 5 MHz setting, code 63"
    assert crossings.describe_opamp("code0_amp2_bw0") == "op-amp 2, 10 MHz setting, code 0"
    with pytest.raises(RecordError):
        crossings.describe_opamp("amp5_bw1")


def test_smallest_margin_is_read_over_codes_in_either_order(tmp_path, monkeypatch):
    folder = tmp_path / "build" / "crossings" / "run" / "spec" / "stability" / "ss_hot_1v62"
    folder.mkdir(parents=True)
    monkeypatch.setattr(crossings.runrecord, "ROOT", str(tmp_path))
    lines = ["code0_amp5_bw1: pm 52.0 deg at 400 MHz, cm pm 60.0 deg",
             "code63_amp4_bw1: pm 47.5 deg at 310 MHz, cm pm 58.0 deg",
             "code 63: worst pm 47.5 deg (op-amp 4, setting 1), worst cm pm 58.0 deg (op-amp 4, setting 1)"]
    for order in (lines, lines[::-1]):
        (folder / "command.log").write_text("\n".join(order) + "\npm_deg = 47.5\n")
        assert crossings.smallest_margin_opamp("ss_hot_1v62") == (47.5, "code63_amp4_bw1", 310.0)


def test_missing_stability_log_gives_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings.runrecord, "ROOT", str(tmp_path))
    assert crossings.smallest_margin_opamp("ss_hot_1v62") is None
