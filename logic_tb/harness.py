"""cocotb harness: the byte logic trained on the link model"""

import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, ReadOnly, ReadWrite, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from logic_tb.codes import DQS, SLICES, TRACE_NAMES, bit_shift, flag_text, gray_steps, slice_codes  # noqa: E402
from logic_tb.dram import Dram  # noqa: E402
from logic_tb.modes import ModeMonitor  # noqa: E402
from model.params import dac_signed  # noqa: E402

CORE_PS = 2000
RX_PS = 500
UI_PS = 62.5
ALL_ONES = (1 << 64) - 1
SCAN_REACH = 8
SETTLE_CYCLES = 16  # TIMING.settle at reset, which covers the data path from the codes to rd_word
SETTLED_CYCLES = 8


def load_model(case):
    """Parameters of each DQ and one Link per DQ for a case. The case names one parameters file for the byte,
    or a list of one file per DQ."""
    from model.link import Codes, Link
    from model.params import Parameters

    names = case["params"] if isinstance(case["params"], list) else [case["params"]] * DQS
    if len(names) != DQS:
        raise ValueError(f"a case needs one parameters file or {DQS}, not {len(names)}")
    loaded = {name: Parameters.ideal() if name == "ideal" else Parameters.load(name) for name in set(names)}
    params = [loaded[name] for name in names]
    links = [Link(params[dq], seed=case["seed"] * 100 + dq, delay_ps=case["delay_ps"][dq],
                  offset_mv=case["offset_mv"][dq], skew_ps=case["skew_ps"][dq]) for dq in range(DQS)]
    return params, links, Codes


def link_group(links):
    """The DQ's links as one group, or None where their responses differ in length and each steps alone."""
    from model.link import LinkGroup

    try:
        return LinkGroup(links)
    except ValueError:
        return None


