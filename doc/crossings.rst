Crossing runs
=============

The corners of CI pair slow transistors with low supply, cold and slow wires, and fast transistors
with high supply, heat and fast wires. The shortest bench of each block was also run once, outside
CI, at the crossings that the specification's ranges allow. Slow and cold at low supply is the ss
corner of CI itself. The other crossings are fast transistors at 1.08 V and 85 C (ff_low), slow
transistors at 1.08 V with best-case wires (ss_fastwire, -20 C) and fast transistors at 1.32 V with
worst-case wires (ff_slowwire, 85 C). The wire corner scales the kit's cparasitic loads of the
schematic blocks. The extracted column holds plain capacitors, which no corner scales.

A row with its own temperatures keeps them, so the column benches ran at -20 and 85 C at each
crossing. Every figure below is from ``signoff sim`` on a scratch configuration that adds the three
corners to signoff/rosmid.toml or signoff/rf_column.toml. The column is the extracted layout,
and the other blocks are schematics.

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Crossing
     - Figure
     - Row
   * - rf_cell, butterfly
     - ss, 1.08 V, -20 C; ff_low
     - critical supply 0.174 V; 0.196 V
     - critical_supply, at most 0.90 V
   * - rf_cell, writability
     - ss, -20 C; ff at 1.08 V, -20 C
     - write trip 197.6 mV; 262.6 mV
     - writability, at least 100 mV
   * - rf_cell, snm (40 seeds)
     - ff_low, -20 and 85 C
     - worst 376 mV
     - hold_snm, at least 120 mV
   * - rf_column, alone
     - ff_low, ss_fastwire, ff_slowwire, each at -20 and 85 C
     - 4 reads in every run
     - column_alone, at least 4
   * - critical row and column, column
     - ff_low
     - 4 words, access 1.61 ns, release margin 0.60 ns
     - function_corners, access_time, release_margin
   * - critical row and column, column
     - ss_fastwire
     - 4 words, access 2.73 ns, release margin 0.88 ns
     - function_corners, access_time, release_margin
   * - critical row and column, column
     - ff_slowwire
     - 4 words, access 1.09 ns, release margin 0.47 ns
     - function_corners, access_time, release_margin
   * - read path, read_margin (2 seeds)
     - ff_low, -20 C
     - strobe margin 0.282 ns, 0-column output 0.28 mV
     - read_margin, read_zero_held
   * - read path, read_margin (2 seeds)
     - ss_fastwire, -20 C
     - strobe margin 0.489 ns, 0-column output 0.23 mV
     - read_margin, read_zero_held
   * - read path, read_margin (2 seeds)
     - ff_slowwire, -20 C
     - strobe margin 0.201 ns, 0-column output 0.28 mV
     - read_margin, read_zero_held

No block stopped working and no row was missed at a crossing. The smallest strobe margin is the one
with fast transistors and slow wires (0.201 ns), where the read-margin row's minimum of 0.20 ns
was met with 2 seeds only. That minimum is the output register's setup time in the kit's slow
Liberty. The fast Liberty (1.32 V, -40 C) gives at most 0.073 ns for the same edge, so the margin
at fast corners is about three times the register's need. The read-margin row is held at ss and
sf, where the strobe margin is largest in time but the setup need is highest. Its 40-seed runs at
fast corners were not made.

Rosmid32
--------

The rosmid32 critical-row-and-column bench (both banks reduced, the drawn column in each) was run
once, outside CI, at the same three crossings: ``signoff sim`` on a scratch configuration that
adds ff_low, ss_fastwire and ff_slowwire to signoff/rosmid32.toml, with its column bench at 6.0 ns.
Slow and cold at low supply is again the ss corner of CI. Each crossing ran at its own temperature
and at -20 C, because the fast and cold rows of rosmid32 also take the column bench at -20 C. The
figures are from the circuit with the select delay cell (design failures, "Output select 0.04 ns
behind bank 0's data").

.. list-table::
   :header-rows: 1

   * - Crossing
     - Word checks
     - Access time
     - Select spare
     - Bank loop skew
   * - ff_low, 85 C
     - 8 of 8
     - 2.090 ns
     - 0.101 ns
     - 0.008 ns
   * - ff_low, -20 C
     - 8 of 8
     - 2.092 ns
     - 0.085 ns
     - 0.002 ns
   * - ss_fastwire, -20 C
     - 8 of 8
     - 3.436 ns
     - 0.102 ns
     - 0.009 ns
   * - ff_slowwire, 85 C
     - 8 of 8
     - 1.515 ns
     - 0.084 ns
     - 0.016 ns
   * - ff_slowwire, -20 C
     - 8 of 8
     - 1.437 ns
     - 0.068 ns
     - 0.007 ns

No read crossed half supply twice, and every row of the bench (function_corners,
function_fast_cold, access_time, select_spare, bank_loop_skew and their fast and cold copies) was
met at every crossing. The smallest select spare, 0.068 ns, is with fast transistors, slow wires
and cold. It is 0.010 ns under the spare of the fast and cold run with the kit's matched wires
(0.078 ns, ``signoff sim`` of the same circuit), and it stays above zero, so nothing was mended. Slow transistors with fast
wires read in 3.436 ns, 0.10 ns under the ss corner of CI (3.537 ns in the run that measured the
delay cell).

Sleep blocks
------------

rf_sleep and rf_header were run at the crossings by the rosmid wake bench from rails at 0 V and
by the entry bench, on the critical-row netlist with the extracted column (``signoff sim`` on a
scratch configuration that adds the three corners to signoff/rosmid.toml, after the sign-off run
of this change). The wire corner also scales the kit's MIM capacitors of rf_sleep's two ramps, so
ss_fastwire pairs the slowest headers with the shortest release delay.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Words read at 60 ns
     - Release of CLAMP and reset
     - Highest wordline
   * - wake_cold
     - ss_fastwire, -20 C
     - 2 of 2
     - 42.1 ns
     - 7.2 mV
   * - wake_cold
     - ff_low, 85 C
     - 2 of 2
     - 41.7 ns
     - 2.0 mV
   * - wake_cold
     - ff_slowwire, 85 C
     - 2 of 2
     - 34.7 ns
     - 2.4 mV
   * - entry
     - ff_low, -20 C
     - word 0 held in 16 of 16 cells
     -
     - 5.5 mV

Every row of both benches was met at every crossing. With best-case capacitors the release came
8.4 ns earlier than at the ss corner of CI (50.5 ns), and both words were still read right, but
the rails' level at the release was not saved in these runs.
