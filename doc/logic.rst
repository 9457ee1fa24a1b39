Byte logic
==========

The byte logic trains the eight DQ slices of a byte from reset and then moves user data between the slices and the
controller. It is synthesisable SystemVerilog in ``rtl/``, with ``almeye_byte`` as its top. The core runs at 500 MHz on
``clk_core``. Each DQ's receive side runs at 2 GHz on that DQ's ``clk2g`` from rx_demux2, and the write side at 2 GHz on
``clk2g_tx``. Both ``clk_core`` and ``clk2g_tx`` come from the byte's one tx_clkdiv, so the write crossing is synchronous.

The training logic is shared by the byte. ``almeye_train`` holds every code (the DAC code and the trim of each slice,
and one common PI target for each DQ), a small state array with an entry for every slice and every DQ, and one
evaluation engine. All eight DQ measure at the same time, each in its own ``almeye_dq`` with four slice counters. When
a measurement has been counted, the engine takes the 32 slices (or the 8 DQ) in turn, one a core cycle, through a
two-stage pipeline: the first stage captures the counts of the slice or DQ, and the second evaluates them and writes the
new codes and state back. ``almeye_dq`` holds the receive path of one DQ (``almeye_rx_word``, the PRBS checker of
``almeye_prbs``, the count stage, the aligner and the word delay) and steps its four interpolator codes.
``almeye_tx_word`` is the 4:1 write stage.

Clocks and resets
-----------------

=============  =======  ==============================================================================
Clock          Rate     Domain
=============  =======  ==============================================================================
clk_core       500 MHz  registers, sequencer, evaluation engine, PRBS, eye scan, FIFO read side
rx_clk[7:0]    2 GHz    each DQ's ``clk2g``: 1:4 stage and FIFO write side
tx_clk         2 GHz    ``clk2g_tx``: 4:1 write stage, synchronous to clk_core (same divider)
=============  =======  ==============================================================================

``rst_n`` is the outside reset of the PHY. It resets the core asynchronously, because tx_clkdiv holds ``clk_core``
still while the outside reset is asserted. Its release is synchronised to ``clk_core`` by two flip-flops. With
``clk_core`` stopped and ``rst_n`` low, every output of ``almeye_byte`` is at a defined level.

``rx_rst`` is a core output, equal on all eight DQ, high from reset until step 1 of the first training has the DRAM's
acknowledgement of HIZ. It resets rx_demux2's divider synchronously and the DQ's 1:4 stage and FIFO write pointer
through a reset synchroniser on that DQ's ``rx_clk`` (asynchronous assertion, because the demux clock stops while its
divider is held). A later start of training does not raise it again. ``tx_rst`` is high from reset and is released two
core cycles after the core reset. It resets only the slices' write retiming and the 4:1 stage, never tx_clkdiv, so the
core can never stop its own clock (review case S1). The 4:1 stage resets asynchronously, so ``tx_data`` is defined
while ``tx_clk`` stands still. It holds ``tx_data`` at all ones (8'hFF) while ``tx_rst`` is high and for one word (four
``tx_clk`` cycles) after it falls. The release of ``tx_rst`` can fall inside the setup and hold window of a tx_retime2
lane at some corners, and with the data held the lane captures the same bits whichever cycle it leaves reset in.

Ports
-----

Codes are packed buses, DQ-major, then slice, then bit, so a bench reads all codes of a byte in one access.

