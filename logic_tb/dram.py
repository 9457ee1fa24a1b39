"""Bench DRAM of the logic bench"""

import numpy as np

from almeye.patterns import prbs7, prbs15

HIZ, CLK1010, CLK0101, PRBS7, PRBS15, MARKER = range(6)
PATTERN_NAMES = ("HIZ", "CLK1010", "CLK0101", "PRBS7", "PRBS15", "MARKER")
MARKER_WORD = 0x6B1EC5D3
FRAME_BITS = 256
WORD_BITS = 32


def word_bits(word):
    """The 32 bits of a word, bit 0 first."""
    return [(word >> k) & 1 for k in range(WORD_BITS)]


def bits_word(bits):
    """The word of up to 32 bits, the first in bit 0."""
    return sum(int(bit) << k for k, bit in enumerate(bits))


class Dram:
    """Drives the pattern that the logic requests on every DQ, launched in the same UI.

    The handshake is four-phase: ack follows req after `latency` core cycles. A DRAM that never answers keeps
    ack low. In data mode the DRAM sends PRBS15 as user words, each word starting at a multiple of 32 UI, so a
    word belongs to the same UI on every DQ. `start_words` starts the DRAM's UI count that many words into the
    pattern, which moves the marker frame against the logic's frame counter.
    """

    def __init__(self, latency=6, answers=True, start_words=0):
        if latency < 1:
            raise ValueError("latency must be at least one core cycle")
        if isinstance(start_words, bool) or not isinstance(start_words, int) or start_words < 0:
            raise ValueError(f"start_words must be a non-negative integer, not {start_words!r}")
        self.latency = latency
        self.answers = answers
        self.ui = WORD_BITS * start_words
        self.pattern = HIZ
        self.ack = 0
        self.wait = 0
        self.data = False
        self.requests = []
        self.sequences = {
            PRBS7: np.array(prbs7(127), dtype=np.int8),
            PRBS15: np.array(prbs15(32767), dtype=np.int8),
            MARKER: np.array(word_bits(MARKER_WORD) + [0] * (FRAME_BITS - WORD_BITS), dtype=np.int8),
        }

    def handshake(self, req, sel):
        """One core cycle of the handshake. Returns the level of pattern_ack."""
        if not self.answers:
            return 0
        if bool(req) != bool(self.ack):
            self.wait += 1
            if self.wait >= self.latency:
                self.wait = 0
                if req:
                    if not 0 <= sel < len(PATTERN_NAMES):
                        raise ValueError(f"pattern_sel {sel} names no pattern")
                    self.pattern = sel
                    self.requests.append(sel)
                self.ack = 1 if req else 0
        else:
            self.wait = 0
        return self.ack

    def driving(self):
        """Whether the DRAM drives the line: a pattern or user data, anything but HIZ."""
        return self.data or self.pattern != HIZ

    def bit_at(self, pattern, ui):
        """The bit of a pattern in UI `ui` (an array of UIs)."""
        ui = np.asarray(ui)
        if pattern == CLK1010:
            return (1 - ui % 2).astype(np.int8)
        if pattern == CLK0101:
            return (ui % 2).astype(np.int8)
        sequence = self.sequences[pattern]
        return sequence[ui % sequence.size]

    def launch(self):
        """The 8 bits of one 2 GHz cycle, oldest first, or None at high impedance."""
        ui = np.arange(self.ui, self.ui + 8)
        self.ui += 8
        if self.data:
            return self.bit_at(PRBS15, ui)
        if self.pattern == HIZ:
            return None
        return self.bit_at(self.pattern, ui)

    def data_word(self, index):
        """User word `index` of data mode, the one launched from UI 32 * index."""
        return bits_word(self.bit_at(PRBS15, np.arange(WORD_BITS * index, WORD_BITS * (index + 1))))
