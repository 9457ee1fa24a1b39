Design review
=============

The plan of almeye was reviewed before design work, from the requirements and the plan alone, by working concrete
cases through it. Each finding below was shown with a failing case. A second review of the plan added the cases S1 to
S6. The table gives the case, its severity, the fix, and the test or run that covers it. Where nothing covers a finding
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
     - Not yet covered. The mismatch bench and the logic bench are not built.
   * - R2
     - A slice 55 mV off with a +/-45 mV DAC ends its search at full scale and training reports success.
     - high
     - A one-LSB tracking loop after the search ends only on a sign reversal, with a flagged time-out.
     - Not yet covered. The logic is not built.
   * - R3
     - At ff the switched load shrinks and the buffer speeds up, so +/-8 ps at tt becomes +/-5.5 ps.
     - high
     - The trim spans at least +/-8 ps at every corner in steps of at most 1 ps, and the common PI code moves the
       mean trim to mid-scale before a second trim pass.
     - ``benches/clkbuf.py`` at tt, ss and ff (span and step of the transistor clkbuf_trim). The row
       skew_trim_range needs the mismatch bench, which is not built.
   * - R4
     - Linear sweeps run DQ by DQ on one eye-scan engine take about 72 us against 20 us.
     - high
     - Each DQ centres itself by bisection, all eight in parallel.
     - Not yet covered. The model and the logic are not built.
   * - R5
     - The write retiming took the receive 2 GHz clock, whose phase follows the read code.
     - high
     - The write chain has its own clock divider from ph0 (leaf ``tx_clkdiv``).
     - The lane's write run, whose write clock comes from ph0 through ``tx_clkdiv``. The logic case that writes
       while the read code sweeps is not built.
   * - R6
     - Eight seeds of full sweeps cost about 51 CPU minutes a corner.
     - high
     - Only what a draw changes is rerun, four jobs at a time, and every bench has a CPU budget.
     - The lane prints ``cpu_seconds``. The mismatch bench is not built.
   * - R7
     - A binary PI code step from 31 to 32 passes through 0 or 63 and adds or drops a clock edge.
     - medium
     - The PI takes Gray code, the logic steps it one code at a time, and the dividers reset synchronously.
     - The sign-off bench ``pi`` steps the code through all 64 codes and every sector boundary and counts output
       edges (figures ``edges_missing`` and ``edges_extra``, 0 at every corner). The logic assertion is not built.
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
     - Not yet covered. The mismatch bench is not built.
   * - R10
     - A cal switch of 1 to 3 kohm leaves 5 to 55 mV on the 9 pF line after 32 ns.
     - medium
     - The cal switch is at most 300 ohm, offset calibration waits 200 ns, and the line's RC goes into the model.
     - ``benches/frontend.py`` measures the cal switch at every corner. The cal-mode run of the line from VDDQ is
       not built.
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
     - Not yet covered. The model bench is not built.
   * - S1
     - The core clock comes from the write chain, and the core's own tx_rst resets that chain, so the core can stop
       its own clock for good.
     - high
     - The write divider is its own leaf (``tx_clkdiv``), reset only by an outside reset that it synchronises to
       ph0. The core's register may reset only the write retiming.
     - The lane drives the outside reset of ``tx_clkdiv``. The logic is not built, so the rule for tx_rst stands in
       ``signoff/pending``.
   * - S2
     - Two DQs that lock two UI apart each pass their own PRBS check, and the controller reads wrong bytes.
     - high
     - A training step sends a word marker and slips each DQ until all eight words match, or flags a failure.
     - Not yet covered. The logic is not built.
   * - S3
     - A PI step of two codes can straddle the half-code window of the skew step, so training alternates until
       its time-out on a good part.
     - medium
     - The PI move ends on a direction reversal and keeps the better code, and the trim is sized for 6 ps plus
       half the largest PI step.
     - The sign-off bench ``pi`` prints the largest one-code step, at most 1.74 codes (ff), so half a step is at
       most 3.4 ps and the trim needs 9.4 ps a side. ``benches/clkbuf.py`` gives -10.0/+9.4 ps at ff, which just
       covers it. The logic is not built.
   * - S4
     - Slices placed symmetrically about a crossing of the wrong slope vote to a tie, and phase search never
       ends.
     - medium
     - A tie before any reversal keeps stepping in one fixed direction, and only a reversal in the stable direction
       is accepted.
     - Not yet covered. The logic is not built.
   * - S5
     - Training needs four DRAM states but has no request or acknowledgement, so one DQ can drive against
       another's calibration.
     - medium
     - A pattern request and acknowledgement hold all eight DQ at each pattern change.
     - Not yet covered. The logic is not built.
   * - S6
     - Slice 1 is retimed by clock 0 and changes on the same edge that makes the demux capture it.
     - medium
     - Slices 1 and 2 pass a latch that is open while clock 0 is low, every slice is captured on both edges of the
       divided clock, and the bit order is assigned to match.
     - The sign-off bench ``timing`` (``benches/serdes_timing.py``) holds the demux's setup and hold margins for
       every slice at tt, ss and ff (rows demux_setup and demux_hold), the planted fault demux_slice1_race takes
       slice 1 ahead of its latch and must fail the row serdes_bits, and the lane's read run checks the bit order.
