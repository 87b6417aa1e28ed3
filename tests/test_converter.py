import io

from slical import converter

LOG = """sample time_ns=156.419
result time_ns=375.169 slot=O kind=power-up value=512
sample time_ns=406.419
result time_ns=625.169 slot=9 kind=power-up value=479
cal_done cycles=75
term bit=9 value=17
code time_ns=1875.169 value=962
result time_ns=2125.169 slot=O kind=background value=514
"""


def test_progress_names_slots_codes_and_background_results(tmp_path):
    log = tmp_path / "sequencer.log"
    log.write_text(LOG + "sample time_ns=2156")
    out = io.StringIO()
    progress = converter.Progress(log, out)
    progress()
    lines = out.getvalue().splitlines()
    assert lines == ["calibration slot offset sampled at 156 ns", "calibration slot bit 9 sampled at 406 ns",
                     "calibration done after 75 cycles", "  E_9 = 17/32 LSB", "code 962 at 1875 ns",
                     "background slot, offset: 514/32 LSB (power-up 512/32 LSB) at 2125 ns"]

    # a line is reported once, and only when it is complete
    log.write_text(LOG + "sample time_ns=2156.419\ncode time_ns=2375.169 value=87\n")
    progress()
    assert out.getvalue().splitlines()[len(lines):] == ["code 87 at 2375 ns"]


def test_progress_waits_for_the_log(tmp_path):
    out = io.StringIO()
    converter.Progress(tmp_path / "sequencer.log", out)()
    assert out.getvalue() == ""


def test_missing_inputs_are_named(monkeypatch):
    monkeypatch.setattr(converter.shutil, "which", lambda tool: None)
    missing = converter.missing_inputs(with_model=False)
    assert "ngspice is not on the PATH" in missing and "vvp is not on the PATH" in missing