=======================  ======  ======  ==========================================================================
Port                     Dir     Width   Function
=======================  ======  ======  ==========================================================================
clk_core                 in      1       core clock
rst_n                    in      1       outside reset, active low, asynchronous
psel, penable, pwrite    in      1       APB on clk_core
paddr                    in      12      byte address, word aligned
pwdata / prdata          in/out  32      APB data
pready / pslverr         out     1       always ready; pslverr on an unmapped address and on a refused scan point
rx_clk                   in      8       each DQ's clk2g
rx_data                  in      64      DQ ``dq`` bits ``8*dq+k`` = rx_demux2 ``data[k]``, data[0] earliest
tx_clk                   in      1       clk2g_tx
tx_data                  out     64      DQ ``dq`` bits ``8*dq+k`` = tx_retime2 ``d[k]``, d[0] first on the pin
pi_gray                  out     192     ``(dq*4+slice)*6 +: 6``, Gray code of each slice's interpolator
trim_code                out     192     same layout, clkbuf_trim code, 32 is mid-scale, higher is later
dac_code                 out     192     same layout, offset_dac code, bit 5 sign (0 raises the threshold), 4:0 magnitude
drv_code                 out     32      ``dq*4 +: 4``, driver code
odt_en, cal_en, tx_en    out     8       mode controls, equal on every DQ (see Modes)
rx_rst, tx_rst           out     8       per DQ resets, equal on every DQ
pattern_sel              out     3       pattern requested from the DRAM (table below)
pattern_req              out     1       request, four-phase with pattern_ack
pattern_ack              in      1       the DRAM drives pattern_sel on every DQ; asynchronous, synchronised inside
rd_word / rd_valid       out     256/1   received word of each DQ, ``dq*32 +: 32``, bit 0 earliest, after training
wr_word                  in      256     word to write, same layout; taken every core cycle in write mode
train_done, train_flag   out     1       training ended with no flag, or with one
=======================  ======  ======  ==========================================================================

Patterns of the DRAM:

====  ==========  ===========================================================================================
Sel   Name        What the DRAM drives on every DQ
====  ==========  ===========================================================================================
0     HIZ         nothing, high impedance
1     CLK1010     1010... at the bit rate
2     CLK0101     0101..., the same clock inverted
3     PRBS7       PRBS7 (x^7 + x^6 + 1), the same sequence on every DQ, launched in the same UI
4     PRBS15      PRBS15 (x^15 + x^14 + 1)
5     MARKER      a 256-bit frame repeated: the word 32'h6B1E_C5D3 (bit 0 first) followed by 224 zero bits
====  ==========  ===========================================================================================

The handshake is four-phase. The sequencer sets ``pattern_sel`` and raises ``pattern_req``. The DRAM raises
``pattern_ack`` once it drives that pattern. To change the pattern, the sequencer lowers ``pattern_req``, waits until
``pattern_ack`` falls, and then requests the next one. Every wait for ``pattern_ack`` has the time-out
``pattern_timeout``. The sequencer requests a new pattern only when all eight DQ have finished the sub-step that used
the old one, so no DQ ever sees a pattern meant for another step. Sub-steps that use the same pattern follow each other
without a handshake.

Data path
---------

Each DQ's 1:4 stage keeps the six 8-bit demux words before the current one and, once every four ``rx_clk`` cycles,
writes a 32-bit word of four consecutive demux words into an asynchronous FIFO of four words, the earliest bit as bit 0. Which four demux
words it takes is set by the word phase (0 to 3), and each step of the word phase takes the word one demux word (8 bits)
older. The word phase comes from the core Gray-coded, so each step of the search changes one bit, and is synchronised
into ``rx_clk`` by two flip-flops. The write moment itself is fixed, so a change of the word phase never moves the FIFO's
timing. A slip of whole demux words also keeps the slice map: bit ``i`` of the FIFO word always comes from slice
``(i + 1) mod 4``, because rx_demux2 delivers slice 1 as ``data[0]``.

The FIFO has a Gray-coded write pointer and a two-flip-flop synchroniser. The read side starts on the newest word it
sees and from then on reads one word every core cycle without waiting for the fill. The clocks are mesochronous, so the
distance between the pointers holds once it is set. Four words are what this needs. A word becomes visible to the read
side two to three core cycles after it is written and is overwritten four cycles after, so the read leaves about one
core cycle (2 ns) for the drift of ``rx_clk`` while the interpolator codes move during training. That drift is a few
hundred picoseconds (one search of ``coarse_max`` = 80 codes is about 310 ps). A fill outside 0 to 2 words means the
pointers slipped, and it sets a sticky bit of ``STATUS``. The Icarus testbench ``logic_tb/tb_rx_word.sv`` checks this
at rx_clk phases of 0, 250, 999, 1000, 1500 and 1999 ps against clk_core, with the word phase held at 0. With one low
phase of clk_core stretched by up to 2.5 ns every word arrived in order at all six phases, and a stretch of 3 ns broke
the order and set the error bit at five of them (all but 250 ps). ``tests/test_logic.py`` runs the stretches of 0, 1
and 4 ns. Icarus has no metastability, so a synchroniser that resolves a cycle late takes up to one core cycle off that
margin.

The FIFO word feeds three paths in the core:

