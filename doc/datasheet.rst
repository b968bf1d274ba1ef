Rosmid datasheet
================

Rosmid is a 16-word by 16-bit two-port register file for IHP SG13G2. It runs from one supply of
1.08 to 1.32 V over -20 to 85 C. The write port and the read port each have their own clock, and a
read and a write can happen in the same cycle as long as they address different words. The figures
in this datasheet name the bench that made them. The column (16 cells, precharge, write driver and
sense) is drawn, and every bench of the macro uses its extraction. The decoders, the replica, the
delay line and the controller are simulated from their schematics, with wire loads taken from the
extraction of the drawn column. The bit-cell figures come from the cell's schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - WCLK
     - input
     - write clock, rising edge
   * - WEN
     - input
     - write enable, sampled at WCLK
   * - WADDR[3:0]
     - input
     - write address, sampled at WCLK
   * - WDATA[15:0]
     - input
     - write data, sampled at WCLK
   * - RCLK
     - input
     - read clock, rising edge
   * - REN
     - input
     - read enable, sampled at RCLK
   * - RADDR[3:0]
     - input
     - read address, sampled at RCLK
   * - RDATA[15:0]
     - output
     - read data, held until the next read
   * - RST_N
     - input
     - asynchronous reset of the controller and of RDATA, active low; the array is not cleared
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operation
---------

A write starts at the rising WCLK edge when WEN is high. The controller registers the address and
data, the write decoder opens one write wordline and the drivers pull one bitline of each pair low.
A delay line ends the pulse after several cell write times, and its earlier tap keeps the drivers
on until the wordline has closed. Idle write bitlines sit at VDD.

A read starts at the rising RCLK edge when REN is high. The precharge of the read bitlines turns off
and one read wordline opens. A cell storing 1 discharges its read bitline, and a skewed inverter
detects it. A replica column on the same wordlines, slower than any data column, strobes the
sixteen output registers and ends the pulse. The precharge returns once a dummy wordline, loaded
like a real one, has fallen. RDATA changes once per read, from the old word to the new one.

The macro is self-timed inside a cycle. A clock edge that arrives while the previous access of the
same port is still under way is lost, because the pulse flip-flop is held in reset until its done
signal falls. The shortest cycle has not been characterised yet. Every bench so far ran at 5 ns or
longer at tt and 6 ns at every corner.

The strobe is set by the replica, which must switch after the slowest data column with room for
the output register's setup time. Under kit mismatch (40 seeds at ss and sf, -20 C) the sense
output of a column reading 1 is ahead of STROBE by at least 0.28 ns, against the register's
setup time of 0.19 ns in the kit's slow Liberty.

Reset and low supply
--------------------

RST_N clears every register of the controller and the output registers. With both clocks stopped,
every wordline is low, the read bitlines are precharged and the write bitlines are at VDD, so the
array only leaks. The supply may sag below 1.08 V with the clocks stopped and return, and RST_N
must be held low through any such sag, because a controller flip-flop can otherwise wake set and
write a stale word. A read of the word being written in the same cycle returns an undefined value.

The sag bench writes words 0 and 15 at 1.2 V, stops both clocks with RST_N low, lets the supply
fall to 0.90 V and back, then to 50 mV above the corner's own critical supply and back, and reads
both words after RST_N is released. Both words survive at fs, 85 C (floor 0.303 V) and at ss,
-20 C (floor 0.224 V), on the critical-row netlist with the drawn column.

Characteristics
---------------

Runs named "drawn column" hold the extraction of the drawn column in place of every rf_column, with
the other blocks as schematics. The critical-row bench keeps column 0 drawn and turns columns 1 to
15 into load columns (the cells of words 0 and 15 and their periphery, with the other rows as
devices on the bitlines). Every figure is from the sign-off run of CI.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Run
   * - Access time, RCLK to the latest RDATA bit at half supply
     - ss, 1.08 V, -20 C
     - 2.81 ns
     - at most 4.0 ns
     - column bench, drawn column
   * - Access time
     - ff, 1.32 V, -20 C
     - 1.06 ns
     -
     - column bench, drawn column
   * - Access time
     - tt, 1.2 V, 25 C
     - 1.60 ns
     -
     - macro bench, drawn columns
   * - Strobe margin, sense output of a column reading 1 to STROBE, 40 seeds
     - sf, 1.08 V, -20 C
     - 0.282 ns worst
     - at least 0.20 ns (project row)
     - read_margin bench, drawn column
   * - Critical supply, hold butterfly with 2.5 sigma offsets
     - fs, 85 C
     - 0.253 V
     - at most 0.90 V
     - butterfly bench, cell schematic
   * - Retention supply, 1 us hold, same offsets
     - fs, 85 C
     - 0.25 V (0.24 V loses data)
     - within 30 mV of the critical supply
     - retention bench, cell schematic
   * - Hold static noise margin, 40 seeds
     - ss, fs, sf, 1.08 V, -20 and 85 C
     - 391 mV, worst of 240 samples (fs, 85 C)
     - at least 120 mV
     - snm bench, cell schematic
   * - Static write trip with 2.5 sigma offsets against the write
     - sf, 1.08 V, -20 C
     - 157 mV
     - at least 100 mV (project row)
     - writability bench, cell schematic
   * - Core supply current, one read and one write a cycle
     - tt, 1.2 V, 20 MHz
     - 51.9 uA
     - at most 70 uA
     - power bench, drawn columns
   * - Standby current, whole macro, clocks stopped
     - ff, 1.32 V, 85 C
     - 2.63 uA
     - at most 1 uA (stretch, missed)
     - standby bench, drawn columns
   * - Column area, 16 cells with periphery
     - drawn
     - 5.21 by 82.15 um (428 um2), 26.75 um2 a bit
     -
     - layout
   * - Cell area
     - drawn
     - 5.21 by 3.06 um (15.9 um2)
     -
     - layout

The supply current is taken from the core supply alone, with the controller on its own supply,
over two whole cycles in which every written bit toggles and all sixteen outputs change. It rose
from 45.4 uA on the first cut's schematic to 51.9 uA, because the drawn bitlines carry more wire
than was estimated and the replica now carries device loads.

Curves
------

.. figure:: butterfly_fs.png

   Hold butterfly of the cell with the six 2.5 sigma offsets at fs, 85 C, at 1.08 V and at 0.26 V,
   just above the critical supply of 0.253 V where the Q=1 lobe closes. Schematic, butterfly bench.

.. figure:: access_corners.png

   Access time at every corner and both temperature ends. Column bench of the sign-off run of CI,
   with the drawn column.

Both plots are generated by ``scripts/plots.tcl`` from a butterfly run folder and the values.csv
of a sign-off run.

.. figure:: rf_column_layout.png

   The periphery and the first four rows of the drawn column, from the bottom edge: output driver,
   output register turned by 90 degrees, sense inverter and keeper, write driver, precharge, then
   the cells. Drawn by ``make layout-png``.

