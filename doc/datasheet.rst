Rosmid datasheet
================

Rosmid is a 16-word by 16-bit two-port register file for IHP SG13G2. It runs from one supply of
1.08 to 1.32 V over -20 to 85 C. The write port and the read port each have their own clock, and a
read and a write can happen in the same cycle as long as they address different words. The array
is made of 8T cells with a decoupled read port, and both ports are self-timed: a replica column
ends each read and a delay line ends each write. The data survive a supply sag to 0.90 V and far
below, with the clocks stopped and RST_N held low.

The column (16 cells, precharge, write driver and sense) is drawn, and every transistor bench of
the macro uses its extraction. The decoders, the replica, the delay line and the controller are
simulated from their schematics, with wire loads taken from the extraction of the drawn column.
Each figure below names the run that made it and says whether it comes from the model, the
schematic or the extracted column. Unless another run is named, figures are from the sign-off run
of CI.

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
A delay line ends the pulse after several cell write times. Its release tap rises with the pulse
and falls six stages after it, and it keeps the drivers on and the write address registered until
the wordline has closed, even when RST_N cuts the pulse short. Idle write bitlines sit at VDD.

A read starts at the rising RCLK edge when REN is high. The precharge of the read bitlines turns off
and one read wordline opens. A cell storing 1 discharges its read bitline, and a skewed inverter
detects it. A replica column on the same wordlines, slower than any data column, strobes the
sixteen output registers and ends the pulse. The precharge returns once a dummy wordline, loaded
like a real one, has fallen. RDATA changes once per read, from the old word to the new one.

A read of the word that is written in the same cycle returns an undefined value. The two clocks may
be asynchronous to each other.

Timing
------

Access time runs from RCLK at the pin to the latest RDATA bit at half supply, with every output
loaded by a kit inverter and 20 fF.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Run
   * - Access time
     - ss, 1.08 V, -20 C
     - 2.81 ns (limit 4.0 ns)
     - column bench, extracted column
   * - Access time
     - ss, 1.08 V, 85 C
     - 2.73 ns
     - column bench, extracted column
   * - Access time
     - sf, 1.08 V, -20 and 85 C
     - 2.15 and 2.10 ns
     - column bench, extracted column
   * - Access time
     - fs, 1.08 V, -20 and 85 C
     - 2.11 and 2.08 ns
     - column bench, extracted column
   * - Access time
     - tt, 1.2 V, -20 and 85 C
     - 1.62 and 1.65 ns
     - column bench, extracted column
   * - Access time
     - ff, 1.32 V, -20 and 85 C
     - 1.06 and 1.13 ns
     - column bench, extracted column
   * - Shortest read cycle
     - ss, 1.08 V, -20 C
     - 5.0 ns
     - ``make cycle``, extracted column
   * - Shortest write cycle
     - ss, 1.08 V, -20 C
     - 4.5 ns or less
     - ``make cycle``, extracted column
   * - Input setup time to its clock at the pin (WEN, WADDR, WDATA, REN, RADDR)
     - slow and fast Liberty, 5% derate
     - 0.72 ns
     - ctrl_flow, routed controller
   * - Input hold time after its clock at the pin
     - slow and fast Liberty, 5% derate
     - -0.16 ns
     - ctrl_flow, routed controller

The access time at every corner and both ends of the temperature range is also plotted below.
The shortest cycles come from ``make cycle``, which runs the critical-row bench at ss, 1.08 V, -20 C
with both clocks at 3.5, 4.0, 4.5 and 5.0 ns and was run once outside CI. At 5.0 ns every word
check passed. At 4.5 ns the third of three back-to-back reads was lost and every write was right.
A read clock edge that arrives while the previous read is still under way is lost, because the
read pulse flip-flop is held in reset until the replica output has fallen again. That happens
4.22 ns after RCLK at ss (model bench block run), and the write port's done signal falls 4.07 ns
after WCLK. At 4.0 and 3.5 ns RDATA stayed at the first word read. Every clock must therefore stay
at or above 5.0 ns at the slow corner.

