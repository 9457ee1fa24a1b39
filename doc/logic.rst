Byte logic
==========

The byte logic trains the eight DQ slices of a byte from reset and then moves user data between the slices and the
controller. It is synthesisable SystemVerilog in ``rtl/``, with ``almeye_byte`` as its top. The core runs at 500 MHz on
``clk_core``. Each DQ's receive side runs at 2 GHz on that DQ's ``clk2g`` from rx_demux2, and the write side at 2 GHz on
``clk2g_tx``. Both ``clk_core`` and ``clk2g_tx`` come from the byte's one tx_clkdiv, so the write crossing is synchronous.

Clocks and resets
-----------------

=============  =======  ==============================================================================
Clock          Rate     Domain
=============  =======  ==============================================================================
clk_core       500 MHz  registers, sequencer, calibration loops, PRBS, eye scan, FIFO read side
rx_clk[7:0]    2 GHz    each DQ's ``clk2g``: 1:4 stage and FIFO write side
tx_clk         2 GHz    ``clk2g_tx``: 4:1 write stage, synchronous to clk_core (same divider)
=============  =======  ==============================================================================

``rst_n`` is the outside reset of the PHY. It resets the core asynchronously, because tx_clkdiv holds ``clk_core``
still while the outside reset is asserted. Its release is synchronised to ``clk_core`` by two flip-flops. With
``clk_core`` stopped and ``rst_n`` low, every output of ``almeye_byte`` is at a defined level.

``rx_rst[dq]`` is a core output, high from reset until training starts. It resets rx_demux2's divider synchronously and
the DQ's 1:4 stage and FIFO write pointer through a reset synchroniser on that DQ's ``rx_clk`` (asynchronous assertion,
because the demux clock stops while its divider is held). ``tx_rst[dq]`` is high from reset and is released two core
cycles after the core reset. It resets only the slices' write retiming and the 4:1 stage, never tx_clkdiv, so the core
can never stop its own clock.

Ports
-----

Codes are packed buses, DQ-major, then slice, then bit, so a bench reads all codes of a byte in one access.

=======================  =====  =====  ==========================================================================
Port                     Dir    Width  Function
=======================  =====  =====  ==========================================================================
clk_core                 in     1      core clock
rst_n                    in     1      outside reset, active low, asynchronous
psel, penable, pwrite    in     1      APB on clk_core
paddr                    in     12     byte address, word aligned
pwdata / prdata          in/out 32     APB data
pready / pslverr         out    1      always ready; pslverr on an unmapped address
rx_clk                   in     8      each DQ's clk2g
rx_data                  in     64     DQ ``dq`` bits ``8*dq+k`` = rx_demux2 ``data[k]``, data[0] earliest
tx_clk                   in     1      clk2g_tx
tx_data                  out    64     DQ ``dq`` bits ``8*dq+k`` = tx_retime2 ``d[k]``, d[0] first on the pin
pi_gray                  out    192    ``(dq*4+slice)*6 +: 6``, Gray code of each slice's interpolator
trim_code                out    192    same layout, clkbuf_trim code, 32 is mid-scale, higher is later
dac_code                 out    192    same layout, offset_dac code, bit 5 sign (0 raises the threshold), 4:0 magnitude
drv_code                 out    32     ``dq*4 +: 4``, driver code
odt_en, cal_en, tx_en    out    8      per DQ mode controls
rx_rst, tx_rst           out    8      per DQ resets
pattern_sel              out    3      pattern requested from the DRAM (table below)
pattern_req              out    1      request, four-phase with pattern_ack
pattern_ack              in     1      the DRAM drives pattern_sel on every DQ; asynchronous, synchronised inside
rd_word / rd_valid       out    256/1  received word of each DQ, ``dq*32 +: 32``, bit 0 earliest, after training
wr_word                  in     256    word to write, same layout; taken every core cycle in write mode
train_done, train_flag   out    1      training ended with no flag, or with one
=======================  =====  =====  ==========================================================================

