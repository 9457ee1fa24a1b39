"""Tests of the logic bench's Python parts."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import logic  # noqa: E402
from almeye.patterns import gray  # noqa: E402
from logic_tb.codes import (bit_shift, figure_lines, flag_text, gray_decode, gray_steps, slice_codes,  # noqa: E402
                            unpack)
from logic_tb.dram import (CLK0101, CLK1010, HIZ, MARKER, MARKER_WORD, PRBS7, PRBS15, Dram,  # noqa: E402
                           bits_word)

# first 24 bits of x^7 + x^6 + 1 from the all-ones state
PRBS7_START = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0]


def launched(dram, cycles):
    return np.concatenate([dram.launch() for _ in range(cycles)])


def test_dram_prbs7_matches_known_bits_and_recurrence():
    dram = Dram(latency=1)
    dram.pattern = PRBS7
    bits = launched(dram, 40)
    assert bits[:24].tolist() == PRBS7_START
    assert all(bits[k] == bits[k - 6] ^ bits[k - 7] for k in range(7, bits.size))
    assert bits[:127].sum() == 64
    assert bits[127:254].tolist() == bits[:127].tolist()


def test_dram_prbs15_recurrence():
    dram = Dram(latency=1)
    dram.pattern = PRBS15
    bits = launched(dram, 20)
    assert all(bits[k] == bits[k - 14] ^ bits[k - 15] for k in range(15, bits.size))


def test_dram_clock_patterns_and_marker():
    dram = Dram(latency=1)
    dram.pattern = CLK1010
    assert dram.launch().tolist() == [1, 0, 1, 0, 1, 0, 1, 0]
    dram.pattern = CLK0101
    assert dram.launch().tolist() == [0, 1, 0, 1, 0, 1, 0, 1]
    dram = Dram(latency=1)
    dram.pattern = MARKER
    frame = launched(dram, 20)
    frame = np.concatenate([frame, launched(dram, 20)])
    assert bits_word(frame[:32]) == MARKER_WORD
    assert frame[32:256].sum() == 0
    assert bits_word(frame[256:288]) == MARKER_WORD
    dram.pattern = HIZ
    assert dram.launch() is None


def test_dram_start_moves_the_marker_by_whole_words():
    for start in (0, 3, 7):
        dram = Dram(latency=1, start_words=start)
        dram.pattern = MARKER
        frame = launched(dram, 64)
        first = next(k for k in range(0, frame.size - 32, 32) if bits_word(frame[k:k + 32]) == MARKER_WORD)
        assert first == 32 * ((8 - start) % 8)
        assert frame.sum() == 2 * bin(MARKER_WORD).count("1")


@pytest.mark.parametrize("garbled", [-1, 1.5, None, True])
def test_dram_refuses_a_garbled_start(garbled):
    with pytest.raises(ValueError):
        Dram(latency=1, start_words=garbled)


def test_marker_word_bit_zero_first():
    assert bits_word([1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1]) == 0xC5D3


def test_handshake_is_four_phase():
    dram = Dram(latency=3)
    acks = [dram.handshake(1, PRBS7) for _ in range(4)]
    assert acks == [0, 0, 1, 1]
    assert dram.pattern == PRBS7
    acks = [dram.handshake(0, PRBS7) for _ in range(4)]
    assert acks == [1, 1, 0, 0]
    assert dram.pattern == PRBS7


def test_silent_dram_never_acknowledges():
    dram = Dram(latency=1, answers=False)
    assert not any(dram.handshake(1, CLK1010) for _ in range(20))
    assert dram.pattern == HIZ


def test_dram_refuses_unknown_pattern():
    dram = Dram(latency=1)
    with pytest.raises(ValueError):
        dram.handshake(1, 7)


def test_data_words_follow_the_ui():
    dram = Dram(latency=1)
    dram.data = True
    bits = launched(dram, 8)
    assert bits_word(bits[32:64]) == dram.data_word(1)
    assert dram.data_word(1) != dram.data_word(2)


def test_gray_decode_known_codes():
    assert [gray_decode(code) for code in (0b000000, 0b000001, 0b000011, 0b000010)] == [0, 1, 2, 3]
    assert gray_decode(0b010000) == 31
    assert gray_decode(0b110000) == 32
    assert gray_decode(0b100000) == 63
    assert [gray_decode(gray(code)) for code in range(64)] == list(range(64))


@pytest.mark.parametrize("garbled", [-1, 2.0, None, True])
def test_gray_decode_refuses_garbled_input(garbled):
    with pytest.raises(ValueError):
        gray_decode(garbled)


def test_gray_steps_takes_the_worst_field_in_either_order():
    one_bit, two_bits = gray(5) ^ gray(6), gray(31) ^ gray(33)
    assert bin(one_bit).count("1") == 1 and bin(two_bits).count("1") == 2
    assert gray_steps(0, one_bit | two_bits << 30) == 2
    assert gray_steps(0, two_bits | one_bit << 30) == 2
    assert gray_steps(0, one_bit << 186) == 1
    assert gray_steps(123, 123) == 0


def test_unpack_and_slice_codes():
    pi = sum(gray((16 * n + dq) % 64) << (6 * (4 * dq + n)) for dq in range(8) for n in range(4))
    trim = sum(32 << (6 * k) for k in range(32))
    dac = 0x25 << (6 * 31)
    drv = sum(10 << (4 * dq) for dq in range(8))
    codes = slice_codes(pi, trim, dac, drv)
    assert codes[3]["pi"] == [3, 19, 35, 51]
    assert codes[7]["dac"] == [0, 0, 0, 0x25]
    assert codes[0]["trim"] == [32] * 4
    assert codes[5]["drv"] == 10
    with pytest.raises(ValueError):
        unpack(1 << 192, 6, 32)
    with pytest.raises(ValueError):
        unpack(-1, 6, 32)


def test_flag_text():
    assert flag_text(0x251) == "step=OFFSET dq=5 slice=2"
    assert flag_text(0x7F7) == "step=PATTERN dq=15 slice=7"
    with pytest.raises(ValueError):
        flag_text(0x250)


def test_bit_shift_of_model_orders():
    assert bit_shift((0, 1, 2, 3, 0, 1, 2, 3)) == 1
    assert bit_shift((1, 2, 3, 0, 1, 2, 3, 0)) == 0
    assert bit_shift((3, 0, 1, 2, 3, 0, 1, 2)) == 2
    with pytest.raises(ValueError):
        bit_shift((0, 0, 1, 1, 2, 2, 3, 3))


def planted(flag, training_us=2.5):
    codes = [{"pi": [0, 16, 32, 48], "trim": [32] * 4, "dac": [0] * 4, "drv": 10}] * 8
    return {"flag": flag, "training_us": training_us, "codes": codes}


def test_training_time_is_printed_only_without_a_flag():
    lines = figure_lines("case", planted("step=OFFSET dq=5 slice=2"))
    assert "case.flag = step=OFFSET dq=5 slice=2" in lines
    assert not any("training_us" in line for line in lines)
    lines = figure_lines("case", planted(None))
    assert "case.training_us = 2.500" in lines
    assert "case.flag = none" in lines


def clean_result(**changes):
    result = dict(planted(None), gray_violations=0, register_codes_match=True, dac_kept=True,
                  data={"words": 64, "misses": 0, "locked": True}, offset_after_mv=[0.5] * 8,
                  skew_after_ps=[0.5] * 8, trace=[], fifo_errors=0,
                  write_idle={"cycles_in_reset": 12, "all_ones_in_reset": True, "all_ones_cycles_after": 4,
                              "cycles_after": 68})
    result.update(changes)
    return result


def test_judge_passes_a_clean_training_and_misses_a_planted_flag():
    case = logic.zero_case("nominal", "ideal")
    assert logic.judge(case, clean_result()) == []
    assert logic.judge(case, clean_result(flag="step=SKEW dq=1 slice=3"))
    flagged = clean_result(flag="step=SKEW dq=1 slice=3")
    for name in ("data", "offset_after_mv", "skew_after_ps"):
        del flagged[name]
    assert logic.judge(case, flagged)
    assert logic.judge(case, clean_result(gray_violations=1))
    assert logic.judge(case, clean_result(fifo_errors=0x40))
    assert logic.judge(case, clean_result(dac_kept=False))
    assert logic.judge(case, clean_result(training_us=20.5))
    assert logic.judge(case, {"name": "nominal", "error": "simulation failed"})


@pytest.mark.parametrize("changes", [{"all_ones_cycles_after": 8}, {"all_ones_cycles_after": 0},
                                     {"all_ones_in_reset": False}, {"cycles_in_reset": 0}])
def test_judge_wants_one_word_of_ones_after_tx_rst(changes):
    case = logic.zero_case("nominal", "ideal")
    result = clean_result()
    result["write_idle"] = dict(result["write_idle"], **changes)
    assert logic.judge(case, result)
    del result["write_idle"]
    assert logic.judge(case, result)


def test_late_dq_cases_cover_every_frame_phase(tmp_path):
    from model.params import Parameters

    late = [case for case in logic.cases("ideal", Parameters.ideal(), tmp_path) if case["name"].startswith("late_dq")]
    assert sorted(case["dram_start_words"] for case in late) == list(range(logic.FRAME_WORDS))
    for case in late:
        assert [dq for dq, delay in enumerate(case["delay_ps"]) if delay] == [logic.LATE_DQ]
        assert 64 < case["delay_ps"][logic.LATE_DQ] / 62.5 < 96
        assert case["expect"] is None


@pytest.mark.parametrize("position", [0, 7])
def test_judge_takes_the_worst_dq(position):
    case = logic.zero_case("nominal", "ideal")
    offsets = [0.5] * 8
    offsets[position] = 6.5
    assert logic.judge(case, clean_result(offset_after_mv=offsets))
    skews = [0.5] * 8
    skews[7 - position] = 2.2
    assert logic.judge(case, clean_result(skew_after_ps=skews))


def scan_result(**changes):
    scan = {"dq": 2, "slice": 1, "errors": {"0,0": 0, "8,0": 0, "9,0": 14, "-8,0": 40, "0,15": 0},
            "other_slices": {"0,0": [0, 0, 0], "9,0": [0, 0, 0]}, "edges": {"right": 9, "left": -8},
            "restored": True}
    scan.update(changes)
    return scan


def test_judge_wants_both_edges_of_the_scanned_eye():
    case = dict(logic.zero_case("nominal", "ideal"), scan=True)
    assert logic.judge(case, clean_result(scan=scan_result())) == []
    assert logic.judge(case, clean_result(scan=scan_result(edges={"right": 9})))
    assert logic.judge(case, clean_result(scan=scan_result(edges={"left": -8})))
    assert logic.judge(case, clean_result(scan=scan_result(errors={"0,0": 3, "9,0": 14, "-8,0": 40})))
    assert logic.judge(case, clean_result(scan=scan_result(errors={"9,0": 14, "-8,0": 40})))
    assert logic.judge(case, clean_result(scan=scan_result(other_slices={"9,0": [0, 2, 0]})))
    assert logic.judge(case, clean_result(scan=scan_result(restored=False)))
    assert logic.judge(case, clean_result())


def residual_link(skew_ps=(0, 0, 0, 0)):
    from model.link import Link
    from model.params import Parameters

    return Link(Parameters.ideal(), skew_ps=skew_ps)


@pytest.mark.parametrize("skews, expected", [((0.0, 1.0, 0.0, -0.5), 1.5), ((-0.5, 0.0, 1.0, 0.0), 1.5),
                                             ((0.0, 0.0, 0.0, 0.0), 0.0)])
def test_slice_residuals_skew_is_the_spread_of_the_instants(skews, expected):
    from logic_tb.harness import slice_residuals
    from model.link import Codes

    link = residual_link(skews)
    codes = Codes(pi=[0, 16, 32, 48], trim=[32] * 4, dac=[0] * 4)
    assert slice_residuals(link.params, link, codes, [0.0] * 4)[1] == pytest.approx(expected, abs=1e-9)

    # four trim codes of 0.5 ps later on slice 2, and the nominal UI spacing of the PI codes taken out
    codes = Codes(pi=[0, 16, 32, 48], trim=[32, 32, 36, 32], dac=[0] * 4)
    spread = np.array(skews) + [0, 0, 2.0, 0]
    assert slice_residuals(link.params, link, codes, [0.0] * 4)[1] == pytest.approx(spread.max() - spread.min())


def test_slice_residuals_offset_against_the_reference():
    from logic_tb.harness import slice_residuals
    from model.link import Codes

    link = residual_link()
    codes = Codes(pi=[0, 16, 32, 48], trim=[32] * 4, dac=[0, 5, 0, 0])
    assert slice_residuals(link.params, link, codes, [0.0, 0.0, -3.0, 0.0])[0] == pytest.approx(7.5)
    assert slice_residuals(link.params, link, codes, [0.0, 0.0, -9.0, 0.0])[0] == pytest.approx(9.0)
    link.params.reference = 2e-3
    assert slice_residuals(link.params, link, codes, [0.0] * 4)[0] == pytest.approx(5.5)
    codes = Codes(pi=[0, 16, 32, 48], trim=[32] * 4, dac=[0, 0x25, 0, 0])
    assert slice_residuals(link.params, link, codes, [0.0] * 4)[0] == pytest.approx(9.5)


def test_slice_residuals_refuse_a_missing_instant():
    from logic_tb.harness import slice_residuals
    from model.link import Codes

    class Broken:
        def sampling_instants(self, codes, cycle):
            return np.array([0.0, 62.5e-12, np.nan, 187.5e-12])

    link = residual_link()
    codes = Codes(pi=[0, 16, 32, 48], trim=[32] * 4, dac=[0] * 4)
    with pytest.raises(ValueError):
        slice_residuals(link.params, Broken(), codes, [0.0] * 4)


def test_judge_wants_the_expected_flag():
    case = dict(logic.zero_case("offset_beyond_range", "ideal"), expect="step=OFFSET dq=5 slice=2")
    assert logic.judge(case, clean_result(flag="step=OFFSET dq=5 slice=2")) == []
    assert logic.judge(case, clean_result(flag="step=OFFSET dq=5 slice=1"))
    assert logic.judge(case, clean_result())


def test_eye_map_lines_and_a_short_row():
    from logic_tb.scan import map_lines

    eye_map = {"pi_offsets": [-1, 0, 1], "dac_offsets": [-8, 0], "errors": [[12, 0, 3], [30, 0, 0]]}
    lines = map_lines(eye_map)
    assert lines[0].split()[-3:] == ["-1", "+0", "+1"]
    assert lines[1].split() == ["-8", "12", "0", "3"]
    assert lines[2].split() == ["+0", "30", "0", "0"]
    eye_map["errors"][1] = [30, 0]
    with pytest.raises(ValueError):
        map_lines(eye_map)


def fifo_run(image, phase_ps, stretch_ps):
    """Figures of the receive FIFO testbench at one rx_clk phase and one clk_core stretch."""
    import re
    import subprocess

    run = subprocess.run(["vvp", "-n", str(image), f"+phase_ps={phase_ps}", f"+stretch_ps={stretch_ps}"],
                         capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(fifo_\w+) = (\d+)$", run.stdout, re.M))
    assert set(figures) == {"fifo_phase_ps", "fifo_stretch_ps", "fifo_words", "fifo_breaks", "fifo_error"}, run.stdout
    assert int(figures["fifo_phase_ps"]) == phase_ps and int(figures["fifo_stretch_ps"]) == stretch_ps
    return {name: int(figure) for name, figure in figures.items()}


@pytest.fixture(scope="module")
def fifo_image(tmp_path_factory):
    import subprocess

    image = tmp_path_factory.mktemp("fifo") / "fifo.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "almeye_rx_word_tb", "-o", str(image),
                    str(ROOT / "rtl" / "almeye_rx_word.sv"), str(ROOT / "logic_tb" / "tb_rx_word.sv")],
                   capture_output=True, text=True, check=True)
    return image


@pytest.mark.parametrize("phase_ps", [0, 250, 999, 1000, 1500, 1999])
def test_fifo_keeps_every_word_at_every_phase(fifo_image, phase_ps):
    for stretch_ps in (0, 1000):
        figures = fifo_run(fifo_image, phase_ps, stretch_ps)
        assert figures["fifo_words"] >= 230
        assert figures["fifo_breaks"] == 0 and figures["fifo_error"] == 0

    # a slip of two core cycles must be seen
    figures = fifo_run(fifo_image, phase_ps, 4000)
    assert figures["fifo_breaks"] > 0 and figures["fifo_error"] == 1


def test_fifo_testbench_wants_a_phase(fifo_image):
    import subprocess

    run = subprocess.run(["vvp", "-n", str(fifo_image)], capture_output=True, text=True)
    assert "fifo_words" not in run.stdout