The input setup and hold times are those of the controller as routed by the stock OpenROAD flow
(the ctrl_flow bench), with zero input delay against the clock at the pin. The flow places hold
buffers on the data inputs, so the hold time is negative. The transistor benches use the
controller as synthesised without buffers, and they change every input half a period from the
clock edge.

The strobe is set by the replica, which must switch after the slowest data column with room for
the output register's setup time. Under kit mismatch (40 seeds at ss and sf, -20 C) the sense
output of a column reading 1 is ahead of STROBE by at least 0.28 ns, against the register's
setup time of 0.19 ns in the kit's slow Liberty (read_margin bench, extracted column).

Reset and low supply
--------------------

RST_N clears every register of the controller and the output registers. A reset inside a write
leaves the word being written undefined and every other word intact (reset bench, five reset
points, ff, -20 C, and the controller bench, eight reset points, model). With both clocks
stopped, every wordline is low, the read bitlines are precharged and the write bitlines are at
VDD, so the array only leaks.

The supply may sag below 1.08 V with the clocks stopped, and RST_N must be held low through any
such sag, because a controller flip-flop can otherwise wake set and write a stale word. The sag
bench writes words 0 and 15 at 1.2 V, stops both clocks with RST_N low, lets the supply fall to
0.90 V and back, then to 50 mV above the corner's own critical supply and back, and reads both
words after RST_N is released. Both words survive at fs, 85 C (floor 0.303 V) and at ss, -20 C
(floor 0.224 V), on the critical-row netlist with the extracted column.

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Run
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
     - 52.0 uA
     - at most 70 uA
     - power bench, extracted columns
   * - Standby current, whole macro, clocks stopped
     - ff, 1.32 V, 85 C
     - 2.64 uA
     - at most 1 uA (stretch, missed)
     - standby bench, extracted columns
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
   * - Controller area
     - routed
     - 2312 um2 of cells in a core of 65 by 65 um
     -
     - ctrl_flow

The supply current is taken from the core supply alone, with the controller on its own supply,
over two whole cycles in which every written bit toggles and all sixteen outputs change.

Energy and model figures at every corner
----------------------------------------

The model bench measures, at each corner, the block delays that the model takes as its
parameters, and the energy of one access as the integrated charge of the whole macro's supply
(controller included) over a 6 ns cycle with both clocks running. The read cycle reads a word
that turns all sixteen outputs, and the write cycle writes a checkerboard. The model's access time
comes from an Icarus run of the model, and the transistor access time from a deck of the whole
read path with the extracted column, on the same cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - Energy per read
     - Energy per write
     - Model access
     - Transistor access
     - Error
     - Strobe margin
     - Critical supply
   * - tt, 1.2 V, 25 C
     - 2.62 pJ
     - 1.91 pJ
     - 1.608 ns
     - 1.622 ns
     - 0.87%
     - 0.291 ns
     - 0.183 V
   * - ss, 1.08 V, -20 C
     - 2.13 pJ
     - 1.59 pJ
     - 2.802 ns
     - 2.811 ns
     - 0.30%
     - 0.504 ns
     - 0.174 V
   * - ff, 1.32 V, 85 C
     - 3.34 pJ
     - 2.41 pJ
     - 1.100 ns
     - 1.112 ns
     - 1.03%
     - 0.204 ns
     - 0.196 V
   * - fs, 1.08 V, 85 C
     - 2.12 pJ
     - 1.55 pJ
     - 2.062 ns
     - 2.080 ns
     - 0.85%
     - 0.378 ns
     - 0.253 V
   * - sf, 1.08 V, -20 C
     - 2.11 pJ
     - 1.53 pJ
     - 2.112 ns
     - 2.147 ns
     - 1.62%
     - 0.375 ns
     - 0.187 V

The strobe margin here is that of the nominal drawn column, without mismatch. The limit on the
error is 15% at every corner.

Model
-----

