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


def clean_modes():
    return monitored([(0, 0, 0, 0, 0), (0, 0, 0, 1, 1), (0, 0, 0xFF, 1, 1), (0, 0, 0, 1, 2), (0xFF, 0, 0, 1, 2),
                      (0xFF, 0, 0, 0, 0)]).summary()


def clean_result(**changes):
    result = dict(planted(None), gray_violations=0, register_codes_match=True, dac_kept=True,
                  data={"words": 64, "misses": 0, "locked": True}, offset_after_mv=[0.5] * 8,
                  skew_after_ps=[0.5] * 8, trace=[], fifo_errors=0, modes=clean_modes(),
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
    scan = {"dq": 2, "slice": 1, "errors": {"0,0": 0, "5,0": 0, "8,0": 14, "-5,0": 0, "-8,0": 40, "0,15": 0},
            "other_slices": {"0,0": [0, 0, 0], "8,0": [0, 0, 0]}, "edges": {"right": 8, "left": -8},
            "restored": True, "refused_while_running": True, "valid_while_moved": 0, "points_without_low": [],
            "valid_after": True,
            "model_errors": {"8": 30, "-8": 12}, "outside": [8, -8],
            "refusal": {"pi_offset": 10, "pslverr": True, "fields_kept": True, "result_kept": True,
                        "codes_still": True, "rd_valid_kept": True}}
    scan.update(changes)
    return scan


def test_judge_of_the_eye_scan_within_eight_codes():
    case = dict(logic.zero_case("nominal", "ideal"), scan=True)
    assert logic.judge(case, clean_result(scan=scan_result())) == []
    assert logic.judge(case, clean_result(scan=scan_result(refused_while_running=False)))
    assert logic.judge(case, clean_result(scan=scan_result(valid_while_moved=1)))

    # an eye wider than the reach finds no edge, which passes where the model agrees
    wide = scan_result(errors={"0,0": 0, "8,0": 0, "-8,0": 40}, edges={"left": -8}, outside=[-8])
    assert logic.judge(case, clean_result(scan=wide)) == []
    assert logic.judge(case, clean_result(scan=scan_result(errors={"0,0": 0, "8,0": 0, "-8,0": 40})))
    assert logic.judge(case, clean_result(scan=scan_result(errors={"0,0": 0, "8,0": 14, "-8,0": 0})))
    assert logic.judge(case, clean_result(scan=scan_result(errors={"0,0": 3, "8,0": 14, "-8,0": 40})))
    assert logic.judge(case, clean_result(scan=scan_result(errors={"8,0": 14, "-8,0": 40})))
    assert logic.judge(case, clean_result(scan=scan_result(errors={"0,0": 0, "8,0": 14, "-10,0": 40})))
    assert logic.judge(case, clean_result(scan=scan_result(edges={"right": 10})))
    assert logic.judge(case, clean_result(scan=scan_result(other_slices={"8,0": [0, 2, 0]})))
    assert logic.judge(case, clean_result(scan=scan_result(restored=False)))
    assert logic.judge(case, clean_result(scan=scan_result(valid_while_moved=1)))
    assert logic.judge(case, clean_result(scan=scan_result(points_without_low=["8,0"])))
    assert logic.judge(case, clean_result(scan=scan_result(valid_after=False)))
    assert logic.judge(case, clean_result())


@pytest.mark.parametrize("field", ["pslverr", "fields_kept", "result_kept", "codes_still", "rd_valid_kept"])
def test_judge_wants_the_wide_scan_point_refused(field):
    case = dict(logic.zero_case("nominal", "ideal"), scan=True)
    scan = scan_result()
    scan["refusal"] = dict(scan["refusal"], **{field: False})
    assert logic.judge(case, clean_result(scan=scan))
    del scan["refusal"]
    assert logic.judge(case, clean_result(scan=scan))


def test_scan_control_packs_signed_offsets():
    from logic_tb.harness import scan_control

    assert scan_control(2, 1, 8, 0) == 0x0815
    assert scan_control(2, 1, -8, 0) == 0x1815
    assert scan_control(0, 0, 10, -1) == 0x1F0A01
    assert scan_control(7, 3, -1, 15) == 0x0F1F3F


@pytest.mark.parametrize("common, expected", [(0, {8: 65, -8: 0}), (8, {8: 0, -8: 65})])
def test_model_point_errors_on_the_ideal_link(common, expected):
    from logic_tb.harness import model_point_errors
    from model.params import Parameters

    # noiseless edges cross at mid-swing, so a slice is wrong exactly when it samples past the crossing, and then
    # at every transition of its PRBS7 bits (65 of 128 decisions)
    codes = {"pi": [common + 16 * n for n in range(4)], "trim": [32] * 4, "dac": [0] * 4}
    assert model_point_errors(Parameters.ideal(), codes, 1, (8, -8)) == expected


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


# modes
READ, WRITE, CAL, OFF = (0xFF, 0, 0), (0, 0xFF, 0), (0, 0, 0xFF), (0, 0, 0)


def monitored(samples):
    """A mode monitor fed (odt_en, tx_en, cal_en, busy, step) once a core cycle."""
    from logic_tb.modes import ModeMonitor

    monitor = ModeMonitor()
    for cycle, (odt, tx, cal, busy, step) in enumerate(samples):
        monitor.sample(cycle, odt, tx, cal, busy, step)
    return monitor


def test_modes_of_a_clean_training_and_both_turnarounds():
    samples = [(*OFF, 0, 0), (*OFF, 1, 1), (*CAL, 1, 1), (*CAL, 1, 1), (*OFF, 1, 2), (*READ, 1, 2), (*READ, 1, 6),
               (*READ, 0, 0), (*OFF, 0, 0), (*WRITE, 0, 0), (*WRITE, 0, 0), (*OFF, 0, 0), (*READ, 0, 0)]
    monitor = monitored(samples)
    assert monitor.summary()["total"] == 0
    assert monitor.turnarounds() == ["cal>read", "read>write", "write>read"]
    assert monitor.turnarounds(since=4) == ["read>write", "write>read"]
    assert monitor.turnarounds(since=6) == ["write>read"]
    assert [mode for _, mode in monitor.changes] == ["off", "cal", "off", "read", "off", "write", "off", "read"]


@pytest.mark.parametrize("samples, kind", [
    ([(*READ, 0, 0), (*WRITE, 0, 0)], "no_off_between"),
    ([(*WRITE, 0, 0), (*READ, 0, 0)], "no_off_between"),
    ([(*CAL, 1, 1), (*READ, 1, 2)], "no_off_between"),
    ([(0xFF, 0xFF, 0, 0, 0)], "not_a_row"),
    ([(0xFF, 0, 0xFF, 1, 1)], "not_a_row"),
    ([(0x7F, 0, 0, 0, 0)], "dq_disagree"),
    ([(0, 0x80, 0, 0, 0)], "dq_disagree"),
    ([(*WRITE, 1, 3)], "tx_while_busy"),
    ([(*CAL, 1, 2)], "cal_outside_step1"),
    ([(*CAL, 0, 0)], "cal_outside_step1"),
    ([(*CAL, 0, 6)], "cal_outside_step1"),
    ([(*READ, 1, 1)], "step_mode"),
])
def test_modes_count_each_violation(samples, kind):
    summary = monitored(samples).summary()
    assert summary["violations"][kind] == 1
    assert summary["total"] >= 1
    assert kind in summary["first"]


@pytest.mark.parametrize("cal, driving, count", [(0xFF, True, 1), (0xFF, False, 0), (0, True, 0)])
def test_modes_count_the_dram_driving_against_the_cal_switch(cal, driving, count):
    from logic_tb.modes import ModeMonitor

    monitor = ModeMonitor()
    monitor.sample(0, 0, 0, cal, 1, 1)
    monitor.line(0, cal, driving)
    assert monitor.summary()["violations"]["dram_while_cal"] == count


def test_dram_drives_anything_but_hiz():
    from logic_tb.dram import CLK1010, HIZ, Dram

    dram = Dram()
    assert not dram.driving()
    dram.pattern = CLK1010
    assert dram.driving()
    dram.pattern = HIZ
    dram.data = True
    assert dram.driving()


def test_cal_en_after_step_1_counts_once():
    summary = monitored([(*CAL, 1, 1), (*CAL, 1, 2)]).summary()
    assert summary["total"] == 1 and summary["violations"]["cal_outside_step1"] == 1


def test_judge_misses_a_case_with_a_mode_violation():
    case = logic.zero_case("step_timeout", "ideal")
    case["expect"] = "step=OFFSET dq=15 slice=7"
    flagged = clean_result(flag=case["expect"])
    assert logic.judge(case, flagged) == []
    modes = monitored([(*READ, 0, 0), (*WRITE, 0, 0)]).summary()
    misses = logic.judge(case, clean_result(flag=case["expect"], modes=modes))
    assert misses and "no_off_between 1" in misses[0]
    assert logic.judge(case, clean_result(flag=case["expect"], modes=None))
    assert logic.judge(case, clean_result(flag=case["expect"], modes=dict(modes, total=0, cycles=0)))


@pytest.mark.parametrize("last, passes", [("read", True), ("cal", False), ("off", False), ("write", False)])
def test_judge_wants_read_mode_after_a_flag(last, passes):
    case = dict(logic.zero_case("step_timeout", "ideal"), expect="step=OFFSET dq=15 slice=7")
    result = clean_result(flag=case["expect"], modes=dict(clean_modes(), last=last))
    assert (logic.judge(case, result) == []) == passes


def turnaround_result(**changes):
    turnaround = {"read": [1, 0, 0], "write": [0, 1, 0], "read_again": [1, 0, 0],
                  "turnarounds": ["read>write", "write>read"]}
    turnaround.update(changes)
    return turnaround


@pytest.mark.parametrize("changes", [{"write": [1, 1, 0]}, {"write": [1, 0, 0]}, {"read": [0, 1, 0]},
                                     {"read_again": [0, 1, 0]}, {"read": [1, 0, 1]},
                                     {"turnarounds": ["read>write"]}, {"turnarounds": ["write>read"]}])
def test_judge_wants_the_read_and_write_rows_after_training(changes):
    case = dict(logic.zero_case("nominal", "ideal"), turnaround=True)
    assert logic.judge(case, clean_result(turnaround=turnaround_result())) == []
    assert logic.judge(case, clean_result(turnaround=turnaround_result(**changes)))
    assert logic.judge(case, clean_result())


# abort and retry
def retry_codes(dac=0, trim=32, pi_start=0):
    return [{"pi": [pi_start + 16 * n for n in range(4)], "trim": [trim] * 4, "dac": [dac] * 4, "drv": 10}] * 8


def retried(**changes):
    trace = [[0.0, "idle"], [0.1, "offset"], [1.2, "coarse"], [2.0, "skew"], [2.4, "offset"], [3.5, "coarse"],
             [4.3, "skew"], [5.5, "centre"], [6.0, "align"], [6.7, "check"], [7.4, "idle"]]
    retry = {"flag": "step=SKEW dq=3 slice=2", "trace_index": 4, "step1_codes": retry_codes(),
             "before_step2_codes": retry_codes(dac=5, trim=32), "start_us": 2.4, "step1_us": 2.41,
             "control": 0x12, "start_enables": [0, 1, 0], "end_enables": [0, 1, 0]}
    retry.update(changes)
    return clean_result(trace=trace, retry=retry)


def test_judge_of_a_retry_after_a_skew_flag(tmp_path):
    from model.params import Parameters

    case = next(case for case in logic.cases("ideal", Parameters.ideal(), tmp_path) if case["name"] == "abort_retry")
    assert case["registers"] == {"0x014": logic.SHORT_TRIM_LIMITS}
    assert (logic.SHORT_TRIM_LIMITS >> 8) & 0xFF == 1 and (logic.DEFAULT_LIMITS >> 8) & 0xFF == 40
    assert case["retry"] == {"0x014": logic.DEFAULT_LIMITS}
    assert logic.judge(case, retried()) == []
    assert logic.judge(case, retried(flag="step=OFFSET dq=15 slice=7"))
    assert logic.judge(case, retried(flag=None))
    assert logic.judge(case, retried(trace_index=5))
    assert logic.judge(case, retried(step1_codes=retry_codes(dac=1)))
    assert logic.judge(case, retried(step1_codes=retry_codes(trim=33)))
    assert logic.judge(case, retried(step1_codes=None))
    assert logic.judge(case, retried(before_step2_codes=retry_codes(pi_start=1)))
    assert logic.judge(case, retried(before_step2_codes=None))
    assert case["retry_control"] == 0x12
    assert logic.judge(case, retried(end_enables=[1, 0, 0]))
    assert logic.judge(case, retried(end_enables=None))
    assert logic.judge(case, retried(start_enables=[1, 0, 0]))
    assert logic.judge(case, retried(control=0x02))
    assert logic.judge(case, retried(control=0x02, start_enables=[1, 0, 0], end_enables=[1, 0, 0])) == []
    assert logic.judge(case, clean_result())

    # a retry that itself ends with a flag misses as any case does
    assert logic.judge(case, dict(retried(), flag="step=SKEW dq=0 slice=0"))


# inputs of the bench
def test_the_committed_parameters_name_their_generator():
    from logic_tb.params_file import PARAMS_FILE, load_block_parameters

    params = load_block_parameters(PARAMS_FILE)
    assert "tools/model_params.py" in params.notes["generated_by"]
    assert logic.load_parameters()[0] == str(PARAMS_FILE)


def test_model_params_tool_writes_the_generator():
    text = (ROOT / "tools" / "model_params.py").read_text()
    assert 'found.notes["generated_by"] = f"python3 tools/model_params.py' in text


def params_copy(tmp_path, change):
    import json

    from logic_tb.params_file import PARAMS_FILE

    data = json.loads(PARAMS_FILE.read_text())
    change(data)
    path = tmp_path / "model_params_tt.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [lambda data: data["notes"].pop("generated_by"),
                                    lambda data: data["notes"].update(generated_by="a text editor"),
                                    lambda data: data.update(notes=[])])