def value(signal):
    """Unsigned value of a signal, which fails on any x or z bit."""
    level = signal.value
    return int(level.to_unsigned()) if hasattr(level, "to_unsigned") else int(level)


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.params, self.links, self.Codes = load_model(case)
        self.shift = bit_shift(type(self.links[0]).SLICE_OF_BIT)
        self.previous_bits = np.zeros((DQS, 8), dtype=np.int8)
        self.group = link_group(self.links)
        self.buses = None
        self.dram = Dram(answers=case.get("dram_answers", True), start_words=case.get("dram_start_words", 0))
        self.codes = None
        self.model_codes = None
        self.cal_en = [False] * DQS
        self.gray = None
        self.gray_violations = 0
        self.core_cycles = 0
        self.release_ps = None
        self.core_start_ps = None
        self.trace = []
        self.code_trace = [] if case.get("code_trace") else None
        self.traced_codes = [None] * DQS
        self.step_now = None
        self.offset_codes = None
        self.pi_at_step = {}
        self.pi_moved = {}
        self.ended = False
        self.modes = ModeMonitor()
        self.previous_codes = None
        self.retry = None
        self.scan_watch = None
        self.armed = True

    # stimulus
    def set_codes(self, gray):
        """Take the code outputs, decoding them again only where a bus moved."""
        dut = self.dut
        buses = (gray, value(dut.trim_code), value(dut.dac_code), value(dut.drv_code))
        if buses != self.buses:
            self.buses = buses
            self.codes = slice_codes(*buses)
            self.model_codes = [self.Codes(pi=c["pi"], trim=c["trim"], dac=c["dac"]) for c in self.codes]
        cal = value(dut.cal_en)
        self.cal_en = [bool((cal >> dq) & 1) for dq in range(DQS)]

    async def receive(self):
        """Call the model once per 2 GHz receive cycle for all eight DQ."""
        dut = self.dut
        while True:
            await FallingEdge(dut.rx_clock)
            if self.model_codes is None:
                continue

            # A falling edge of clk_core comes with every fourth receive edge. Its handshake and the checks may move
            # the DRAM in that edge, so the bits wait for ReadWrite, after every coroutine woken by the edge.
            if (cocotb.utils.get_sim_time("ps") - self.core_start_ps) % CORE_PS == 0:
                await ReadWrite()
            sent = self.dram.launch()

            # the DRAM drives one pattern on every DQ, so the neighbours carry it too
            neighbours = None if sent is None else np.vstack([sent, sent])
            if self.group is None:
                bits = np.array([link.step(sent, self.model_codes[dq], self.cal_en[dq], neighbours)
                                 for dq, link in enumerate(self.links)])
            else:
                bits = self.group.step(sent, self.model_codes, self.cal_en, neighbours)
            if self.shift:
                ordered = np.concatenate([self.previous_bits[:, self.shift:], bits[:, :self.shift]], axis=1)
                self.previous_bits[:] = bits
            else:
                ordered = bits

            # rx_data is sampled a quarter cycle later, so it is written at once rather than in ReadWrite
            word = int.from_bytes(np.packbits(ordered, axis=1, bitorder="little").tobytes(), "little")
            dut.rx_data.value = Immediate(word)

    async def core(self):
        """Read the codes once per core cycle, answer the pattern handshake and follow the steps."""
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            self.core_cycles += 1
            gray = value(dut.pi_gray)
            if self.gray is not None and gray_steps(self.gray, gray) > 1:
                self.gray_violations += 1
            self.gray = gray
            self.previous_codes = self.codes
            self.set_codes(gray)
            step = value(dut.byte_logic.step_now)
            busy = value(dut.byte_logic.busy)
            cal = value(dut.cal_en)
            self.modes.sample(self.core_cycles, value(dut.odt_en), value(dut.tx_en), cal, busy, step)
            self.modes.line(self.core_cycles, cal, self.dram.driving())
            if self.retry is not None:
                self.follow_retry(step, cal)
            if self.scan_watch is not None:
                self.follow_scan(gray)
            boundary = step != self.step_now
            if boundary:
                if self.step_now == 1:
                    self.offset_codes = [list(c["dac"]) for c in self.codes]
                self.pi_at_step[TRACE_NAMES.get(step, f"step{step}")] = [c["pi"][0] for c in self.codes]
                self.trace.append((round(self.now_us(), 4), TRACE_NAMES.get(step, f"step{step}")))
                self.step_now = step
            if self.code_trace is not None and not self.ended:
                self.note_codes(TRACE_NAMES.get(step, f"step{step}"), boundary)

            # note every DQ whose common PI code moves within a step
            name = TRACE_NAMES.get(step, f"step{step}")
            moved = [dq for dq in range(DQS) if self.codes[dq]["pi"][0] != self.pi_at_step[name][dq]]
            if moved:
                self.pi_moved[name] = sorted(set(self.pi_moved.get(name, [])) | set(moved))
            if self.armed and (value(dut.train_done) or value(dut.train_flag)):
                self.ended = True
            req, sel = value(dut.pattern_req), value(dut.pattern_sel)
            await FallingEdge(dut.clk_core)
            dut.pattern_ack.value = self.dram.handshake(req, sel)

    def note_codes(self, step_name, boundary):
        """Add a row of (time_us, step, dq, common PI code, four signed DAC codes, four trim codes) for every DQ
        whose codes moved since its last row, and for every DQ at a step boundary."""
        instant = round(self.now_us(), 4)
        for dq, codes in enumerate(self.codes):
            row = [codes["pi"][0], *(dac_signed(code) for code in codes["dac"]), *codes["trim"]]
            if boundary or row != self.traced_codes[dq]:
                self.code_trace.append([instant, step_name, dq, *row])
                self.traced_codes[dq] = row

    def follow_retry(self, step, cal):
        """Codes of a retry at its first core cycle of step 1, when cal_en first rises, and in the last core
        cycle before step 2."""
        retry = self.retry
        if step == 1 and "step1_codes" not in retry:
            retry["step1_codes"] = self.codes
            retry["step1_us"] = round(self.now_us(), 4)
        if cal and "cal_codes" not in retry:
            retry["cal_codes"] = self.codes
        if step == 2 and self.step_now == 1 and "before_step2_codes" not in retry:
            retry["before_step2_codes"] = self.previous_codes

    def follow_scan(self, gray):
        """Count the core cycles in which rd_valid is low, and those in which it is high with moved codes or
        within SETTLE_CYCLES of them, while the bits decided at the moved codes are still in the data path."""
        watch = self.scan_watch
        valid = value(self.dut.rd_valid)
        if gray != watch["trained"] or value(self.dut.dac_code) != watch["trained_dac"]:
            watch["last_moved"] = self.core_cycles
        if valid and self.core_cycles - watch["last_moved"] <= SETTLE_CYCLES:
            watch["valid_while_moved"] += 1
            if len(watch["moved_at"]) < 16:
                watch["moved_at"].append(f"{watch['point']}+{self.core_cycles - watch['start']}")
        if not valid:
            watch["low_cycles"] += 1

    async def until_end(self, limit):
        while not self.ended and self.core_cycles < limit:
            await RisingEdge(self.dut.clk_core)

    async def restart(self, registers, control):
        """Write the registers, then CTRL with its start bit set, after a training has ended, and follow the
        retry from then on. Returns the first training's flag, its trace and the time of the start."""
        dut = self.dut
        await FallingEdge(dut.clk_core)
        first = {"flag": flag_text(await self.apb_read(0x008)) if value(dut.train_flag) else None,
                 "trace": list(self.trace)}
        for address, data in registers.items():
            await self.apb_write(int(address, 0), data)

        # enter the mode that CTRL asks for before the start, so that a start in write mode is seen
        await self.apb_write(0x000, control)
        first["start_enables"] = await self.settled_enables()

        # keep the old train_flag from ending the retry
        self.armed = False
        self.retry = {"trace_index": len(self.trace)}
        first["start_us"] = self.now_us()
        await self.apb_write(0x000, control | 1)
        for _ in range(50):
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            if not value(dut.train_flag) and not value(dut.train_done):
                break
        else:
            raise RuntimeError("train_flag and train_done did not clear within 50 core cycles of CTRL.start")
        await FallingEdge(dut.clk_core)
        self.ended = False
        self.armed = True
        return first

    async def settled_enables(self, limit=400):
        """DQ 0's (odt_en, tx_en, cal_en) once they have held for SETTLED_CYCLES core cycles."""
        dut = self.dut
        held, last = 0, None
        for _ in range(limit):
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            now = [value(dut.odt_en) & 1, value(dut.tx_en) & 1, value(dut.cal_en) & 1]
            held = held + 1 if now == last else 0
            last = now
            if held >= SETTLED_CYCLES:
                await FallingEdge(dut.clk_core)
                return now
        raise RuntimeError(f"the enables did not hold for {SETTLED_CYCLES} core cycles within {limit}")

    async def turnaround(self):
        """DQ 0's enables in read mode after training, in write mode once CTRL.write is set and in read mode
        once it is cleared, and the turnarounds that the mode check saw meanwhile."""
        since = len(self.modes.changes)
        read = await self.settled_enables()
        await self.apb_write(0x000, (1 << 4) | (1 << 1))
        write = await self.settled_enables()
        await self.apb_write(0x000, 1 << 1)
        read_again = await self.settled_enables()
        return {"read": read, "write": write, "read_again": read_again,
                "turnarounds": self.modes.turnarounds(since)}

    async def write_idle(self, cycles=80):
        """tx_data and tx_rst at every tx_clk cycle from reset release on."""
        samples = []
        for _ in range(cycles):
            await RisingEdge(self.dut.tx_clk)
            await ReadOnly()
            samples.append((value(self.dut.tx_rst), value(self.dut.tx_data)))
        return samples

    def now_us(self):
        return (cocotb.utils.get_sim_time("ps") - self.release_ps) * 1e-6

    # register access
    async def apb_read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_core)
        dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
        await FallingEdge(dut.clk_core)
        dut.penable.value = 1
        await RisingEdge(dut.clk_core)
        await ReadOnly()
        data, error = value(dut.prdata), value(dut.pslverr)
        await FallingEdge(dut.clk_core)
        dut.psel.value, dut.penable.value = 0, 0
        if error:
            raise RuntimeError(f"APB read of {address:#05x} returned pslverr")
        return data

    async def apb_write(self, address, data, refusal_expected=False):
        """One APB write. Returns whether it answered pslverr, which raises unless a refusal is expected."""
        dut = self.dut
        await FallingEdge(dut.clk_core)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = address, data
        await FallingEdge(dut.clk_core)
        dut.penable.value = 1
        await RisingEdge(dut.clk_core)
        await ReadOnly()
        error = value(dut.pslverr)
        await FallingEdge(dut.clk_core)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
        if error and not refusal_expected:
            raise RuntimeError(f"APB write of {address:#05x} returned pslverr")
        return bool(error)

    async def point_result(self, limit=400):
        """SCAN_RESULT once its bit 16 shows a point ended, or None after `limit` reads."""
        for _ in range(limit):
            result = await self.apb_read(0x028)
            if result >> 16 & 1:
                return result
        return None

    async def scan_point(self, dq, slice_index, pi_offset, dac_offset, limit=400):
        """Errors of one eye-scan point, read from SCAN_RESULT."""
        await self.apb_write(0x024, scan_control(dq, slice_index, pi_offset, dac_offset))
        result = await self.point_result(limit)
        if result is None:
            raise RuntimeError(f"eye-scan point ({pi_offset}, {dac_offset}) did not end within {limit} reads")
        return result & 0xFFFF

    async def scan_check(self, dq=2, slice_index=1, first=5, refused_offset=10):
        """Errors of one slice at its trained codes, at PI offsets from +-first to +-SCAN_REACH (the edge on each
        side is the first offset that counts errors) and at a DAC offset, with PRBS7 from the DRAM. Also whether
        a point beyond SCAN_REACH is refused, whether rd_valid is low while a point runs, whether the codes came
        back, and the errors of the noiseless model at +-SCAN_REACH. Each point asks the DRAM for PRBS7 itself."""
        dut = self.dut
        trained = self.gray
        self.scan_watch = watch = {"trained": trained, "trained_dac": value(dut.dac_code), "last_moved": -SETTLE_CYCLES - 1,
                                   "valid_while_moved": 0, "low_cycles": 0, "moved_at": [], "point": None,
                                   "start": self.core_cycles}
        points, others, edges, without_low = {}, {}, {}, []
        sweep = [(0, 0)] + [(side * offset, 0) for side in (1, -1) for offset in range(first, SCAN_REACH + 1)] + \
            [(0, 15)]
        for pi_offset, dac_offset in sweep:
            key = f"{pi_offset},{dac_offset}"
            low_before = watch["low_cycles"]
            watch["point"], watch["start"] = key, self.core_cycles
            points[key] = await self.scan_point(dq, slice_index, pi_offset, dac_offset)
            if watch["low_cycles"] == low_before:
                without_low.append(key)

            # the slices left at their codes must count no error of the moved one
            others[key] = [await self.apb_read(0x200 + 16 * dq + 4 * n) for n in range(SLICES) if n != slice_index]
            side = "right" if pi_offset > 0 else "left"
            if pi_offset and points[key] and side not in edges:
                edges[side] = pi_offset

        # a second point asked for while one runs must be refused, and the first must end as usual
        watch["point"], watch["start"] = f"{first},0 twice", self.core_cycles
        await self.apb_write(0x024, scan_control(dq, slice_index, first, 0))
        running_refused = await self.apb_write(0x024, scan_control(dq, slice_index, -first, 0), refusal_expected=True)
        await self.point_result()

        # a point beyond the reach must be refused and must not start
        control_before, result_before = await self.apb_read(0x024), await self.apb_read(0x028)
        refused = await self.apb_write(0x024, scan_control(dq, slice_index, refused_offset, 0), refusal_expected=True)
        still, valid_kept = True, True
        for _ in range(40):
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            still = still and value(dut.pi_gray) == trained
            valid_kept = valid_kept and bool(value(dut.rd_valid))
        await FallingEdge(dut.clk_core)
        control_after, result_after = await self.apb_read(0x024), await self.apb_read(0x028)
        watch["point"], watch["start"] = f"{refused_offset},0", self.core_cycles
        refusal = {"pi_offset": refused_offset, "pslverr": refused, "fields_kept": control_after == control_before,
                   "result_kept": result_after == result_before, "codes_still": still, "rd_valid_kept": valid_kept}

        # let a point that was not refused end before the codes are compared
        await self.point_result()
        for _ in range(20):
            await RisingEdge(dut.clk_core)
        await ReadOnly()
        restored = value(dut.pi_gray) == trained
        valid_after = bool(value(dut.rd_valid))
        await FallingEdge(dut.clk_core)
        self.scan_watch = None
        model = model_point_errors(self.params[dq], self.codes[dq], slice_index, (SCAN_REACH, -SCAN_REACH),
                                   self.case["delay_ps"][dq], self.case["offset_mv"][dq], self.case["skew_ps"][dq])
        return {"dq": dq, "slice": slice_index, "errors": points, "other_slices": others, "edges": edges,
                "restored": restored, "refusal": refusal, "refused_while_running": running_refused,
                "valid_while_moved": watch["valid_while_moved"],
                "valid_while_moved_at": watch["moved_at"],
                "points_without_low": without_low, "valid_after": valid_after,
                "model_errors": {str(offset): count for offset, count in model.items()},
                "outside": [offset for offset, count in model.items() if count]}

    async def eye_map(self, dq, slice_index, pi_offsets, dac_offsets):
        """Errors of one slice at every PI and DAC offset from its trained codes, with PRBS7 that each point asks
        the DRAM for."""
        rows = []
        for dac_offset in dac_offsets:
            rows.append([await self.scan_point(dq, slice_index, pi_offset, dac_offset) for pi_offset in pi_offsets])
            self.dut._log.info(f"eye map: DAC offset {dac_offset:+d} done")
        return {"dq": dq, "slice": slice_index, "pi_offsets": list(pi_offsets), "dac_offsets": list(dac_offsets),
                "errors": rows, "words": 16}

    async def collect_write(self, bits, cycles):
        """Append each DQ's tx_data bits, bit 0 first, for a number of tx_clk cycles."""
        for _ in range(cycles):
            await FallingEdge(self.dut.tx_clk)
            bus = value(self.dut.tx_data)
            for dq in range(DQS):
                bits[dq].extend((bus >> (8 * dq + k)) & 1 for k in range(8))

    async def write_check(self, dq=4, slice_index=0, pi_offset=SCAN_REACH):
        """Write PRBS7 while an eye-scan point moves one read PI code, and check every DQ's write bits."""
        model = model_point_errors(self.params[dq], self.codes[dq], slice_index, (pi_offset,),
                                   self.case["delay_ps"][dq], self.case["offset_mv"][dq], self.case["skew_ps"][dq])
        await self.apb_write(0x000, (1 << 4) | (1 << 2) | (1 << 1))
        for _ in range(8):
            await RisingEdge(self.dut.clk_core)
        bits = [[] for _ in range(DQS)]
        collector = cocotb.start_soon(self.collect_write(bits, 320))
        scanned = await self.scan_point(dq, slice_index, pi_offset, 0)
        await collector
        await self.apb_write(0x000, 1 << 1)
        tx_en = value(self.dut.tx_en)
        errors = [sum(b[k] != b[k - 6] ^ b[k - 7] for k in range(7, len(b))) for b in bits]
        return {"bits": len(bits[0]), "errors": errors, "same_on_every_dq": all(b == bits[0] for b in bits),
                "ones": sum(bits[0]), "scan_point": [dq, slice_index, pi_offset], "scan_errors": scanned,
                "scan_model_errors": model[pi_offset], "tx_en_after": tx_en}

    # checks after training
    async def data_check(self, words=64):
        """Send PRBS15 user words and check that every DQ returns the same word, in the order sent."""
        dut = self.dut
        self.dram.data = True
        for _ in range(48):
            await RisingEdge(dut.clk_core)
        first_index = self.dram.ui // 32 - 200
        lookup = {self.dram.data_word(index): index for index in range(max(first_index, 0), self.dram.ui // 32)}
        misses, expected = 0, None
        for _ in range(words):
            await RisingEdge(dut.clk_core)
            await ReadOnly()
            if not value(dut.rd_valid):
                misses += 1
                continue
            bus = value(dut.rd_word)
            received = [(bus >> (32 * dq)) & 0xFFFFFFFF for dq in range(DQS)]
            if expected is None:
                expected = lookup.get(received[0])
                if expected is None:
                    misses += 1
                    continue
            want = self.dram.data_word(expected)
            misses += sum(word != want for word in received)
            expected += 1
        self.dram.data = False
        return {"words": words, "misses": int(misses), "locked": expected is not None}

    def residuals(self):
        """Offset (mV) and skew (ps) of every slice at the trained codes, from the model."""
        figures = [slice_residuals(self.params[dq], link, self.model_codes[dq], self.case["offset_mv"][dq])
                   for dq, link in enumerate(self.links)]
        return [offset for offset, _ in figures], [skew for _, skew in figures]


def scan_control(dq, slice_index, pi_offset, dac_offset):
    """SCAN_CTRL with the start bit, both offsets as 5-bit two's complement."""
    return 1 | (dq << 1) | (slice_index << 4) | ((pi_offset & 0x1F) << 8) | ((dac_offset & 0x1F) << 16)


def model_point_errors(params, codes, slice_index, pi_offsets, delay_ps=0.0, offset_mv=(0.0,) * SLICES,
                       skew_ps=(0.0,) * SLICES, settle=24, cycles=64):
    """Errors of one slice on the noiseless model at each PI offset from its codes: its decisions that differ
    from its decisions at the codes themselves, over 2 * cycles decisions (a PRBS7 period of that slice)."""
    from logic_tb.dram import PRBS7
    from model.link import Codes, Link

    def decisions(offset):
        pi = list(codes["pi"])
        pi[slice_index] = (pi[slice_index] + offset) % 64
        link = Link(params, delay_ps=delay_ps, offset_mv=offset_mv, skew_ps=skew_ps, noise=0.0, jitter=0.0)
        moved = Codes(pi=pi, trim=list(codes["trim"]), dac=list(codes["dac"]))
        dram = Dram(latency=1)
        dram.pattern = PRBS7
        words = []
        for cycle in range(settle + cycles):
            sent = dram.launch()
            bits = link.step(sent, moved, False, np.vstack([sent, sent]))
            if cycle >= settle:
                words.append(bits)
        mine = np.array(Link.SLICE_OF_BIT) == slice_index
        return np.concatenate([word[mine] for word in words])

    reference = decisions(0)
    return {offset: int(np.sum(decisions(offset) != reference)) for offset in pi_offsets}


def slice_residuals(params, link, codes, extra_offset_mv):
    """Worst slice offset (mV) of one DQ against the line's level at VREF, and its skew (ps): the spread of the
    slices' sampling instants after the nominal UI spacing is taken out."""
    thresholds = [(params.threshold(n, codes.dac[n]) - params.reference) * 1e3 + extra_offset_mv[n]
                  for n in range(SLICES)]
    instants = link.sampling_instants(codes, 0) * 1e12
    if len(instants) != SLICES or not np.all(np.isfinite(instants)):
        raise ValueError(f"the model gave no sampling instant for every slice: {instants}")
    relative = [((instants[n] - instants[0] - n * UI_PS) + 125) % 250 - 125 for n in range(SLICES)]
    return max(abs(t) for t in thresholds), max(relative) - min(relative)


async def train_one(dut, case, rx_ready):
    """Reset the logic with clk_core still, train it on fresh links and write the case's result."""
    bench = Bench(dut, case)
    result = {"name": case["name"], "flag": None, "training_us": None, "codes": [], "trace": bench.trace}

    # hold clk_core still in reset
    dut.rst_n.value = 0
    dut.clk_core.value = 0
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "rx_data", "wr_word", "pattern_ack"):
        getattr(dut, name).value = 0
    if not rx_ready:
        Clock(dut.rx_clock, RX_PS, unit="ps", impl="gpi").start(start_high=False)
        await Timer(10125, unit="ps")
        Clock(dut.tx_clk, RX_PS, unit="ps", impl="gpi").start(start_high=False)
        await Timer(9875, unit="ps")
    else:
        await Timer(20000, unit="ps")

    # release the reset, then start the core clock
    dut.rst_n.value = 1
    bench.release_ps = cocotb.utils.get_sim_time("ps")
    await Timer(1000, unit="ps")
    bench.core_start_ps = cocotb.utils.get_sim_time("ps")
    tasks = [Clock(dut.clk_core, CORE_PS, unit="ps", impl="gpi").start(start_high=False),
             cocotb.start_soon(bench.core()), cocotb.start_soon(bench.receive())]
    idle_task = cocotb.start_soon(bench.write_idle())

    # register settings of the case, written while step 1 waits for the line
    for address, data in case.get("registers", {}).items():
        await bench.apb_write(int(address, 0), data)

    # train, limited by a count of core cycles
    limit = case.get("max_core_cycles", 20000)
    await bench.until_end(limit)
    start_us = 0.0

    # after a first training has ended, write the case's retry registers and start again
    if case.get("retry") is not None and bench.ended:
        control = case.get("retry_control", 1 << 1)
        first = await bench.restart(case["retry"], control)
        start_us = first["start_us"]
        result["retry"] = first
        await bench.until_end(limit)
    end_us = bench.now_us()

    # note the mode after the retry, then clear CTRL.write for the checks in read mode
    if result.get("retry") and bench.ended:
        result["retry"]["control"] = control
        result["retry"]["end_enables"] = await bench.settled_enables()
        if control & (1 << 4):
            await bench.apb_write(0x000, control & ~(1 << 4))
    await FallingEdge(dut.clk_core)
    if not bench.ended:
        result["flag"] = f"bench: training did not end within {limit} core cycles"
    else:
        flag = await bench.apb_read(0x008)
        train_time = await bench.apb_read(0x030)
        result["train_time_cycles"] = train_time
        if value(dut.train_flag):
            result["flag"] = flag_text(flag)
        elif not value(dut.train_done):
            result["flag"] = "bench: training ended with neither done nor flag"
        result["training_us"] = end_us - start_us

    # tx_data all ones while tx_rst is high and for one word (four tx_clk cycles) after it
    samples = await idle_task
    held = [data for reset, data in samples if reset]
    after = [data for reset, data in samples if not reset]
    ones_after = next((index for index, data in enumerate(after) if data != ALL_ONES), len(after))
    result["write_idle"] = {"cycles_in_reset": len(held), "all_ones_in_reset": all(d == ALL_ONES for d in held),
                            "all_ones_cycles_after": ones_after, "cycles_after": len(after)}

    # codes from the outputs and from the register map
    result["codes"] = bench.codes
    register_codes = []
    for dq in range(DQS):
        for n in range(SLICES):
            word = await bench.apb_read(0x100 + 16 * dq + 4 * n)
            register_codes.append((word & 0x3F, (word >> 8) & 0x3F, (word >> 16) & 0x3F))
    result["register_codes_match"] = all(
        register_codes[SLICES * dq + n] == (c["pi"][n], c["trim"][n], c["dac"][n])
        for dq, c in enumerate(bench.codes) for n in range(SLICES))
    result["align"] = [await bench.apb_read(0x300 + 4 * dq) for dq in range(DQS)]
    result["fifo_errors"] = (await bench.apb_read(0x004) >> 8) & 0xFF

    # R1 and R7
    result["offset_codes"] = bench.offset_codes
    result["dac_kept"] = bench.offset_codes is not None and \
        all(bench.offset_codes[dq] == bench.codes[dq]["dac"] for dq in range(DQS))
    result["gray_violations"] = bench.gray_violations
    if bench.retry is not None:
        result.setdefault("retry", {}).update(bench.retry)
    result["requests"] = bench.dram.requests
    result["pi_at_step"] = bench.pi_at_step
    result["pi_moved"] = bench.pi_moved
    if bench.code_trace is not None:
        result["code_trace"] = bench.code_trace
    if result["flag"] is None:
        result["data"] = await bench.data_check()
        if case.get("turnaround"):
            result["turnaround"] = await bench.turnaround()
        offsets, skews = bench.residuals()
        result["offset_after_mv"] = offsets
        result["skew_after_ps"] = skews
        if case.get("scan"):
            result["scan"] = await bench.scan_check()
        if case.get("write"):

            # scan at whichever of +-SCAN_REACH the model puts outside the eye, where the moved slice decides its
            # neighbour's bit and so is seen to count errors
            scan = result.get("scan", {"dq": 4, "slice": 0, "outside": []})
            offset = -SCAN_REACH if scan["outside"] == [-SCAN_REACH] else SCAN_REACH
            result["write"] = await bench.write_check(scan["dq"], scan["slice"], offset)
        if case.get("eye_map"):
            result["eye_map"] = await bench.eye_map(**case["eye_map"])
    result["modes"] = bench.modes.summary()
    Path(case["result"]).write_text(json.dumps(result, indent=1) + "\n")

    await FallingEdge(dut.clk_core)
    for task in tasks:
        task.cancel()


@cocotb.test()
async def train_cases(dut):
    """Every case of the list in ALMEYE_CASES, one after another in one simulation."""
    paths = json.loads(os.environ["ALMEYE_CASES"])
    for index, path in enumerate(paths):
        case = json.loads(Path(path).read_text())
        dut._log.info(f"case {case['name']}")
        await train_one(dut, case, rx_ready=index > 0)