model/rosmid_model.sv is a timed real-number SystemVerilog model with the macro's pins, a real
supply input VDD and a real output ENERGY in pJ. It is the controller's own RTL (rtl/rf_ctrl.sv)
with model/rf_core_model.sv, which stands for everything else and returns WDONE, RELEASE, RDONE
and RWLD to the controller after its delays. It compiles with Icarus Verilog (``iverilog
-g2012``) and other SystemVerilog simulators.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run of the model bench
   * - T_WCONTROL, T_RCONTROL
     - clock to pulse in the controller, placed on all its outputs
     - write and read blocks, WCLK to wpulse and RCLK to rpulse
   * - T_DECODE
     - pulse to the far end of a wordline
     - read block, rpulse to RWL15
   * - T_BITLINE
     - read wordline to STROBE through the replica
     - read block
   * - T_OUTPUT
     - STROBE to RDATA at half supply
     - read block, drawn column's register and driver
   * - T_PRECHARGE
     - precharge on to RDONE low
     - read block
   * - T_WRITE, T_RELEASE
     - pulse to WDONE, and pulse low to RELEASE low
     - write block
   * - STROBE_MARGIN
     - STROBE after the slowest column's sense output; a negative margin reads X
     - read block, drawn column reading 1
   * - E_READ, E_WRITE
     - energy of one access at V_REFERENCE, scaled with the square of VDD
     - transistor read path, supply charge
   * - V_REFERENCE
     - supply of the corner
     - corner
   * - V_CRITICAL
     - critical supply; below it every stored word turns X
     - butterfly at the corner, 2.5 sigma offsets

The model's access time is T_RCONTROL + T_DECODE + T_BITLINE + T_OUTPUT. A word written or read
with VDD below 1.08 V turns X, and so does RDATA of such a read. A supply below 1.08 V while RST_N
is high turns the whole array X, because a controller flip-flop could then wake set. A write cut
short by RST_N leaves its word X, and a write address or data change while a write wordline is
still open turns the words involved X. The defaults of the parameters are the typical corner's.
For another corner, take the parameters.svh that the model bench writes into its run folder
(build/signoff/rosmid/... after ``signoff run``, or the folder that ``signoff sim
signoff/rosmid.toml model --corner ss`` names) and pass it to the instance:

.. code-block:: systemverilog

   rosmid_model #(
   `include "parameters.svh"
   ) ram (
       .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata),
       .RCLK(rclk), .REN(ren), .RADDR(raddr), .RST_N(rst_n),
       .VDD(vdd), .RDATA(rdata), .ENERGY(energy)
   );

Controller implementation
-------------------------

rf_ctrl goes through the kit's stock OpenROAD flow (``make flow``) at the slow and fast corners
with a 5% derate. WCLK and RCLK are asynchronous clocks of 6.0 ns. The returns from the array
(WDONE and RELEASE against WCLK, RDONE and RWLD against RCLK) are constrained by the earliest
edge of the model bench's block runs at ff and the latest at ss, so the clears they drive get
recovery and removal checks. The routed block has no route violation, a worst setup slack of
0.146 ns and a worst hold slack of 0.109 ns.

Curves
------

.. figure:: butterfly_fs.png

   Hold butterfly of the cell with the six 2.5 sigma offsets at fs, 85 C, at 1.08 V and at 0.26 V,
   just above the critical supply of 0.253 V where the Q=1 lobe closes. Schematic, butterfly bench.

.. figure:: retention_fs.png

   Retention at fs, 85 C: read bitline of each offset cell after a 1 us hold at each supply and a
   read at 1.2 V. A cell that kept a 1 pulls its bitline low. Schematic, retention bench.

.. figure:: access_corners.png

   Access time at every corner and both temperature ends. Column bench, extracted column.

The three plots are generated by ``scripts/plots.tcl`` from the butterfly and retention run
folders and the values.csv of the sign-off run of CI.

.. figure:: rf_column_layout.png

   The periphery and the first four rows of the drawn column, from the bottom edge: output driver,
   output register turned by 90 degrees, sense inverter and keeper, write driver, precharge, then
   the cells. Drawn by ``make layout-png``.
