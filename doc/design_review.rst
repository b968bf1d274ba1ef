Design review
=============

The architecture was checked before the first circuit was written, from the specification and the
plan alone. Each finding below is a failing case worked through by hand. The plan was changed for
each one, and every fix is in the first-cut netlists. The last column says what has been run against
it so far. Cases C1 to C3 come from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and state
   * - R1
     - The write drivers were enabled by the write pulse alone, which ends before the far end of
       the write wordline has fallen (about 0.3 ns at ss). The written word then sat under an open
       wordline with both write bitlines high, the read condition that the cell is not sized for.
     - high
     - WE is the write pulse held on by the RELEASE tap of rf_wdelay, six stages down the line, so
       the bitlines return only after the wordline has closed.
     - Column bench figure release_margin_ns, held above 0 by the project row release_margin at
       every corner. Run on the schematic at every corner.
   * - R2
     - The decoder enable entered the row gates while the new address was still in the predecoder.
       Writing word 0 then word 15 on the next edge opened the old row for one predecoder delay
       with the new data on the bitlines. The read port had the same race.
     - medium
     - The enable passes the same buffer and NAND stages as an address bit, plus one inverter
       pair. EN also enters the last NAND directly, so the rows close one stage after EN falls.
     - Column bench writes 0 then 15 and 15 then 0 on consecutive edges, reads both words back,
       and counts them in words_passed. Run on the schematic at every corner.
   * - R3
     - A write bitline falling or rising during a read couples about 0.1 V into the read bitline,
       which can give a false 1 at the strobe or slow a real 1 past it.
     - medium
     - A supply track beside each read bitline in the drawn column, with the keeper and the
       inverter threshold sized for the extracted coupling.
     - Coupling bench with WCLK stepped against RCLK. Not built, listed in signoff/pending.
   * - R4
     - After a deep sag a controller flip-flop can wake set and write a stale word.
     - medium
     - RST_N must be held low through any sag below 1.08 V. The datasheet states the rule.
     - Sag bench. Not built, listed in signoff/pending.
   * - R5
     - Registers that RST_N did not clear stayed unknown until their first clock.
     - medium
     - Every register of rf_ctrl is cleared by RST_N.
     - Row controller_reset. Not built, listed in signoff/pending.
   * - R6
     - A configuration for the drawn column would include a limits file that is not locked.
     - high
     - No rf_column configuration exists until its limits file is locked.
     - signoff run on the column configuration once the layout exists. Not built.
   * - R7
     - The data column keeper slows a read while the replica had none, which left the strobe
       margin at 0.7 to 2.7 sigma at sf, -20 C.
     - high
     - rf_replica uses the rf_sense front end with the same keeper and two stacks a row on the
       larger load.
     - Read-margin bench with 40 seeds at ss and sf, -20 C. Not built, listed in signoff/pending.
   * - R8
     - The strobe reaches the column next to the decoders last, so timing one far bit misses the
       latest output, and judging one bit passes a wrong word.
     - medium
     - Every bit of words 0 and 15 is judged and the access time is the latest of the 16 outputs.
     - Column bench rows function_corners and access_time. Run on the schematic at every corner.
   * - R9
     - The standby budget gave the cells half of 1 uA, although the controller and periphery leak
       more than the 272 cells.
     - medium
     - 0.25 uA for the cells, 0.40 uA for the periphery and 0.35 uA for the controller.
     - Standby bench on the whole macro at ff, 85 C (row standby_leakage, a stretch).
   * - R10
     - Whole-macro runs could reach the time limit of one run.
     - high
     - The cost of a run is measured and written in the README. KLU is used, and the column bench
       falls back to load columns if one run at ss exceeds 8 minutes.
     - CPU times in the README.
   * - R11
     - The access budget used flip-flop delays below the kit's slow Liberty and had no line for
       the precharge release.
     - low
     - Budget lines from the slow Liberty, with a precharge line.
     - Row access_time at every corner.
   * - R12
     - Arithmetic slips in the energy and CPU tables.
     - low
     - Corrected in the plan.
     - None needed.
   * - C1
     - RST_N asserted during a write clears the write pulse, the address and the data at once.
       The delayed decoder enable is still high when the address reaches 0, so word 0 is written.
     - high
     - WA and WD are cleared only once WE has fallen, and the decoder enable falls one stage after
       the write pulse. A reset that comes before RELEASE has risen still drops WE early, but the
       enable is then already low, so no wordline opens.
     - Reset bench: every word written with FFFF, RST_N pulled low 0.1, 0.3, 0.6, 1.0 and 1.6 ns
       into writes of 0000 to word 5, then the fifteen other words read back. Project row
       reset_during_write at ff, -20 C, met on the schematic (15 of 15 words).
   * - C2
     - The controller had no sign that the read wordline had fallen, so the precharge either never
       returned or fought the open read stacks and raced the strobe.
     - medium
     - rf_decoder drives a dummy row, always selected and loaded like a real one. PRE_N is the
       read pulse or the far end of that dummy row (RWLD), so the precharge returns only after
       the wordlines have closed, several stages after the strobe.
     - Column bench at every corner, which reads words back to back. Run on the schematic.
   * - C3
     - A column extracted alone has no capacitance to its neighbour, whose write bitline can pull
       a read bitline down by about 0.2 V.
     - medium
     - A supply track on both sides of every read bitline, including at the column edge, and the
       coupling row takes its parasitics from an extraction of abutted columns.
     - Not built (no layout yet), listed in signoff/pending.