def test_parameters_without_their_generator_are_refused(tmp_path, change):
    from logic_tb.params_file import load_block_parameters
    from model.params import ParameterError

    with pytest.raises(ParameterError, match="generator"):
        load_block_parameters(params_copy(tmp_path, change))


def test_missing_or_garbled_parameters_stop_the_bench(tmp_path, monkeypatch, capsys):
    from logic_tb.params_file import load_block_parameters
    from model.params import ParameterError

    missing = tmp_path / "missing.json"
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "dt": ')
    short = params_copy(tmp_path, lambda data: data.pop("rise"))
    for path in (missing, garbled, short):
        with pytest.raises(ParameterError):
            load_block_parameters(path)
        with pytest.raises(ParameterError):
            logic.load_parameters(path)

    # the bench stops before any case runs
    def no_cases(*arguments, **keywords):
        raise AssertionError("cases ran without parameters")

    monkeypatch.setattr(logic, "run_cases", no_cases)
    monkeypatch.setattr(logic, "load_parameters", lambda: logic.load_block_parameters(garbled))
    monkeypatch.setattr(sys, "argv", ["logic.py", "--folder", str(tmp_path / "run")])
    assert logic.main() == 1
    assert "can't be loaded" in capsys.readouterr().out


# the lane's enables from the logic
def trained_run(enables):
    codes = [{"pi": [3, 19, 35, 51], "trim": [30, 31, 32, 33], "dac": [0, 1, 33, 2], "drv": 10}] * 8
    turnaround = None if enables is None else dict(enables, read_again=enables["read"], turnarounds=[])
    return {"name": "train", "flag": None, "training_us": 6.5, "codes": codes, "trace": [[0.0, "idle"]],
            "offset_after_mv": [1.0] * 8, "skew_after_ps": [0.5] * 8, "turnaround": turnaround}


