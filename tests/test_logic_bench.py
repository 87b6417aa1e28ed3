import subprocess

import numpy as np
import pytest

from slical import logic_bench

LOG = """ideal_array: cal_cycles 75, E9..E5 0 0 0 0 0
FAIL at 2115.7 ns: ideal_array: -0.520000000 V gives code 243, not 242
UNKNOWN at 10.4 ns: x0010000000000000011111111111110000000000000000000000000000000000000000000000000000000000000000000
ideal_array: dnl 0.0303 LSB over 1022 codes, limit 0.3000 LSB
failures = 1
unknown_outputs = 2
checks = 8
benches/logic_bench.sv:304: $finish called at 3115683 (1ps)
"""


def test_counts_of_a_bench_log():
    assert logic_bench.parse_counts(LOG, "ideal_array") == (1, 2, 8)


@pytest.mark.parametrize("line", ["failures = one", "failures: 1", "unknown_outputs = -2", "failures = 1 2"])
def test_garbled_count_line_raises(line):
    with pytest.raises(logic_bench.LogicBenchError, match="cannot be parsed"):
        logic_bench.parse_counts(LOG.replace("failures = 1", line), "ideal_array")


@pytest.mark.parametrize("name", ["failures", "unknown_outputs", "checks"])
def test_missing_count_line_raises(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " ="))
    with pytest.raises(logic_bench.LogicBenchError, match=f"printed no {name}"):
        logic_bench.parse_counts(text, "ideal_array")


def test_count_printed_twice_raises():
    with pytest.raises(logic_bench.LogicBenchError, match="second time"):
        logic_bench.parse_counts(LOG + "failures = 0\n", "ideal_array")


def test_simulator_error_makes_the_log_unreadable():
    text = "VVP ERROR: %cmp/u operand width mismatch\n" + LOG
    with pytest.raises(logic_bench.LogicBenchError, match="line 1 cannot be parsed"):
        logic_bench.parse_counts(text, "ideal_array")
    with pytest.raises(logic_bench.LogicBenchError, match="cannot be parsed"):
        logic_bench.parse_counts(LOG, "bit9_heavy")


def fake_runs(monkeypatch, output, returncode=0):
    """Replaces the compile and every vvp run; output(checks) is what each run prints."""
    monkeypatch.setattr(logic_bench, "compile_bench", lambda folder: None)

    def run(command, cwd, **_):
        name = command[-1].removeprefix("+case=")
        listed = len((cwd / f"{name}.checks").read_text().splitlines())
        return subprocess.CompletedProcess(command, returncode, output(name, listed), None)

    monkeypatch.setattr(logic_bench.subprocess, "run", run)