Patterns of the DRAM:

====  ==========  ===========================================================================================
Sel   Name        What the DRAM drives on every DQ
====  ==========  ===========================================================================================
0     HIZ         nothing, high impedance
1     CLK1010     1010... at the bit rate
2     CLK0101     0101..., the same clock inverted
3     PRBS7       PRBS7 (x^7 + x^6 + 1), the same sequence on every DQ, launched in the same UI
4     PRBS15      PRBS15 (x^15 + x^14 + 1)
5     MARKER      a 128-bit frame repeated: the word 32'h6B1E_C5D3 (bit 0 first) followed by 96 zero bits
====  ==========  ===========================================================================================

The handshake is four-phase. The sequencer sets ``pattern_sel`` and raises ``pattern_req``. The DRAM raises
``pattern_ack`` once it drives that pattern. To change the pattern, the sequencer lowers ``pattern_req``, waits until
``pattern_ack`` falls, and then requests the next one. Every wait for ``pattern_ack`` has the time-out
``pattern_timeout``. The sequencer requests a new pattern only when all eight DQ have finished the step that used the
old one, so no DQ ever sees a pattern meant for another step.

Data path
---------

Each DQ's 1:4 stage collects four 8-bit demux words into a 32-bit word, the first cycle's ``data[0]`` as bit 0, and
writes it into an asynchronous FIFO of eight words with Gray-coded pointers and two-flip-flop synchronisers. The read
side starts once the FIFO holds three words and then reads one word every core cycle. The clocks are mesochronous, so
the fill level holds. An underflow or overflow sets a sticky bit of ``STATUS``.

The received word then passes the aligner, a 64-bit window over the current and the previous word that selects 32 bits
at a bit slip of 0 to 31, and a delay of 0 to 3 words. Bit ``i`` of the aligned word was decided by slice
``(i + slip + 1) mod 4``, because rx_demux2 delivers slice 1 as ``data[0]``. The per-slice error counts and the eye scan
use this map.

