Design review
=============

The plan of almeye was reviewed before design work, from the requirements and the plan alone, by working concrete
cases through it. Each finding below was shown with a failing case. A second review of the plan added the cases S1 to
S6, a review of the first-cut lane added T1 to T3, a review of the byte logic's plan added L1 to L5, and a review of the changes made while building the
lane's repairs and the logic added C1 to C4. A review of the byte logic, the model and the mismatch bench added U1 to U6, and a read-only review of the
byte logic rebuilt for U2 added V1 to V5. The table gives the case, its severity, the fix, and the test or run that covers it. Where nothing covers a finding
yet, the entry says so and gives the reason, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A slice trimmed to -10 codes for +15 mV of offset is re-centred to code 0 by an eye search, because the
       slicer-input eye is wider than the DAC's reach, and runs at +15 mV.
     - high
     - Threshold centring is removed. Each slice keeps its offset code, and the ODT shift is carried in the eye
       budget.
     - The logic bench checks in every training case that the trained DAC codes equal those of step 1 (model).
       The sign-off bench ``mismatch`` measures every slice's offset on transistors at the codes trained on each
       draw's model, seeds 1 to 8 at tt, ss and ff (row offset_after_trim).
   * - R2
     - A slice 55 mV off with a +/-45 mV DAC ends its search at full scale and training reports success.
     - high
     - A one-LSB tracking loop after the search ends only on a sign reversal, with a flagged time-out.
     - The logic bench's case offset_beyond_range puts one slice at 1.2 times the DAC range and must end in flag
       OFFSET naming that DQ and slice (row logic_timeout).
   * - R3
     - At ff the switched load shrinks and the buffer speeds up, so +/-8 ps at tt becomes +/-5.5 ps.
     - high
     - The trim spans at least +/-8 ps at every corner in steps of at most 1 ps, and the common PI code moves the
       mean trim to mid-scale before a second trim pass.
     - ``benches/clkbuf.py`` at tt, ss and ff (span and step of the transistor clkbuf_trim), and the sign-off
       bench ``mismatch``, which reads every trim's reach from its trained code on transistors with mismatch
       (row skew_trim_range).
   * - R4
     - Linear sweeps run DQ by DQ on one eye-scan engine take about 72 us against 20 us.
     - high
     - Each DQ centres itself by bisection, all eight in parallel.
     - The sign-off bench ``model`` trains all eight DQ on the link model at every corner and prints
       ``training_us`` (row training_time).
   * - R5
     - The write retiming took the receive 2 GHz clock, whose phase follows the read code.
     - high
     - The write chain has its own clock divider from ph0 (leaf ``tx_clkdiv``).
     - The lane's write run, whose write clock comes from ph0 through ``tx_clkdiv``, and the logic bench's nominal
       case, which writes PRBS7 while a read code moves (no error in 2,560 bits a DQ, model).
   * - R6
     - Eight seeds of full sweeps cost about 51 CPU minutes a corner.
     - high
     - Only what a draw changes is rerun, four jobs at a time, and every bench has a CPU budget.
     - The lane and the mismatch bench print ``cpu_seconds``. The mismatch bench reruns only what a draw changes,
       but misses its 12-minute budget (``signoff/pending``, mismatch_cpu).
   * - R7
     - A binary PI code step from 31 to 32 passes through 0 or 63 and adds or drops a clock edge.
     - medium
     - The PI takes Gray code, the logic steps it one code at a time, and the dividers reset synchronously.
     - The sign-off bench ``pi`` steps the code through all 64 codes and every sector boundary and counts output
       edges (figures ``edges_missing`` and ``edges_extra``, 0 at every corner). The logic bench checks in every case that one Gray bit changes a core
       cycle at most.
   * - R8
     - Slice 1 resolves at about 150 ps at ss and had 28 ps of late margin at its retiming clock.
     - medium
     - Slice n is retimed by clock n+3, about 190 ps after its own edge.
     - The sign-off bench ``timing`` at tt, ss and ff, with the slicer outputs moved by +/-31 ps (rows
       retime_setup_scan and retime_hold_scan). A lane run at ss with a per-slice eye scan is not run.
   * - R9
     - Half-scale DAC capacitance delays one slice's aperture by about 1.4 ps, which the clock pins do not show.
     - medium
     - Skew is taken at the sampling instants, found from a fast edge at the CTLE input.
     - The sign-off bench ``mismatch`` takes each slice's instant from a fast edge at the CTLE input with the
       slice's whole clock path, slicer and DAC at the trained codes (row skew_after_trim). It shows the aperture's
       spread within a seed and its growth with DAC magnitude, which the model does not yet carry, so the row
       stands in ``signoff/pending``.
   * - R10
     - A cal switch of 1 to 3 kohm leaves 5 to 55 mV on the 9 pF line after 32 ns.
     - medium
     - The cal switch is at most 300 ohm, offset calibration waits 200 ns, and the line's RC goes into the model.
     - ``benches/frontend.py`` measures the cal switch at every corner. The sign-off bench ``mismatch`` runs cal
       mode from VDDQ with the channel, idle DRAM and aggressors, and reads the pad against VREF 200 ns later
       (``cal_level_pad_mv``: -0.02, 1.92 and -0.03 mV at tt, ss and ff, schematic with seed 1).
   * - R11
     - At ss the pad's low level is about 20 mV above an lvt threshold, so the CTLE pair nearly cuts off.
     - medium
     - An slvt pair, and pulse responses taken at full swing.
     - ``benches/frontend.py`` at ss (gain below VREF) and the lane at ss. The gain above VREF still compresses,
       see the notes of the front end.
   * - R12
     - The model bench printed a training time after a flagged training.
     - medium
     - training_us is printed only when training ends with no flag.
     - ``tests/test_logic.py`` holds the printing to a planted flag, and ``benches/model.py`` prints no
       ``training_us`` when training ends with a flag.
   * - S1
     - The core clock comes from the write chain, and the core's own tx_rst resets that chain, so the core can stop
       its own clock for good.
     - high
     - The write divider is its own leaf (``tx_clkdiv``), reset only by an outside reset that it synchronises to
       ph0. The core's register may reset only the write retiming.
     - The lane drives the outside reset of the byte's ``tx_clkdiv``, and the logic's tx_rst goes only to
       tx_retime2's reset (lane and timing bench). The Icarus reset test of the logic bench holds clk_core still.
   * - S2
     - Two DQs that lock two UI apart each pass their own PRBS check, and the controller reads wrong bytes.
     - high
     - A training step sends a word marker and slips each DQ until all eight words match, or flags a failure.
     - The logic bench's case unequal_delays gives the DQ delays of several UI and whole words, and checks that the
       words of all eight DQ come back in the same UI.
   * - S3
     - A PI step of two codes can straddle the half-code window of the skew step, so training alternates until
       its time-out on a good part.
     - medium
     - The PI move ends on a direction reversal and keeps the better code, and the trim is sized for 6 ps plus
       half the largest PI step.
     - The sign-off bench ``pi`` prints the largest one-code step, at most 1.74 codes (ff), so half a step is at
       most 3.4 ps and the trim needs 9.4 ps a side. ``benches/clkbuf.py`` gives -10.5/+10.2 ps at ff with the
       trim's switch inverters sized like their switches. The logic bench's case pi_step_sweep delays DQ k by k times 0.5 ps over a PI step, and trains with
       no flag.
   * - S4
     - Slices placed symmetrically about a crossing of the wrong slope vote to a tie, and phase search never
       ends.
     - medium
     - A tie before any reversal keeps stepping in one fixed direction, and only a reversal in the stable direction
       is accepted.
     - The logic bench's case start_phase_sweep sweeps the start phase over 2 UI across the eight DQ.
   * - S5
     - Training needs four DRAM states but has no request or acknowledgement, so one DQ can drive against
       another's calibration.
     - medium
     - A pattern request and acknowledgement hold all eight DQ at each pattern change.
     - The logic bench's DRAM sees only pattern_sel, pattern_req and pattern_ack, and its case pattern_never_comes
       must end in flag PATTERN.
   * - S6
     - Slice 1 is retimed by clock 0 and changes on the same edge that makes the demux capture it.
     - medium
     - Slices 1 and 2 pass a latch that is open while clock 0 is low, every slice is captured on both edges of the
       divided clock, and the bit order is assigned to match.
     - The sign-off bench ``timing`` (``benches/serdes_timing.py``) holds the demux's setup and hold margins for
       every slice at tt, ss and ff (rows demux_setup and demux_hold), the planted fault demux_slice1_race takes
       slice 1 ahead of its latch and must fail the row serdes_bits, and the lane's read run checks the bit order.
   * - T1
     - Each dq_slice held its own write divider. With 10 ps of ph0 skew across the byte, a reset released between two
       slices' ph0 edges starts their dividers one ph0 period apart, and one DQ's write words land 4 UI away from the
       others.
     - high
     - One tx_clkdiv for the byte, outside dq_slice, with one reset synchroniser on ph0. The core's tx_rst resets only
       the slices' write retiming.
     - The sign-off bench ``timing`` at tt, ss and ff runs two write slices of a byte from one tx_clkdiv, their ph0
       10 ps apart and the outside reset released between their edges, and prints ``byte_write_skew_ps`` (10 ps at
       each corner, row byte_write_skew of the project's own). The lane drives its slice from the byte's tx_clkdiv.
   * - T2
     - rx_demux2 captured on its own output net clk2g, so the logic's clock-tree root on that net moved the capture
       edge, about 4.4 ps per fF at ss against 65.8 ps of hold margin.
     - medium
     - The capture flip-flops run on an internal clock, and clk2g has its own buffer sized for the logic's clock root.
     - The sign-off bench ``timing`` and the lane load clk2g with the input of an ASAP7 BUFx12f clock buffer
       (2.44 fF) and about 5 fF of route. At tt, ss and ff the demux setup margins are 23.3, 29.7 and 24.5 ps and the
       hold margins 56.3, 41.6 and 65.4 ps (rows demux_setup and demux_hold, schematic, clean-clone CI sign-off run
       of 809b787). With every wire load doubled the hold margin is 44.1, 21.4 and 58.2 ps (``make wireload``).
   * - T3
     - clk0 carried 87 fins against 65 on clk1 to clk3, which delayed slice 0 by about 4 ps at ff and used up the trim's
       reserve for the interpolator step.
     - medium
     - Equal clock loads on the four slices, the pi and clkbuf benches loaded with the real slice load, and the trim
       sized for 6 ps plus half the largest interpolator step at every corner.
     - ``benches/clkbuf.py`` runs the four slice clocks with their real loads and prints ``slice_clock_skew_ps``
       (0.10, 0.04 and 0.14 ps at tt, ss and ff), and the trim span with the real load (-15.9/+14.5, -22.3/+16.0 and
       -10.7/+10.1 ps against 8.7, 9.3 and 9.4 ps needed). The sign-off bench ``pi`` loads the clock with a whole slice
       clock load. The row skew_trim_range needs the mismatch bench, which is not built.
   * - L1
     - The first vote after a pattern change counted words of the old pattern, because the count started right after
       the acknowledgement. The CLK0101 search then ended one code outward, and a start on the late side ended
       6 codes late and ran the trims to their ends.
     - high
     - Every count or vote waits ``settle`` after an acknowledgement and after every change of cal_en or odt_en.
     - The logic bench (``benches/logic.py``): every training case ends with no flag and a skew after trim of at
       most 0.63 ps on the model. No case replays the failing sequence with ``settle`` forced to zero.
   * - L2
     - Trimming under CLK1010 alone aligned slices 0 and 2 to rising crossings and 1 and 3 to falling ones, so the
       eye-centre shift of the ODT spread became 3 to 4 ps of skew at ff.
     - high
     - Each slice trims under CLK1010 and under CLK0101 and keeps the mean of the two codes.
     - The logic bench's case lagging_fall, whose falling crossings lag the rising ones. A copy without the
       CLK0101 trim pass ended with 3.5 ps of skew, the design with 0.5 ps (model).
   * - L3
     - With skews of -5, -3, +3 and +5 ps the summed vote ties over more than one code at a crossing of the right
       slope, and a tie moved the search later, so it bounced until its time-out.
     - medium
     - A tie reached by a move ends the search at that code. Only a tie at the first vote moves later.
     - The logic bench's case start_phase_sweep, with DQ k delayed by k times 15.6 ps and DQ 3 with skews of -5,
       -3, +3 and +5 ps, trains with no flag.
   * - L4
     - A fixed 8 trim codes for one PI code, against about 11 at tt and 16 at ff, moved the instants at each
       re-centring move, so a slice 6 ps from the mean needed 8.65 ps of trim against 8.0 ps at ff.
     - medium
     - The re-centring measures. After each common PI move the trims run again and the mean is taken anew, ending on
       a reversal and keeping the better code.
     - The logic bench's case recentre_forced, whose narrow window forces a common PI move in step 3, ends with a
       skew of at most 2 ps.
   * - L5
     - The self-synchronising checker counted each wrong bit three times, against three slices, so the check step
       could name the wrong slice.
     - low
     - After lock the checker runs a free-running reference, so each wrong bit counts once against its own slice.
     - The logic bench's nominal case moves one slice by +/-8 PI codes with the eye-scan engine and needs errors
       on that slice and none counted on the other three.
   * - C1
     - Word alignment picked the lowest candidate word on a tie of spread 2. A DQ whose marker lands two words after
       another's (a FIFO started a word later and 3 UI more channel) was delayed two more words and ended 4 words
       behind, and each DQ's own check still passed.
     - medium
     - The marker frame is eight words (the marker and 224 zero bits) with a 3-bit frame counter, so a spread of up to
       three words has one latest word. A smallest spread of four words or more ends training with flag ALIGN. The DQ
       of a byte must arrive within 96 UI of each other.
     - The logic bench's cases late_dq_phase0 to late_dq_phase7 (DQ 6 alone 4,310 ps late, the DRAM started 0 to 7
       words into the frame) must train with no flag and equal user words on all DQ, and half_frame_late must end in
       flag ALIGN. On a copy with the previous four-word frame the same cases failed in four of the eight phases.
   * - C2
     - At ff the model's in-slice clock walk gives a largest interpolator step of 6.69 ps and a late trim side of
       8.86 ps, against 6 ps plus half a step (9.35 ps). The CLK0101 pass of L2 needs 1.5 to 2 ps more on that side.
     - medium
     - The trim's switch inverters got the fins of their switches, which moved the late side at ff to 10.2 ps
       (``benches/clkbuf.py``, schematic).
     - The sign-off bench ``mismatch`` reads each trim's reach from its trained code on transistors with mismatch
       (row skew_trim_range, smaller side 8.55 ps at ff, 6.06 ps at ss). The lane and the model train at ff with
       no flag on seed 1.
   * - C3
     - tx_rst reaches each tx_retime2 lane flip-flop on every edge of its clock, so its release can fall in a lane's
       setup and hold window (5 ps after lane 0's ph4 edge at ss in the lane bench).
     - low
     - The 4:1 stage holds tx_data at all ones while tx_rst is high and for four tx_clk cycles after it, so a lane
       that samples the release late or early still sends a one.
     - Every logic bench case checks tx_data at all ones under tx_rst and in the four cycles after it.
   * - C4
     - The pending list quoted the trim span of the 0.6 fF unit and called the logic unbuilt.
     - low
     - The list was rewritten from the runs of this tree.
     - ``signoff/pending``.
   * - U1
     - After training the controller sets write mode. ``tx_en`` follows the write bit while ``odt_en`` stays set, so
       the 40.7 ohm driver pulls against the local 40.3 ohm termination and the DRAM's 40 ohm. The pad's low level
       rises from 0.353 to 0.469 V at tt, and a start written with the write bit keeps ``tx_en`` high through step 1.
     - high
     - ``odt_en``, ``tx_en`` and ``cal_en`` are three flip-flops of one mode state (OFF, CAL, READ, WRITE). Every
       change between two modes passes through OFF for a core cycle, ``tx_en`` is low while training runs, and
       ``cal_en`` is high only in step 1.
     - The logic bench checks the three enables against the Modes table in every core cycle of every case, with a
       turnaround from read to write and back after training (model). The lane takes its read and write enables
       from the logic after training and fails if they are not the table's rows (schematic).
   * - U2
     - The byte logic synthesised to 60,158 cells and 6,863 flip-flops against the plan's 10,000 cells, and missed
       setup at the slow corner by about 1.15 ns on each DQ's path from the bit slip to the slice counts.
     - high
     - One evaluation engine for the byte takes the 32 slices in turn through a three-stage pipeline, each DQ counts
       on the FIFO word before the aligner, the 1:4 stage slips at 8-bit granularity, and the count path has its own
       register stage. The word delay stays a delay line (doc/notes/logic.md, section The shared evaluation engine).
     - The bench ``flow`` takes the byte through the stock flow with one DQ hardened and placed eight times, and
       OpenSTA on the extracted, routed byte at the slow and fast corners meets setup (+0.0207 ns) and hold
       (+0.0090 ns) with no routing violation (rows flow_setup, flow_hold, flow_route, clean-clone CI run of
       1b6d5db, extracted layout of the logic). ``make synth`` prints cells, flip-flops and setup slack before the
       flow. The cell count, 38,602, is not met and stands in ``signoff/pending`` as ``logic_area`` with three
       recorded attempts.
   * - U3
     - Step 3 trims each slice at a 1010 crossing and step 4 then moves every interpolator about 8 codes to the eye
       centre, where each interpolator's phase error differs. The result was 2.29 ps of skew at ss against 2 ps.
     - high
     - The second trim search runs at the next crossing, 16 codes on, with every slice's slope inverted, so the two
       searches bracket the operating code. Each slice then takes the lower or upper code around the mean of its
       two trims by a vote at both crossings.
     - The sign-off bench ``mismatch`` at tt, ss and ff, seeds 1 to 8 (row skew_after_trim, transistors at the
       trained codes): 0.99, 1.37 and 1.12 ps at worst in the clean-clone CI sign-off run of 809b787, with the
       slicer clock buffer sized for its load and the interpolator at four times its fins.
   * - U4
     - The mismatch bench used the codes of a training that ended in a flag, and ``make cal`` with one seed above 8
       asked for a DQ that does not exist.
     - medium
     - The bench ends with an error and no row figures when training flags. Seeds go to DQ in the order given,
       and DQ without a seed of their own train on the first seed's draw.
     - ``tests/test_mismatch.py`` plants a flag through the bench's main for seed 11 and for seeds 1 to 8 and
       checks that no row figure is printed, and tests the seed layout for seed 11, seeds 1 to 8 and garbled lists.
       ``make cal SEED=11 CORNER=tt`` ran to its figures.
   * - U5
     - A step time-out fired while the DQ engines were still looping, and a start after the flag was lost on an
       engine that was still waiting, which then raised ``done`` for step 1 with its old codes.
     - medium
     - One sequencer drives the shared engine, so a flag or a start ends everything at once. A start resets every
       code and restarts training from step 1, and every sub-step has its own time-out.
     - The logic bench's case ``abort_retry`` flags in the middle of step 3 on purpose, starts again and checks
       that the retry runs from step 1 with every DAC code 0, every trim 32 and every common PI code back at 0, and
       then trains with no flag.
   * - U6
     - SCAN_CTRL accepted PI offsets from -16 to +15 codes while the retiming rows cover 8, and ``rd_valid`` stayed
       high while a scan point ran, so 65 errors in 128 decisions reached ``rd_word`` as valid data.
     - medium
     - A PI offset outside -8 to +8 answers ``pslverr`` and starts no point, and ``rd_valid`` is low while a point
       runs.
     - The nominal case of the logic bench scans one slice at +8 and -8, asks for +10 and checks the refusal,
       ``rd_valid`` and the other slices' counts.
   * - V1
     - The sub-step time-out's count came after the sequencer's case in the same block, so it overrode every
       restart. A clean training of about 8,430 core cycles (inside 20 us) would end in flag CHECK.
     - high
     - The count comes before the case, so a sub-step's restart wins, and the flag check comes after it.
     - The logic bench's case ``substep_timeouts`` sets the step time-out to 1,500 core cycles, above every
       sub-step of a clean training and below the whole training, and must end with no flag.
   * - V2
     - ``rd_valid`` rose as soon as the scanned slice's codes were back, while 6 to 9 words sampled at the moved
       codes were still in the data path.
     - medium
     - A scan point waits ``settle`` core cycles after the walk back before it ends, and ``rd_valid`` stays low
       until then.
     - The nominal case checks the user words on every DQ right after a scan point.
   * - V3
     - The scanned slice was read live from SCAN_CTRL, so a write during a point moved two interpolators by 8 codes
       in one core cycle.
     - medium
     - The point keeps its own slice and DQ, and a SCAN_CTRL write while a point or training runs answers
       ``pslverr``.
     - The nominal case writes SCAN_CTRL during a point and checks the refusal. Every case counts core cycles in
       which a PI code changes by more than one Gray bit.
   * - V4
     - The eye scan never asked the DRAM for its pattern, so after training every point would count errors on an
       undriven line. The testbench hid it by setting the pattern itself.
     - medium
     - A point asks the DRAM for PRBS7 (PRBS15 with ``CTRL.prbs15``) by the handshake, runs in read mode, and asks
       for HIZ again at its end.
     - The testbench's DRAM drives only what the handshake asks for. The nominal case's point at the trained codes
       must count no error.
   * - V5
     - Leaving step 1, the DRAM was asked for CLK1010 while ``cal_en`` was still high, so its driver pulled against
       the cal switch for about 10 ns, and ``cal_settle`` was counted from before ``cal_en`` rose.
     - low
     - The mode goes to OFF before the handshake of step 2, and ``cal_settle`` counts from the cycle ``cal_en`` is
       high.
     - The logic bench's mode check counts every core cycle in which the DRAM drives a pattern while ``cal_en`` is
       high.