def test_unknown_outputs_are_counted_and_the_run_passes(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, lambda name, listed: f"failures = 0\nunknown_outputs = 3\nchecks = {listed}\n")
    assert logic_bench.main(["--folder", str(tmp_path), "--case", "ideal_array", "--case", "bit9_light"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-2:] == ["failures = 0", "unknown_outputs = 6"]


def test_run_without_counts_fails(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, lambda name, listed: f"{name}: cal_cycles 75\n")
    assert logic_bench.main(["--folder", str(tmp_path), "--case", "ideal_array"]) == 1
    captured = capsys.readouterr()
    assert "printed no failures" in captured.err and "failures =" not in captured.out


def test_run_that_skips_checks_fails(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, lambda name, listed: f"failures = 0\nunknown_outputs = 0\nchecks = {listed - 1}\n")
    assert logic_bench.main(["--folder", str(tmp_path), "--case", "ideal_array"]) == 1
    assert "ran 8 of 9 checks" in capsys.readouterr().err


def test_crashed_run_fails(monkeypatch, tmp_path, capsys):
    fake_runs(monkeypatch, lambda name, listed: "FATAL: model: cannot open x\n", returncode=1)
    assert logic_bench.main(["--folder", str(tmp_path), "--case", "ideal_array"]) == 1
    assert "vvp exited with 1" in capsys.readouterr().err


# Reference
def terms_of(**extra):
    terms, margin, _ = logic_bench.calibrate(logic_bench.array(logic_bench.IDEAL_UNITS, **extra))
    assert margin > logic_bench.MARGIN
    return [terms[bit] for bit in logic_bench.TERM_BITS]


def test_heavy_and_light_bit_9():
    assert terms_of(p_p9=1, n_p9=1)[0] == 16
    assert terms_of(p_p9=-1, n_p9=-1)[0] == -16
    assert terms_of(p_p9=2, n_p9=2)[0] == 32
    assert terms_of() == [0, 0, 0, 0, 0]


def test_halves_of_the_residue_go_up():
    # R_9 = -1 gives E_9 = -0.5, stored as 0, and R_6 = 5 under higher terms of -4 gives 4.5, stored as 5
    assert terms_of(p_p9=1 / 16, n_p7=-3 / 16, p_p6=5 / 16) == [0, -1, -3, 5, 0]


def test_offset_moves_codes_but_not_terms():
    base = logic_bench.array(logic_bench.IDEAL_UNITS, p_p9=1, n_p9=1)
    shifted = logic_bench.array(logic_bench.IDEAL_UNITS, 5e-3, p_p9=1, n_p9=1)
    terms = logic_bench.calibrate(base)[0]
    assert logic_bench.calibrate(shifted)[0] == terms
    moved = logic_bench.convert(shifted, terms, [0.0])[0] - logic_bench.convert(base, terms, [0.0])[0]
    assert moved[0] in (2, 3)


def test_ideal_array_converts_to_the_floor_of_its_input():
    converter = logic_bench.array(logic_bench.IDEAL_UNITS)
    codes, _ = logic_bench.convert(converter, dict.fromkeys(logic_bench.TERM_BITS, 0), logic_bench.DC_INPUTS)
    assert list(codes) == [int(np.floor(512 * (1 + volts))) for volts in logic_bench.DC_INPUTS]


def test_code_centres_three_apart_with_two_units():
    for extra in (2, -2):
        converter = logic_bench.array(logic_bench.IDEAL_UNITS, p_p9=extra, n_p9=extra)
        terms = logic_bench.calibrate(converter)[0]
        centres = [(code + 0.5) / 512 - 1 for code in logic_bench.KNOWN_CODES]
        assert list(logic_bench.convert(converter, terms, centres)[0]) == [510, 513]


def test_correction_stands_for_the_clipped_sum():
    coarse = {logic_bench.REST: 0, logic_bench.DOWN: 1, logic_bench.UP: -1}
    for total in range(-60, 61):
        units, code = logic_bench.correction(total)
        assert 0 <= code <= 31
        assert 32 * coarse[units] + 16 - code == max(-47, min(48, total))


def test_uncalibrated_dnl_shows_the_heavy_bit():
    ideal = logic_bench.array(logic_bench.IDEAL_UNITS)
    heavy = logic_bench.array(logic_bench.IDEAL_UNITS, p_p9=1, n_p9=1)
    zero = dict.fromkeys(logic_bench.TERM_BITS, 0)
    assert logic_bench.transfer_dnl(logic_bench.transitions(ideal, zero)) < 0.01
    assert logic_bench.transfer_dnl(logic_bench.transitions(heavy, zero)) > 0.8
    assert logic_bench.transfer_dnl(logic_bench.transitions(heavy, logic_bench.calibrate(heavy)[0])) < 0.1


def test_drawn_units_come_from_the_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    lines = [".subckt cdac top"]
    for plate, units in logic_bench.IDEAL_UNITS.items():
        lines += [f"x{plate}_{n} top {plate} cap_cmim w=1.2u l=1.2u" for n in range(units if plate != "ps" else 15)]
    cells.write_text("\n".join(lines + [".ends cdac"]) + "\n")
    units = logic_bench.drawn_units({"SIGNOFF_NETLIST": str(cells)})
    assert units["ps"] == 15 and units["p9"] == 512
    assert logic_bench.drawn_units({}) is logic_bench.IDEAL_UNITS


# Background arithmetic of the sequencer
def test_word_update_known_answers():
    assert logic_bench.averaged(16 * 512, 514) == 16 * 512 + 2
    assert logic_bench.averaged(16 * 512, 510) == 16 * 512 - 2
    # (16 X - W) / 16 rounded half up: +0.5 goes up, -0.5 goes up to 0
    assert logic_bench.averaged(100, 7) == 101
    assert logic_bench.averaged(120, 7) == 120
    assert logic_bench.averaged(16 * 512, 512) == 16 * 512


def test_words_settle_on_a_changed_result():
    word = 16 * 500
    for _ in range(200):
        word = logic_bench.averaged(word, 530)
    assert abs(word - 16 * 530) <= 8
    word = 16 * 530
    for _ in range(200):
        word = logic_bench.averaged(word, 500)
    assert abs(word - 16 * 500) <= 8


def test_recomputed_terms_equal_the_power_up_terms():
    draw = np.random.default_rng(5)
    for _ in range(2000):
        results = [512] + list(512 + draw.integers(-60, 60, 5))
        terms = {}
        for slot, bit in enumerate(logic_bench.TERM_BITS, 1):
            terms[bit] = logic_bench.error_term(results[0] - results[slot], sum(terms.values()))
        assert logic_bench.recomputed_terms([16 * result for result in results]) == terms


def test_recomputed_terms_of_a_known_residue():
    # R_9 = 32 gives E_9 = 16, and each lower term takes back half of the sum above it
    words = [16 * 512, 16 * 480] + [16 * 512] * 4
    assert logic_bench.recomputed_terms(words) == {9: 16, 8: -8, 7: -4, 6: -2, 5: -1}
    words = [16 * 512, 16 * 544] + [16 * 512] * 4
    assert logic_bench.recomputed_terms(words) == {9: -16, 8: 8, 7: 4, 6: 2, 5: 1}
    # a fraction of the words is carried to the end: R_9 = 1/16 alone rounds to 0, 24/16 to 1
    assert logic_bench.recomputed_terms([1] + [0] * 5)[9] == 0
    assert logic_bench.recomputed_terms([24] + [0] * 5)[9] == 1