The write side takes ``wr_word`` (or the PRBS generator's word) every core cycle and sends it as four 8-bit words on
``tx_clk``, bit 0 first. The 4:1 stage finds the core cycle's boundary from a toggle flip-flop on ``clk_core`` that it
samples on ``tx_clk``. Both clocks come from one divider, so the sampling point is fixed by design and is checked by
the flow's timing.

Each DQ has a PRBS7 and a PRBS15 generator and a self-synchronising checker for each. The checker predicts every bit
from the received bits themselves (``b[k] = b[k-6] ^ b[k-7]`` for PRBS7), so it needs no lock. An error is counted
against the slice that decided the bit. Its counters saturate at 16 bits.

Training
--------

Training starts after reset when ``CTRL.auto`` is set (the default), or on a write of ``CTRL.start``. All eight DQ run
each step in parallel with their own counters, and a step ends for the byte when every DQ has finished it. A step that
runs out of its count or time limit ends training with ``train_flag`` and writes the step, the DQ and the slice into
``FLAG``. The codes are then held. ``train_done`` is set only when every step ended without a flag.

Each measurement waits ``settle`` core cycles after a code change (default 16, which covers the latency from slicer to
aligned word) and then counts over a window of words. A slice contributes eight decisions to a 32-bit word.

=======================  =========  ======================================================================
Register field           Default    Use
=======================  =========  ======================================================================
settle                   16         core cycles after a code change
count_words              16         words counted for a decision in steps 1, 4 and 5 (a PRBS7 period a slice)
vote_words               4          words counted for an early-late vote in steps 2 and 3
cal_settle               100        core cycles with cal_en set before step 1 counts (200 ns)
offset_track_max         8          tracking moves in step 1 before the offset time-out
coarse_max               80         common PI moves in step 2, more than two UI and a wrong-slope crossing
trim_max                 40         trim moves of one slice in step 3
trim_per_pi              8          trim codes that equal one PI code, for the re-centring of step 3
centre_max               8          common PI moves while re-centring the trims
pattern_timeout          512        core cycles to wait for pattern_ack
check_words              256        error-free PRBS7 words that step 6 needs
check_retries            2          further tries of step 6
step_timeout             8192       core cycles any one step may take
=======================  =========  ======================================================================

Step 0, reset state
   odt_en, cal_en and tx_en low, rx_rst and tx_rst high, every DAC code 0 (sign 0, magnitude 0), every trim 32, the
   PI code of slice ``n`` Gray(``16 n``), and the driver code from ``DRV`` (default 10).

Step 1, offset (HIZ)
   The sequencer requests HIZ and waits for the acknowledgement. It sets cal_en, clears odt_en and releases rx_rst,
   then waits ``cal_settle``. Each slice runs a successive approximation on its signed code ``k`` (-31 to +31; the DAC
   takes sign and magnitude): the sign first, then magnitude bits 4 to 0. A bit is kept when the slice still decides
   ones more often than zeros with a positive code, or zeros with a negative one, over ``count_words``. A one-LSB
   tracking loop follows: ``k`` moves up after a majority of ones and down after a majority of zeros, and the loop ends
   on the first reversal of direction. Of the two codes around the reversal it keeps the one whose count of ones lay
   closer to half. A slice with no reversal within ``offset_track_max`` moves ends training with flag OFFSET (DQ,
   slice). An offset beyond the DAC's range drives the code to full scale with one-sided counts, so it can only end in
   this time-out. No later step changes a DAC code.

Step 2, coarse phase (CLK1010, then CLK0101)
   cal_en clears and odt_en sets. A slice whose clock lies at a crossing of 1010 decides one after the crossing when the
   slope is rising, and zero when it is falling. Its vote is ``+1`` (late) when its decision equals the slope it
   assumes and ``-1`` (early) otherwise. This is the sign of t_n V'(kT), taken from "Fundamentals of Time-Interleaved
   ADCs", section "Timing Mismatch Errors". Slice ``n`` assumes a rising slope for even ``n`` under CLK1010 and falling
   for odd ``n``, and the opposite under CLK0101. The DQ's four PI codes move together by one Gray code a move, later
   when the summed vote over ``vote_words`` is early and earlier when it is late. A change of the summed vote from
   early to late while moving later, or from late to early while moving earlier, is a stable crossing and ends the
   search. A crossing of the wrong slope drives the codes away, so it can never end the search. A tied vote before any
   reversal moves later, so a tie at a wrong-slope crossing cannot hold the search (review case S4). The code found with
   CLK1010 is ``c_a``, the search is repeated from it with CLK0101 to ``c_b``, and the codes walk to
   ``(c_a + c_b) / 2``, which cancels the difference of rising and falling crossings. More than ``coarse_max`` moves end
   training with flag COARSE (DQ).

Step 3, skew (CLK1010)
   Each slice's trim moves by one code with its own vote over ``vote_words`` and ends on a reversal, keeping the code
   whose count lay closer to half. More than ``trim_max`` moves, or a trim at 0 or 63 still pushed outward, end
   training with flag SKEW (DQ, slice). The mean trim ``m`` (codes from 32) is then brought near mid-scale: while
   ``|m| > trim_per_pi / 2``, the common PI code moves one code toward it and every trim moves ``trim_per_pi`` codes
   the other way, so the sampling instants stay where they were. The move ends on a direction reversal of ``m`` and
   keeps the better code, so a crossing that falls midway in a PI step cannot make it alternate (review case S3). The
   trims then run once more from where they are. More than ``centre_max`` moves end training with flag SKEW (DQ).

Step 4, phase centring (PRBS7)
   Every slice now samples at a data crossing. Each DQ checks that the common code ``c_x + 8`` (half a UI later) gives
   no PRBS7 error over ``count_words``, else tries ``c_x - 8``, else ends training with flag CENTRE (DQ). It then finds
   the left edge of the error-free window by bisection between ``c_x`` and that code, and the right edge between that
   code and ``c_x + 24``, and walks to the centre. Each probe walks the codes there one Gray code a core cycle, waits
   ``settle`` and counts errors over ``count_words``. The DAC codes are not touched (review R1).

Step 5, word alignment (MARKER)
   Each DQ captures two consecutive aligned words over one frame and finds the bit slip at which the marker word
   appears, and the word (0 to 3) of a byte-wide frame counter in which it appears. The delay of each DQ is then set so
   that the marker lands in word 0 of the frame on all eight DQ. A DQ that sees no marker within four frames ends
   training with flag ALIGN (DQ). Unequal DQ delays of several UI and FIFO positions that differ by whole words end
   aligned (review case S2).

Step 6, check (PRBS7)
   Each DQ counts PRBS7 errors over ``check_words`` words. A DQ with errors tries again up to ``check_retries`` times,
   then ends training with flag CHECK (DQ, the slice with most errors). After the check, the sequencer asks for HIZ,
   training is done and ``rd_valid`` rises.

Every step also has ``step_timeout``, which ends training with the flag of that step. Every wait for the DRAM ends in
flag PATTERN after ``pattern_timeout``. The PI codes change by one Gray code at most once a core cycle, so a code step
never passes through a distant code (review R7). The bench asserts that one Gray bit changes a step.

Flags
-----

``FLAG`` holds ``step`` (1 OFFSET, 2 COARSE, 3 SKEW, 4 CENTRE, 5 ALIGN, 6 CHECK, 7 PATTERN, 8 TIMEOUT), ``dq`` (0 to 7,
15 for the byte) and ``slice`` (0 to 3, 7 for all).

Eye scan
--------

One eye-scan engine serves the byte for ``make scan``. After training, it moves one slice of one DQ by a PI offset of
-8 to +8 codes, one Gray code a core cycle, and its DAC code over a range from the trained code, and counts that slice's
PRBS7 errors over ``count_words`` at each point. The result of each point is read from ``SCAN_RESULT``. The other
slices keep their trained codes, and the engine restores the slice's codes when it ends.

Registers
---------

=======  ================  =============================================================================
Address  Name              Fields
=======  ================  =============================================================================
0x000    CTRL              0 start (self-clearing), 1 auto (1), 2 write PRBS (0), 3 PRBS15 (0)
0x004    STATUS            0 busy, 1 done, 2 flag, 7:4 step now running, 15:8 FIFO error per DQ
0x008    FLAG              3:0 step, 7:4 dq, 10:8 slice
0x00C    TIMING            7:0 settle, 15:8 count_words, 23:16 vote_words
0x010    CAL               9:0 cal_settle, 19:16 offset_track_max
0x014    LIMITS            7:0 coarse_max, 15:8 trim_max, 19:16 trim_per_pi, 27:24 centre_max
0x018    WAITS             15:0 pattern_timeout, 31:16 step_timeout
0x01C    CHECK             15:0 check_words, 19:16 check_retries
0x020    DRV               3:0 driver code of every DQ (10)
0x024    SCAN_CTRL         0 start, 3:1 dq, 5:4 slice, 12:8 PI offset (signed), 20:16 DAC offset (signed)
0x028    SCAN_RESULT       15:0 errors at the last point, 16 point done
0x030    TRAIN_TIME        core cycles from reset release to the end of training
0x100    CODES[dq][slice]  ``0x100 + 16 dq + 4 slice``: 5:0 binary PI, 13:8 trim, 21:16 DAC
0x200    ERRORS[dq][slice] ``0x200 + 16 dq + 4 slice``: 15:0 error count of that slice
0x300    ALIGN[dq]         ``0x300 + 4 dq``: 4:0 bit slip, 9:8 word delay
=======  ================  =============================================================================
