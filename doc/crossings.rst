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