def test_train_returns_the_enables_of_dq0(tmp_path, monkeypatch):
    from logic_tb import train as training

    cases = []
    monkeypatch.setattr(training, "build", lambda folder: None)
    monkeypatch.setattr(training, "run_group", lambda folder, name, group: cases.extend(group) or
                        [trained_run({"read": [1, 0, 0], "write": [0, 1, 0]})])
    result = training.train("ideal", tmp_path)
    assert cases[0]["turnaround"] is True
    assert result["enables"] == {"read": [1, 0, 0], "write": [0, 1, 0]}

    # no enables after a flag
    monkeypatch.setattr(training, "run_group", lambda folder, name, group: [
        dict(trained_run({"read": [1, 0, 0], "write": [0, 1, 0]}), flag="step=SKEW dq=0 slice=1")])
    assert training.train("ideal", tmp_path)["enables"] is None


def lane_module():
    sys.path.insert(0, str(ROOT / "offchip"))
    import lane

    return lane


def test_lane_takes_its_enables_from_training(tmp_path, monkeypatch):
    from logic_tb import train as training

    lane = lane_module()
    monkeypatch.setattr(training, "build", lambda folder: None)
    monkeypatch.setattr(training, "run_group", lambda folder, name, group: [
        trained_run({"read": [1, 0, 0], "write": [0, 1, 0]})])
    codes, drv, training_us, enables = lane.train_on_model("params.json", tmp_path)
    assert codes.pi == [3, 19, 35, 51] and training_us == 6.5
    assert enables == {"read": (1, 0, 0), "write": (0, 1, 0)}
    assert lane.enable_levels(enables["read"], 0.7) == {"odt_en": 0.7, "tx_en": 0.0, "cal_en": 0.0}
    assert lane.enable_levels(enables["write"], 0.7) == {"odt_en": 0.0, "tx_en": 0.7, "cal_en": 0.0}


@pytest.mark.parametrize("enables", [{"read": [1, 1, 0], "write": [0, 1, 0]},
                                     {"read": [1, 0, 0], "write": [1, 1, 0]},
                                     {"read": [0, 1, 0], "write": [1, 0, 0]},
                                     {"read": [1, 0, 0], "write": [0, 1, 1]},
                                     {"read": [1, 0, 0]}, {"read": [1, 0], "write": [0, 1, 0]},
                                     {"read": "1,0,0", "write": [0, 1, 0]}, None])
def test_lane_fails_on_enables_outside_the_modes_table(tmp_path, monkeypatch, enables):
    from logic_tb import train as training

    lane = lane_module()
    monkeypatch.setattr(training, "build", lambda folder: None)
    monkeypatch.setattr(training, "run_group", lambda folder, name, group: [trained_run(enables)])
    with pytest.raises(lane.LaneError):
        lane.train_on_model("params.json", tmp_path)