* The PRBS checker and the count stage. Both work on the FIFO word itself, so the slice map above holds for every count
  and the slip is never on the count path. The count stage registers, for every word, the number of ones (steps 1 to 3)
  or of PRBS errors (step 4, step 6 and the eye scan) of each slice among its eight bits, and the four 12-bit slice
  counters add these registered counts. A counter saturates at 4095, more than the 2048 decisions of a slice in the
  default check window.
* The aligner. It selects 32 bits at a bit slip of 0 to 7 from a 39-bit window of the FIFO word and the seven top bits
  of the word before. Together with the word phase this covers every slip of 0 to 31 bits. Bit ``i`` of the aligned word
  was decided by slice ``(i + b + 2) mod 4``, where ``b`` is the bit slip.
* The word delay of 0 to 3 words, a delay line of three 32-bit registers after the aligner. It stayed a delay line and
  did not become an offset of the FIFO's read pointer. An offset of up to three words needs three more FIFO entries of
  32 bits each, which are held flip-flops and cost about three cells a bit in this library, while the delay line shifts
  every cycle and needs no hold.

The aligner is combinational on registered words, so ``rd_word`` follows the FIFO word by the word delay alone.

The write side takes ``wr_word`` (or the PRBS generator's word, the same on every DQ, with ``CTRL.write_prbs``) into a
register every core cycle and sends it as four 8-bit words on ``tx_clk``, bit 0 first. The 4:1 stage finds the core
cycle's boundary from a toggle flip-flop on ``clk_core`` that it samples on ``tx_clk``. Both clocks come from one
divider, so the sampling point is fixed by design and is checked by the flow's timing.

The byte has one PRBS7 and PRBS15 generator for writes, and each DQ has a checker on its FIFO word. The checker uses
PRBS7 while training runs and the polynomial of ``CTRL.prbs15`` otherwise. Until it locks, the checker predicts every
bit from the received bits themselves (``b[k] = b[k-6] ^ b[k-7]`` for PRBS7). Such a prediction counts one wrong bit
three times (at ``k``, ``k+6`` and ``k+7``, against three different slices), so after three error-free words the
checker seeds a reference generator from the received bits and then counts each wrong bit once, against the slice that
decided it. A word with more than eight errors (more than one slice can make) means the reference has slipped, so the
checker falls back to self-synchronising prediction and locks again.

Modes
-----

One mode state drives ``odt_en``, ``tx_en`` and ``cal_en``, so no other combination of the three can occur.

=======  ======  =====  ======  ==============================================================================
Mode     odt_en  tx_en  cal_en  When
=======  ======  =====  ======  ==============================================================================
OFF      0       0      0       from reset and from every start until step 1 has HIZ, and between two other modes
CAL      0       0      1       step 1, from the acknowledgement of HIZ until its last slice is trimmed
READ     1       0      0       steps 2 to 6, during an eye-scan point, and after training with ``CTRL.write`` clear
WRITE    0       1      0       after training with ``CTRL.write`` set, outside eye-scan points
=======  ======  =====  ======  ==============================================================================

A change between two modes that are not OFF passes through OFF for at least one core cycle, so ``tx_en`` falls before
``odt_en`` rises and ``odt_en`` falls before ``tx_en`` rises. The mode goes to OFF in the core cycle that starts a
training, so ``tx_en`` is never high while training runs (``STATUS.busy``), whatever ``CTRL.write`` says. Step 1 ends
only once ``cal_en`` has fallen, so the DRAM is never asked to drive while the cal switch holds the line at VREF. Once a
training has begun, the mode outside training follows ``CTRL.write``, also after a flag.

Training
--------

Training starts in the first core cycle after the reset release, because ``CTRL.auto`` resets to 1, and again on every
write of ``CTRL.start``. Once a training has begun, ``CTRL.auto`` has no further effect. All eight DQ run each step in
parallel with their own counters, and a step ends for the byte when every DQ and slice has finished it. A step that
runs out of its count or time limit ends training with ``train_flag`` and writes the step, the DQ and the slice into
``FLAG``. The codes are then held. ``train_done`` is set only when every step ended without a flag.

A write of ``CTRL.start`` while training or an eye-scan point runs ends it and starts again from step 1. A flag also
ends whatever runs. On every start every DAC code goes to 0, every trim to 32, every word phase, bit slip and word
delay to 0, and each DQ's common PI code walks back to 0 (slice ``n`` at ``16 n``), one Gray code a core cycle, before
step 1 counts. The mode goes to OFF, a pattern request still standing is withdrawn first, and ``STATUS`` bits 7:4 read 1
(OFFSET) from the start cycle on.

Every measurement waits until every common PI code has reached its target, then waits ``settle`` core cycles (default
16, which covers the latency from a code change through the FIFO and the count stage to the counters) and only then
counts over a window of words. The counters are cleared at the end of the settle time. Because the wait belongs to
every measurement, it also follows every pattern change and every change of mode, so no count or vote ever includes
words of the old pattern or mode. A slice contributes eight decisions to a 32-bit word. ``ERRORS`` holds counts of ones
while steps 1 to 3 run, and error counts only after step 4, step 6 or an eye-scan point.

The evaluation engine is shared, so each measurement costs, in core cycles: one to see the codes at their targets
(more while a common code walks, one code a cycle), ``settle + 1``, the counted words plus one, the evaluation, and one
to go on. The evaluation takes 34 core cycles for the 32 slices of steps 1 and 3 and 10 for the 8 DQ of steps 2, 4 and
6, that is one a slice or DQ and two for the pipeline. With the defaults, a measurement of step 1 takes 70 core cycles,
a trim vote of step 3 58, a vote of step 2 34 and a probe of step 4 46. Each decision of step 3's re-centring also runs
the engine twice without a measurement (once over the DQ and once over the slices), and the final vote once.

=======================  =========  ======================================================================
Register field           Default    Use
=======================  =========  ======================================================================
settle                   16         core cycles after every code is at its target
count_words              16         words counted for a decision in steps 1 and 4 and the eye scan (a PRBS7 period a slice)
vote_words               4          words counted for an early-late vote in steps 2 and 3
cal_settle               100        core cycles with cal_en set before step 1 counts (200 ns)
offset_track_max         8          tracking moves in step 1 before the offset time-out
coarse_max               80         common PI moves in step 2, more than two UI and a wrong-slope crossing
trim_max                 40         trim moves of one slice in one trim search of step 3
trim_per_pi              11         trim codes in about one PI code, which sets the window of step 3's re-centring
centre_max               8          common PI moves while re-centring the trims
pattern_timeout          512        core cycles to wait for pattern_ack
check_words              256        error-free PRBS7 words that step 6 needs
check_retries            2          further tries of step 6
step_timeout             8192       core cycles any one sub-step may take
=======================  =========  ======================================================================

Step 0, reset state
   Mode OFF, rx_rst and tx_rst high, every DAC code 0 (sign 0, magnitude 0), every trim 32, the PI code of slice
   ``n`` Gray(``16 n``), and the driver code from ``DRV`` (default 10).

Step 1, offset (HIZ)
   The sequencer requests HIZ and waits for the acknowledgement. It then sets the mode to CAL and releases rx_rst, and
   waits ``cal_settle`` from the cycle in which ``cal_en`` is high. Each slice runs a successive approximation on its signed code ``k`` (-31 to +31; the DAC takes
   sign and magnitude): the sign first, then magnitude bits 4 to 0, one measurement each. A bit is kept when the slice
   still decides ones more often than zeros with a positive code, or zeros with a negative one, over ``count_words``.
   A one-LSB tracking loop follows: ``k`` moves up after a majority of ones and down after a majority of zeros, and the
   loop ends on the first reversal of direction. Of the two codes around the reversal it keeps the one whose count of
   ones lay closer to half, the last one on a tie. A slice with no reversal within ``offset_track_max`` moves ends
   training with flag OFFSET (DQ, slice). An offset beyond the DAC's range drives the code to full scale with one-sided
   counts, so it can only end in this time-out. No later step changes a DAC code.

Step 2, coarse phase (CLK1010, then CLK0101)
   The mode goes to READ. A slice whose clock lies at a crossing of 1010 decides one after the crossing when the slope
   is rising, and zero when it is falling. Its vote is its count of ones less half its decisions, taken positive (late)
   when it decides the slope it assumes and negative (early) otherwise. This is the sign of t_n V'(kT), taken from
   "Fundamentals of Time-Interleaved ADCs", section "Timing Mismatch Errors". Slice ``n`` assumes a rising slope for
   even ``n`` under CLK1010 and falling for odd ``n``, and the opposite under CLK0101. The DQ's four PI codes move
   together by one Gray code a move, later when the summed vote over ``vote_words`` is early and earlier when it is
   late. A change of the summed vote from early to late while moving later, or from late to early while moving earlier,
   is a stable crossing and ends the search. Of the two codes around the reversal, the one whose summed vote lies closer
   to zero is kept. A tie reached by a move is a crossing and ends the search at that code, because slices spread about
   a right-slope crossing (for example with skews of -5, -3, +3 and +5 ps) tie over several codes. Only a tie at the very
   first vote moves later, so a tie at a wrong-slope crossing cannot hold the search (review case S4), and a crossing of
   the wrong slope drives the codes away, so it can never end the search. The code found with CLK1010 is ``c_a``, the
   search is repeated from it with CLK0101 to ``c_b``, and the codes walk to ``c_a + (c_b - c_a) / 2`` (rounded down),
   which cancels the difference of rising and falling crossings. More than ``coarse_max`` moves in one search end
   training with flag COARSE (DQ, slice 7).

Step 3, skew (CLK1010 at two crossings)
   Each slice's trim moves by one code with its own vote over ``vote_words`` and ends on a reversal, keeping the code
   whose vote lay closer to zero. A tie reached by a move ends the slice's search as in step 2. More than ``trim_max``
   moves, or a trim at 0 or 63 still pushed outward, end training with flag SKEW (DQ, slice).

   The mean trim ``m`` (codes from 32) is then brought near mid-scale by measurement, not by arithmetic, because one
   PI code equals a different number of trim codes at every corner. While ``|m| > trim_per_pi / 2``, the common PI
   code moves one code toward ``m`` and the trims of that DQ search again from their codes under CLK1010. The moves end
   on a reversal of the sign of ``m``, and the better of the last two positions (PI code and the trims found there) is
   kept, so a crossing that falls midway in a PI step cannot make it alternate (review case S3). More than
   ``centre_max`` moves end training with flag SKEW (DQ, slice 7). Call the common code at the end of the re-centring
   ``c``.

   Under CLK1010 slices 0 and 2 trim to rising crossings and slices 1 and 3 to falling ones, so a difference between
   rising and falling crossings would become skew between even and odd slices. Every DQ's common code therefore moves
   16 codes on (one UI, to ``c + 16``), where each slice meets the crossing of the other slope, and the trims search
   once more under CLK1010 with every slice's assumed slope inverted, starting from the codes of the first search.
   CLK0101 is not used in step 3. The two searches bracket the code at which step 4 leaves the slices.

   A final vote then sets each trim. The lower code is the mean of the slice's two codes, rounded down, and a slice
   whose two codes have an even sum keeps it. A slice whose sum is odd is measured at the lower and the upper code at
   both crossings, first at ``c + 16`` with inverted slopes and then at ``c`` with the slopes of the first search. It
   keeps the code whose vote summed over the two crossings is smaller in magnitude, and the lower code on a tie. Each
   sum saturates at +-63. The vote takes four measurements of the byte, and the common code walks back to ``c`` before
   the last two.

Step 4, phase centring (PRBS7)
   Every slice now samples at a data crossing. Each DQ checks that the common code ``c + 8`` (half a UI later) gives
   no PRBS7 error over ``count_words``, else tries ``c - 8``, else ends training with flag CENTRE (DQ, slice 7). It then
   finds the left edge of the error-free window by bisection between the crossing 8 codes before that code and the
   code, and the right edge between the code and the crossing 8 codes after it, and walks to the centre of the first
   and the last error-free code (rounded down). The crossings are bounds that are never probed. The right bound must be
   the next crossing and not a code beyond it, because the self-synchronising checker also passes a phase that is a
   whole UI late. Each probe walks the codes there one Gray code a core cycle, waits ``settle`` and counts errors over
   ``count_words``. The DAC codes are not touched (review R1).

Step 5, word alignment (MARKER)
   Each DQ tries one slip at a time, in the order 0 to 31. After each change it waits eight core cycles for the new
   slip to reach the aligned word, then compares the aligned word with the marker over a frame of eight words, so the
   search needs only one comparator a DQ. It notes the slip and the word (0 to 7) of a byte-wide frame counter in which
   the marker appears, and keeps that slip. The byte then delays every DQ to the latest marker, taken the short way
   round the frame, and the delay of DQ ``dq`` is ``latest - word[dq]`` (mod 8). Delaying all DQ to word 0 instead would
   pull two DQ that see the marker in neighbouring words across a frame boundary a whole frame apart. A DQ that has not
   seen the marker after every slip has been tried twice (64 tries) ends training with flag ALIGN (the lowest such DQ,
   slice 7).

   The frame is eight words long so that the short way round is unique. With a spread of up to three words between the
   earliest and the latest marker, exactly one latest word gives the smallest spread, and the word delay stays within 0
   to 3. When even the smallest spread is four words or more, the short way round is not unique, so training ends with
   flag ALIGN (DQ 15, slice 7). DQ that really lie five to seven words apart look three to one words apart the other
   way round, which no flag can detect, so the DQ of a byte must arrive within three words (96 UI) of each other, FIFO
   positions included. With a frame of four words, a DQ two words late gave two latest words with the same spread, and
   the first one delayed it four words away from the others. Unequal DQ delays of several UI, a single DQ two words
   late and FIFO positions that differ by whole words end aligned (review case S2).

Step 6, check (PRBS7)
   Each DQ counts PRBS7 errors over ``check_words`` words. A DQ with errors tries again up to ``check_retries`` times,
   then ends training with flag CHECK (DQ, the slice with most errors). After the check, the sequencer asks for HIZ,
   training is done and ``rd_valid`` rises.

Every sub-step has its own ``step_timeout``, and the timer starts again at each of them: offset, coarse with CLK1010,
coarse with CLK0101, trim at the first crossing, each re-centring move with its trim search, trim at the next
crossing, final vote, centre, align and check. The timer of a sub-step includes its pattern handshake and its settle
times. A sub-step that runs out ends training with the flag of its step, DQ 15 and slice 7 (for example
``step=OFFSET dq=15 slice=7`` when ``step_timeout`` is 100). Every wait for the DRAM ends in flag PATTERN after
``pattern_timeout``. The PI codes change by one Gray code at most once a core cycle, so a code step never passes
through a distant code (review R7). The bench asserts that one Gray bit changes a step.

Flags
-----

``FLAG`` holds ``step`` (1 OFFSET, 2 COARSE, 3 SKEW, 4 CENTRE, 5 ALIGN, 6 CHECK, 7 PATTERN), ``dq`` (0 to 7, 15 for
the byte) and ``slice`` (0 to 3, 7 for all). When several DQ or slices fail in the same sub-step, the flag names the
lowest DQ and, within it, the lowest slice. A start clears ``FLAG``.

Eye scan
--------

One eye-scan engine serves the byte for ``make scan``. A write of ``SCAN_CTRL`` with bit 0 set measures one point.
The PI offset (bits 12:8, signed) must lie within -8 to +8 codes, the range that the retiming margins cover. A write
with a PI offset outside it, and any write of ``SCAN_CTRL`` while training or another point runs, answers that APB
access with ``pslverr`` = 1, starts no point and leaves every field of ``SCAN_CTRL`` at its old value.

A point asks the DRAM for PRBS7 (PRBS15 with ``CTRL.prbs15``) by the handshake and runs in read mode, so in write
mode the driver is off for the point's length. After the acknowledgement it moves one slice of one DQ by the PI offset,
one Gray code a core cycle while every common code stands still, and sets its DAC code to the trained code plus the
DAC offset (-16 to +15, clamped at -31 and +31). It then waits ``settle`` and counts that slice's errors over
``count_words``. When the count is done, the DAC code returns at once and the slice walks back to its trained PI code.
The point then waits ``settle`` more core cycles, so that every bit decided at the moved codes has left the data path,
and asks the DRAM for HIZ. ``rd_valid`` is low from the start of the point until its end. ``SCAN_RESULT`` reads 0
while the point runs, and its bit 16 rises at the end. The slice and DQ of a point are latched when it starts, and
the other slices keep their trained codes throughout.

Registers
---------

=======  ===================  ===============================================================================
Address  Name                 Fields
=======  ===================  ===============================================================================
0x000    CTRL                 0 start (self-clearing), 1 auto (1), 2 write PRBS (0), 3 PRBS15 (0), 4 write (0)
0x004    STATUS               0 busy, 1 done, 2 flag, 7:4 step now running (0 after done), 15:8 FIFO error per DQ
0x008    FLAG                 3:0 step, 7:4 dq, 10:8 slice
0x00C    TIMING               7:0 settle, 15:8 count_words, 23:16 vote_words
0x010    CAL                  9:0 cal_settle, 19:16 offset_track_max
0x014    LIMITS               7:0 coarse_max, 15:8 trim_max, 20:16 trim_per_pi, 27:24 centre_max
0x018    WAITS                15:0 pattern_timeout, 31:16 step_timeout
0x01C    CHECK                15:0 check_words, 19:16 check_retries
0x020    DRV                  3:0 driver code of every DQ (10)
0x024    SCAN_CTRL            0 start, 3:1 dq, 5:4 slice, 12:8 PI offset (signed, -8 to +8), 20:16 DAC offset (signed)
0x028    SCAN_RESULT          11:0 errors at the last point (saturates at 4095), 16 point done
0x030    TRAIN_TIME           15:0 core cycles from the start of the last training to its end, saturates at 65535
0x100    CODES[dq][slice]     ``0x100 + 16 dq + 4 slice``: 5:0 binary PI, 13:8 trim, 21:16 DAC
0x200    ERRORS[dq][slice]    ``0x200 + 16 dq + 4 slice``: 11:0 count of that slice (saturates at 4095, see Training)
0x300    ALIGN[dq]            ``0x300 + 4 dq``: 4:0 slip (4:3 word phase, 2:0 bit slip), 9:8 word delay, 14:12 frame
                              word of the marker
=======  ===================  ===============================================================================

``STATUS`` bits 7:4 keep the flagged step after a flag. The ``ALIGN`` word phase reads as a binary index (0 to 3),
although it travels Gray-coded to the 1:4 stage. The slip as a whole is ``8 * word phase + bit slip``, the number
step 5 counts up.

Testbench
---------

The testbench in ``logic_tb/`` trains the RTL on the link model with cocotb and Icarus. It drives ``clk_core``,
``tx_clk`` and one receive clock with cocotb's simulator-side clocks, which toggle without a Python call on each edge,
and gives each DQ's receive clock its own lag of 30 ps. It steps the eight DQ's models in one call per 2 GHz receive
cycle and decodes the packed code buses again only when they change. Its DRAM answers the
pattern handshake and drives the requested pattern on every DQ, launched in the same UI. The model takes its
parameters from ``tests/cases/model_params_tt.json``, which ``make model-params`` writes from the block runs. The bench
fails when that file is missing or garbled or does not name that tool as its generator.

Run the sign-off bench ``logic`` with ``python3 benches/logic.py``. It runs the cases in one simulation in
``build/logic`` (``--workers`` runs them in more simulations at once, and ``--folder`` moves them), prints the figures of each case (training time, codes,
flag and trace of steps) and ends with ``failures``, ``cases``, ``timeout_flagged`` and ``reset_unknowns``. A case that
misses stays in the list and counts in ``failures``. To train once from a parameters file, call ``train(params_path,
folder, seed)`` from ``logic_tb.train``. It returns the flag, the training time (only when no flag was raised), the
codes and the trace. ``python3 logic_tb/scan.py --dq 2 --slice 1`` trains the byte and prints that slice's eye map,
errors against PI and DAC code offsets.

A training case passes when it ends with no flag within the specification's 20 us and every check below holds.

* No PI code changes by more than one Gray bit in a core cycle (review R7). Every case checks this.
* The DAC codes at the end equal the codes at the end of step 1 (review R1).
* The ``CODES`` registers equal the code outputs.
* PRBS15 user words that the DRAM sends after training come back equal on all eight DQ and in the order sent, so
  every DQ's word belongs to the same UI (review case S2).
* At the trained codes, the model's worst slice offset is at most 6 mV and its skew at most 2 ps.

Every case also follows the enables once a core cycle against the Modes table: all eight DQ equal, one row of the
table or OFF, OFF between any two other modes, ``tx_en`` never while training runs, ``cal_en`` only in step 1, and the
DRAM never driving while ``cal_en`` is high. A case with any violation misses.

Every case, flagged or not, also needs ``tx_data`` at all ones in every ``tx_clk`` cycle while ``tx_rst`` is high
and in exactly the four cycles after it, and no FIFO error bit in ``STATUS``. Across the eight cases ``late_dq_phase``,
DQ 0 must see the marker in each of the eight frame words, so the cases cover every phase of the frame.

.. list-table::
   :header-rows: 1
   :widths: 20 55 25

   * - Case
     - Setting
     - Ends with
   * - nominal
     - No extra offset, skew or delay. After training, eye-scan points of DQ 2 slice 1 within +-8 PI codes, and PRBS7
       written while a scan point moves one slice's read code (review R5)
     - no flag
   * - random_seed2, random_seed3
     - Slice offsets of -30 to +30 mV and skews of -5 to +5 ps, drawn with numpy's default_rng seeded 2 and 3
     - no flag
   * - unequal_delays
     - DQ delays of 0 to 375 ps, and one and two words more on DQ 3 and DQ 6 (review case S2)
     - no flag
   * - pi_step_sweep
     - DQ ``k`` delayed by ``0.5 k`` ps (review case S3)
     - no flag
   * - start_phase_sweep
     - DQ ``k`` delayed by ``15.625 k`` ps, and DQ 3 with skews of -5, -3, +3 and +5 ps (review case S4)
     - no flag
   * - recentre_forced
     - Offsets and skews of seed 4, and ``trim_per_pi`` written to 2, so the re-centring of step 3 must move
     - no flag, and a common PI move in step 3
   * - lagging_fall
     - The model's falling response delayed by 3 ps against the rising one, so rising and falling crossings lie
       3 ps apart and only trims at both kinds of crossing keep even and odd slices together
     - no flag
   * - offset_beyond_range
     - DQ 5 slice 2 offset by 1.2 times the DAC's reach (review R2)
     - step=OFFSET dq=5 slice=2
   * - step_timeout
     - ``step_timeout`` written to 100
     - step=OFFSET dq=15 slice=7
   * - pattern_never_comes
     - A DRAM that never raises ``pattern_ack`` (review case S5)
     - step=PATTERN dq=15 slice=7
   * - late_dq_phase0 to late_dq_phase7
     - DQ 6 alone delayed by 4310 ps (two words and 5 UI), with the DRAM's pattern started 0 to 7 words into the
       marker frame, so the marker meets every word of the frame counter
     - no flag
   * - half_frame_late
     - DQ 6 alone delayed by 8312.5 ps (four words and 5 UI), half the marker frame
     - step=ALIGN dq=15 slice=7
   * - substep_timeouts
     - ``step_timeout`` written to 1500 core cycles, above every sub-step of a clean training and below the whole
       training, so the time-out must restart at every sub-step (review V1)
     - no flag
   * - abort_retry
     - ``trim_max`` written to 1 before step 3, so the trim loop flags, then the default limits and a start written
       with ``CTRL.write`` set. The retry must run from step 1 with every DAC code 0 and every trim 32, and every
       common PI code back at 0 before step 2 (review U5)
     - step=SKEW first, then no flag

Offset and skew are judged at the worst slice of the byte at the trained codes, from the model's thresholds against its
level at VREF and from its sampling instants.

In the nominal case the eye scan also reads points at +-5 to +-8 codes, asks for +10 and checks the refusal, asks for a
second point while one runs and checks that refusal, and checks that ``rd_valid`` stays low while a point's codes are
moved and for ``settle`` core cycles after (review U6, V2 and V3). The edges at +-8 are judged against the noiseless
model: where it counts errors at +-8, the scan must count some too. After training the case turns the mode from read
to write and back and reads the enables in each.

Two faults of the model held the skew above 2 ps in earlier runs, and both are described in the link model's design
notes. The trim table read code 32 2 ps early, and the model's aggressors ran their own PRBS7 while the bench DRAM
drove one pattern on every DQ. Against independent aggressors the CLK1010 votes fell in steps over 2 to 3 ps of trim,
and the trims stopped up to 1.5 ps short of the crossing. The aggressors now send the victim's pattern whenever the
DRAM drives, as neighbouring DQ do during training.

The Icarus reset test (``logic_tb/tb_reset.sv``) found no unknown bit among the byte's 1009 output bits with
``clk_core`` still and ``rst_n`` low, and 1009 unknown bits before the reset, which shows that its count sees every
output. In the case lagging_fall on the ideal parameters, a copy of an earlier revision of the RTL that kept only the
trims found under CLK1010 ended at 3.5 ps of skew, which shows why step 3 also trims at the crossings of the other
slope.
