Rosmid datasheet
================

Rosmid is a 16-word by 16-bit two-port register file for IHP SG13G2. It runs from one supply of
1.08 to 1.32 V over -20 to 85 C. The write port and the read port each have their own clock, and a
read and a write can happen in the same cycle as long as they address different words. The array
is made of 8T cells with a decoupled read port, and both ports are self-timed: a replica column
ends each read and a delay line ends each write. The data survive a supply sag to 0.90 V and far
below, with the clocks stopped and RST_N held low. Between bursts of accesses the SLEEP pin
switches off everything but the array, which then leaks 0.60 uA at ff, 1.32 V, 85 C.

The column (16 cells, precharge, write driver and sense) is drawn, and every transistor bench of
the macro uses its extraction. The decoders, the replica, the delay line, the sleep blocks and the
controller are simulated from their schematics, with wire loads taken from the extraction of the drawn column.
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
   * - SLEEP
     - input
     - asynchronous, active high: the periphery and the controller are switched off and the
       array keeps its data; both clocks must be stopped (section Sleep mode)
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
     - 2.96 ns (limit 4.0 ns)
     - column bench, extracted column
   * - Access time
     - ss, 1.08 V, 85 C
     - 2.87 ns
     - column bench, extracted column
   * - Access time
     - sf, 1.08 V, -20 and 85 C
     - 2.23 and 2.17 ns
     - column bench, extracted column
   * - Access time
     - fs, 1.08 V, -20 and 85 C
     - 2.20 and 2.17 ns
     - column bench, extracted column
   * - Access time
     - tt, 1.2 V, -20 and 85 C
     - 1.68 and 1.71 ns
     - column bench, extracted column
   * - Access time
     - ff, 1.32 V, -20 and 85 C
     - 1.10 and 1.17 ns
     - column bench, extracted column
   * - Shortest read cycle
     - ss, 1.08 V, -20 C
     - 5.0 ns
     - ``make cycle``, extracted column
   * - Shortest write cycle
     - ss, 1.08 V, -20 C
     - 4.5 ns or less
     - ``make cycle``, extracted column
   * - Shortest cycle, both ports
     - ss, 1.08 V, 85 C
     - over 5.0 ns (writes lost at 5.0 ns); 6.0 ns passes
     - column bench, extracted column
   * - Input setup time to its clock at the pin (WEN, WADDR, WDATA, REN, RADDR)
     - slow and fast Liberty, 5% derate, 8.5% late
     - 0.75 ns
     - ctrl_flow, routed controller
   * - Input hold time after its clock at the pin
     - slow and fast Liberty, 5% derate, 8.5% late
     - -0.15 ns
     - ctrl_flow, routed controller

The access time at every corner and both ends of the temperature range is also plotted below.
The shortest cycles come from ``make cycle``, which runs the critical-row bench at ss, 1.08 V, -20 C
with both clocks at 3.5, 4.0, 4.5 and 5.0 ns and was run once outside CI. At 5.0 ns every word check
passed. At 4.5 ns the third of three back-to-back reads was lost and every write was right. A read
clock edge that arrives while the previous read is still under way is lost, because the read pulse
flip-flop is held in reset until the replica output has fallen again. That happens 4.22 ns after
RCLK at ss (model bench block run), and the write port's done signal falls 4.07 ns after WCLK. At
4.0 and 3.5 ns RDATA stayed at the first word read. At ss, 1.08 V, 85 C the write loop is longer,
and back-to-back writes at a 5.0 ns cycle are lost. Every clock must therefore stay at or above
6.0 ns at the slow corner, the period at which the column bench passes every word check at every
corner and at both ends of the temperature range. The sweep was run before the sleep mode and not
again with its headers, which lengthen the access at ss, -20 C from 2.81 to 2.96 ns.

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

Sleep mode
----------

With SLEEP high every block but the array is switched off, and the array keeps its data on the
least leakage that the kit allows. The cells stay on VDD. The rest of the macro runs from three
rails that PMOS headers, 0.20 um long, make from VDD: VDDR for the decoders, the precharge, the
sense, the replica and the delay line, VDDW for the write drivers, and VDDL for the controller.
Each rail has its own headers and its own PMOS decoupling, so a write's bitline restore does not
droop the read path or the controller. A small sequencer, rf_sleep, stays on VDD and drives the
headers, CLAMP and the internal reset. While CLAMP is high an NMOS holds every wordline and every
DOUT at VSS, so no wordline can rise and RDATA is low while the rails are off or ramping.

Entry. Stop both clocks, wait at least one shortest cycle after the last edge (6.0 ns at ss), and
raise SLEEP. rf_sleep raises CLAMP and asserts the internal reset at once, then turns every header
off. RST_N needs no action. The rails then decay over microseconds until each header's off current
matches its blocks' leakage, and the bitlines float.

Exit. Lower SLEEP and keep both clocks stopped for the wake time, 60 ns, after which the first edge
may be given. rf_sleep turns on one weak section of each header at once, which limits the current
drawn from VDD while the rails and their decoupling charge, then the strong sections, and releases
CLAMP and the internal reset only after the rails have settled. Every register of the controller
and the output registers leave the sleep in reset, and RDATA stays low until the first read.

A SLEEP that rises inside an access breaks the clock rule. The entry bench raises SLEEP 0.6 ns into
a write of word 15 at ff, -20 C: the written word may be lost, and every other word keeps its data
(word 0 held in all 16 cells, no other wordline above 8 mV; entry bench in the sign-off run of CI,
critical-row netlist with the extracted column, the other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - Wake, from SLEEP falling
     - Condition
     - Release of CLAMP and reset
     - Words read at 60 ns
     - Highest wordline
   * - from the sleep operating point
     - ss, 1.08 V, -20 C
     - 50.5 ns
     - 2 of 2
     - 3.7 mV
   * - from the sleep operating point
     - fs, 1.08 V, 85 C
     - 51.9 ns
     - 2 of 2
     - 2.1 mV
   * - every switched rail from 0 V
     - ss, 1.08 V, -20 C
     - 50.5 ns
     - 2 of 2
     - 3.7 mV

The wake bench stores words 0 and 15 on the critical-row netlist (extracted column 0, the sleep
blocks, decoders, replica, delay line and load columns as schematics) at the sleep operating
point, in which every rail sits at its leakage equilibrium, lowers SLEEP at 2 ns and reads both words at the
edges 60 and 66 ns later. The release comes 58 ns after SLEEP falls at the latest (project row
wake_time), which leaves 2 ns for the released reset to reach every register. The table's figures
are from the sign-off run of CI.

The supply may sag while the macro sleeps, as in the section Reset and low supply. The sag bench
asleep at fs, 85 C holds SLEEP high through both sags, with the write bitlines floating, and reads
both words back. With both write bitlines at 0 V, the lowest level they can float to, the critical
supply at fs, 85 C is 0.288 V (butterfly_asleep bench, cell schematic, the pass-gate offsets signed
to shrink the lobe that the low bitlines attack), against 0.253 V with the bitlines at VDD.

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
     - 52.2 uA
     - at most 70 uA
     - power bench, extracted columns
   * - Sleep current, whole macro, SLEEP high, clocks stopped
     - ff, 1.32 V, 85 C
     - 0.60 uA
     - at most 1 uA (stretch, met)
     - standby bench, extracted columns, from the sleep operating point
   * - Idle current, whole macro, SLEEP low, clocks stopped
     - ff, 1.32 V, 85 C
     - 6.14 uA over 60 to 78 ns, still falling (6.78 and 5.51 uA over its halves)
     -
     - standby bench, the same run, after the wake
   * - Rails asleep, VDDR, VDDW and VDDL
     - ff, 1.32 V, 85 C
     - 5, 36 and 22 mV
     -
     - standby bench, the same run
   * - Wake time, SLEEP falling to the first edge
     - every corner
     - 60 ns
     - release at most 58 ns (project row)
     - wake benches, see section Sleep mode
   * - Critical supply, both write bitlines at 0 V
     - fs, 85 C
     - 0.288 V
     - at most 0.90 V (project row)
     - butterfly_asleep bench, cell schematic
   * - Column area, 16 cells with periphery
     - drawn
     - 5.21 by 86.70 um (452 um2), 28.23 um2 a bit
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
   * - Sleep blocks, estimate
     - gate area
     - headers 99 um wide (9 sections of 1 and 10 um, 0.20 um long); decoupling 4,000 um2
       of PMOS gate (VDDR 1,200, VDDW 800, VDDL 2,000 um2); rf_sleep 7 kit cells, two
       PMOS 0.15/2.0 um and MIM capacitors of 49 and 100 um2
     -
     - netlists, not drawn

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
     - 2.70 pJ
     - 1.83 pJ
     - 1.630 ns
     - 1.667 ns
     - 2.20%
     - 0.288 ns
     - 0.183 V
   * - ss, 1.08 V, -20 C
     - 2.29 pJ
     - 1.39 pJ
     - 2.856 ns
     - 2.953 ns
     - 3.27%
     - 0.501 ns
     - 0.174 V
   * - ff, 1.32 V, 85 C
     - 3.38 pJ
     - 2.37 pJ
     - 1.112 ns
     - 1.131 ns
     - 1.66%
     - 0.201 ns
     - 0.196 V
   * - fs, 1.08 V, 85 C
     - 2.28 pJ
     - 1.44 pJ
     - 2.096 ns
     - 2.160 ns
     - 2.97%
     - 0.375 ns
     - 0.253 V
   * - sf, 1.08 V, -20 C
     - 2.21 pJ
     - 1.45 pJ
     - 2.146 ns
     - 2.212 ns
     - 2.98%
     - 0.372 ns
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
   * - T_WAKE
     - SLEEP falling to the first edge allowed, 60 ns at every corner
     - wake bench, as the datasheet states it

The model's access time is T_RCONTROL + T_DECODE + T_BITLINE + T_OUTPUT. A word written or read
with VDD below 1.08 V turns X, and so does RDATA of such a read. A supply below 1.08 V while RST_N
is high turns the whole array X, because a controller flip-flop could then wake set. A write cut
short by RST_N leaves its word X, and a write address or data change while a write wordline is
still open turns the words involved X.

The model keeps every stored word through a sleep, because the array stays on VDD. Its controller
sees an internal reset, asserted while SLEEP is high and for T_WAKE after SLEEP falls, and a wake
that SLEEP cuts short starts again from its next fall. RDATA goes low when SLEEP rises and stays
low until the first read after the wake. A WCLK edge with WEN high while SLEEP is high or inside
T_WAKE after it falls makes the addressed word X, and an RCLK edge with REN high makes RDATA X
until the next read. The defaults of the parameters are the typical corner's.
For another corner, take the parameters.svh that the model bench writes into its run folder
(build/signoff/rosmid/... after ``signoff run``, or the folder that ``signoff sim
signoff/rosmid.toml model --corner ss`` names) and pass it to the instance:

.. code-block:: systemverilog

   rosmid_model #(
   `include "parameters.svh"
   ) ram (
       .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata),
       .RCLK(rclk), .REN(ren), .RADDR(raddr), .RST_N(rst_n), .SLEEP(sleep),
       .VDD(vdd), .RDATA(rdata), .ENERGY(energy)
   );

Controller implementation
-------------------------

rf_ctrl goes through the kit's stock OpenROAD flow (``make flow``) at the slow and fast corners
with a 5% derate, and a late derate of 8.5%, which adds the 25 mV of VDDL droop that the project
rows logic_rail_droop allow at about 1.4% of delay per 10 mV. WCLK and RCLK are asynchronous clocks of 6.0 ns. The returns from the array
(WDONE and RELEASE against WCLK, RDONE and RWLD against RCLK) are constrained by the earliest
edge of the model bench's block runs at ff and the latest at ss, so the clears they drive get
recovery and removal checks. The routed block has no route violation, a worst setup slack of
0.140 ns and a worst hold slack of 0.101 ns.

Curves
------

.. figure:: butterfly_fs.png

   Hold butterfly of the cell with the six 2.5 sigma offsets at fs, 85 C, at 1.08 V and at 0.26 V,
   just above the critical supply of 0.253 V where the Q=1 lobe closes. Schematic, butterfly bench.

.. figure:: retention_fs.png

   Retention at fs, 85 C: read bitline of each offset cell after a 1 us hold at each supply and a
   read at 1.2 V. A cell that kept a 1 pulls its bitline low. Schematic, retention bench.

.. figure:: access_corners.png

   Access time of rosmid at every corner and both temperature ends, and of rosmid32 at the five
   corners at their own temperatures and at ff, -20 C. Column benches of both macros, extracted
   column, sign-off runs of CI.

The three plots are generated by ``scripts/plots.tcl`` (with gnuplot) from the butterfly and
retention run folders and the values.csv of the sign-off runs of rosmid and rosmid32 in CI.

.. figure:: rf_column_layout.png

   The periphery and the first four rows of the drawn column, from the bottom edge: output driver,
   output register turned by 90 degrees, sense inverter and keeper, write driver, precharge, then
   the cells. Drawn by ``make layout-png``.

Rosmid32
--------

Rosmid32 is the banked 32-word by 16-bit version, with a March C- self-test. It keeps rosmid's
supply, temperature range, port rules and two clocks. It holds two unchanged rf_core banks of 16
words (bank 0 words 0 to 15, bank 1 words 16 to 31), each with its own decoders, replica, delay
line and 16 drawn columns, so each bitline, wordline and self-timed loop is rosmid's. The fifth
address bit of each port selects the bank. Only the addressed bank precharges, opens a wordline or
drives its write bitlines, and the other bank only leaks. Each bank keeps its own 16 output
registers, and rf_outmux selects one bank's onto RDATA.

Unless another run is named, the figures of this part are from the sign-off run of
signoff/rosmid32.toml in CI, with the extracted drawn column in every column position of both
banks and the decoders, replicas, delay lines, load columns and repeaters as schematics.

Pins of Rosmid32
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - WCLK, WEN, WDATA[15:0]
     - input
     - as in rosmid
   * - WADDR[4:0]
     - input
     - write address, sampled at WCLK; bit 4 selects the bank
   * - RCLK, REN
     - input
     - as in rosmid
   * - RADDR[4:0]
     - input
     - read address, sampled at RCLK; bit 4 selects the bank
   * - RDATA[15:0]
     - output
     - read data, held until the next read
   * - RST_N
     - input
     - asynchronous reset of the controller, the self-test and RDATA, active low; the array is
       not cleared
   * - SLEEP
     - input
     - as in rosmid; the self-test is switched off with the controller, and BIST_DONE and
       BIST_FAIL are low while it sleeps
   * - BIST_EN
     - input
     - sampled at WCLK; while the registered BIST_EN is high the self-test drives both ports and
       WEN, WADDR, WDATA, REN and RADDR are ignored
   * - BIST_DONE
     - output
     - rises when the march has finished and stays high until BIST_EN falls
   * - BIST_FAIL
     - output
     - rises on the first read that differs from the expected word and stays high until
       BIST_EN falls
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

Operation of Rosmid32
~~~~~~~~~~~~~~~~~~~~~

A write or a read runs as in rosmid, in the bank that bit 4 of its address names. Each bank has
its own write and read pulse registers, cleared by its own returns, so each self-timed loop is
rosmid's and the other bank is idle. A read and a write in one cycle may address the same bank, as
long as they address different words, or different banks. A read of the word written in the same
cycle returns an undefined value.

RDATA changes once per read. The output select is a register clocked by either bank's return
(RDONE0 or RDONE1) and loaded from the registered bit 4 of RADDR, which holds from one RCLK edge to
the next, so RADDR may change once its hold time after the edge has passed, while the read is still
under way. The select then passes
a delay cell and a buffer to the sixteen multiplexers, and it reaches them after the new bank's
outputs. On a read within a bank RDATA follows the bank's output register through the multiplexer.
On a read that changes bank RDATA shows the old bank's word until the select moves and the new
word after it; its access time ends with the select path.

The select must reach the multiplexers at least one gate delay after the last moving output of
the new bank. The column bench prints the select's lag behind that output less the delay of the
select's own buffer in the same read, which stands for the gate delay, over the reads that change
bank in both directions, and the project rows select_spare and select_spare_fast_cold hold it
above zero.

Timing of Rosmid32
~~~~~~~~~~~~~~~~~~

Access time runs from RCLK at the pin to the latest RDATA bit at half supply, with every output
loaded by a kit inverter and 20 fF, over reads within either bank and reads that change bank
(critical-row-and-column bench, words 0, 15, 16 and 31, both banks with the drawn column).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Run
   * - Access time
     - ss, 1.08 V, -20 C
     - 3.626 ns (limit 4.0 ns)
     - column bench, extracted column
   * - Access time
     - sf, 1.08 V, -20 C
     - 2.770 ns
     - column bench, extracted column
   * - Access time
     - fs, 1.08 V, 85 C
     - 2.715 ns
     - column bench, extracted column
   * - Access time
     - tt, 1.2 V, 25 C
     - 2.135 ns
     - column bench, extracted column
   * - Access time
     - ff, 1.32 V, 85 and -20 C
     - 1.511 and 1.427 ns
     - column bench, extracted column
   * - Select spare over one gate delay
     - five corners; ff, -20 C
     - 0.076 to 0.094 ns; 0.072 ns
     - column bench, extracted column
   * - Shortest cycle, both ports
     - ss, 1.08 V, -20 C
     - 5.0 ns
     - ``make cycle32``, extracted column
   * - Shortest cycle, both ports
     - tt, 1.2 V, 25 C
     - 3.5 ns
     - ``scripts/cycle.tcl 3.5 rosmid32 tt 25``, extracted column
   * - Input setup time to its clock at the pin
     - slow and fast Liberty, 5% derate, 8.5% late
     - 1.54 ns
     - ctrl_flow, routed logic, mission mode
   * - Input hold time after its clock at the pin
     - slow and fast Liberty, 5% derate, 8.5% late
     - -0.17 ns
     - ctrl_flow, routed logic, mission mode

The slowest read is a read of bank 1 that follows a read of bank 0, where RDATA waits for the
select path. A write takes rosmid's write loop in its bank, gate for gate: the latest end of each
bank's write and read loops (clock edge at the pin to WDONE or RDONE falling at the bank) differ
between the banks by at most 0.146 ns (ss) over the five corners and fast and cold (project rows
bank_loop_skew and bank_loop_skew_fast_cold, limit 0.2 ns). Before the sleep mode's headers the
largest difference was 0.013 ns.

``make cycle32`` runs the critical-row bench of rosmid32 at ss, 1.08 V, -20 C with both clocks at
4.0, 4.5, 5.0 and 5.5 ns; it was run once outside CI, before the select delay cell, which is outside
every self-timed loop. Every word check passed at 5.0 ns, and 7 of 8 at 4.5 ns. As in rosmid, writes
at a 5.0 ns cycle are lost at ss, 1.08 V, 85 C, so every clock must stay at or above 6.0 ns at the
slow corner. Neither ``make cycle32`` nor the tt sweep was run again after the sleep mode's headers,
which lengthen the access at ss by about 0.1 ns. CI runs the column bench at 5.5 ns and the
whole-macro bench at tt at 3.75 ns, 0.25 ns above the shortest cycle at tt.

The input setup and hold times are those of rf_ctrl32, rf_pulse, rf_bist and rf_outmux as routed
by the stock OpenROAD flow in the mission mode (WCLK and RCLK asynchronous), with zero input delay
against the clock at the pin. The self-test mode times one clock on both pins; both modes have
no route violation and the slack rows take the worse of the two.

Sleep mode of Rosmid32
~~~~~~~~~~~~~~~~~~~~~~

SLEEP works as in rosmid, with the same entry and exit sequence, clock rules and wake time of
60 ns. Each bank keeps its own VDDR and VDDW with their headers and decoupling. The controller,
the self-test and both banks' pulse registers share one VDDL with six header sections and 49 pF,
and the output multiplexer with the select's delay cell and buffer runs on VDDO, which two header
sections make from the core supply. Each RDATA has its own clamp. A sleep resets the self-test
with the rest of the logic, so BIST_DONE and BIST_FAIL are low while the macro sleeps and after
the wake.

The wake bench of rosmid32 starts from the sleep operating point with every switched rail at 0 V
and word 0 of bank 0 and word 31 of bank 1 stored on the critical-row netlist of both banks
(extracted column 0 in each, the rest as schematics), at ss, 1.08 V, -20 C, in the sign-off run
of CI. CLAMP and the internal reset are released 51.1 ns after SLEEP falls, both words
are read right at the edges 60 and 66 ns after it, and no wordline of either bank rises above
8.4 mV.

Self-test
~~~~~~~~~

rf_bist runs March C- over the 32 words, first with a solid background (every bit 0, then every
bit 1) and then with a checkerboard (5555 and AAAA, alternating from word to word). The elements
are up(w0), up(r0,w1), up(r1,w0), down(r0,w1), down(r1,w0) and down(r0). In the four read-write
elements each word takes two cycles, its read and then its write, so the read of a word comes one
cycle after the write of the word before it. Reads use the read port and writes the write port.

To run it:

1. Drive WCLK and RCLK from one clock, at or above the shortest cycle (6.0 ns at the slow corner).
2. Raise BIST_EN between WCLK edges. It is registered: the first WCLK edge after it samples it and
   still takes WEN, WADDR, WDATA, REN and RADDR from the pins, and the march's first access is at
   the second edge.
3. Wait for BIST_DONE. It rises at the 641st WCLK edge after the edge that sampled BIST_EN high
   (640 accesses, one an edge), 3.2 us at 5.0 ns. BIST_FAIL high means that some read differed
   from its expected word.
4. Lower BIST_EN. The first WCLK edge after it is an idle cycle, in which rf_bist drives WEN and
   REN low, so a march cut short issues no further write, and the pins act again from the second
   edge. WCLK and RCLK must stay one clock until the first edge after BIST_EN falls.

The march overwrites every word. bist_bench runs it around the model (rf_bist and rf_ctrl32 from
their RTL with two rf_core_model banks) and checks the order, address and data of all 640
accesses, the port rules,
BIST_DONE at cycle 641 with BIST_FAIL low on a clean array, and the first access from the pins
after BIST_EN falls. It then injects array faults into the model one at a time. Coverage is
printed by class, not gated:

.. list-table::
   :header-rows: 1

   * - Fault class
     - Caught of injected
   * - stuck-at 0 and stuck-at 1
     - 6 of 6, 6 of 6
   * - rising and falling transition
     - 6 of 6, 6 of 6
   * - inversion coupling into the word above and below
     - 4 of 4, 4 of 4
   * - idempotent coupling into the word above and below
     - 8 of 8, 8 of 8
   * - two addresses that open one word
     - 6 of 6
   * - an address that opens no word
     - 4 of 4

Coupling is injected between neighbouring words of one bank only, because words 15 and 16 are not
neighbours on silicon. ``make march-start`` ran the first 54 cycles of the march on the whole
transistor macro at tt (the synthesised rf_bist driving the ports and comparing RDATA), once
outside CI: BIST_FAIL stayed low.

Characteristics of Rosmid32
~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Limit
     - Run
   * - Core supply current, one read and one write a cycle, to words of both banks in turn
     - tt, 1.2 V, 20 MHz
     - 55.9 uA
     - at most 70 uA
     - power bench, extracted columns; rf_outmux and the RDATA loads on the measured supply,
       the logic on its own
   * - Sleep current, whole macro, SLEEP high, clocks stopped
     - ff, 1.32 V, 85 C
     - 1.16 uA
     - at most 1 uA (stretch, missed)
     - standby bench, extracted columns, from the sleep operating point
   * - Idle current, whole macro, SLEEP low, clocks stopped
     - ff, 1.32 V, 85 C
     - 10.9 uA over 60 to 78 ns, still falling (11.5 and 10.2 uA over its halves)
     -
     - standby bench, the same run, after the wake
   * - Cells that hold the checkerboard through the sleep and the wake
     - ff, 1.32 V, 85 C
     - 512 of 512
     - 512 (project row)
     - standby bench
   * - Drawn columns, two banks of 16
     - drawn
     - 2 x 83.4 by 86.70 um (14,460 um2)
     -
     - layout
   * - Decoders, replicas and delay lines of both banks
     - estimate
     - about 5,000 um2: 1,742 transistors at 2.85 um2 each, the drawn column's 428 um2 over its
       150 transistors (its kit output register not counted)
     -
     - transistor count of the schematics
   * - Logic: rf_ctrl32, both rf_pulse, rf_bist, rf_outmux
     - routed
     - 6,848 um2 of cells at 41% utilisation of the flow's core
     -
     - ctrl_flow
   * - Sleep blocks
     - estimate
     - about 9,300 um2: PMOS decoupling of 9,200 um2 of gate (each bank VDDR 1,200 and VDDW
       800, VDDO 1,200, VDDL 4,000 um2) and 18 header sections of 1 and 10 um
     -
     - netlists, not drawn
   * - Macro area
     - estimate
     - about 0.036 mm2 with the logic at its cell area, 0.045 mm2 with the flow's core
     -
     - sum of the four lines above

The supply current excludes the controller, the self-test and rf_pulse, as rosmid's excludes its
controller. Only the columns are drawn, so the macro area is an estimate until the decoders, the
replicas, the delay lines and the floorplan are drawn.

Energy and model figures of Rosmid32
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench of rosmid32 runs rosmid's read and write block decks and a select block (each
bank's return into rf_ctrl32's select register, the delay cell, the buffer, rf_outmux and the RDATA
loads), and one transistor deck of the read path on the critical-row-and-column netlist: a write
alone, a read of bank 0, a read of bank 1 after it (through the output select) and a read within
bank 1, each of the reads turning every output bit it can, at 5.5 ns. The energy of one access is
the integrated charge of the whole macro's supply (logic included) over the cycle of the write
alone and over the cycle of the read within bank 1. rosmid32_model runs in Icarus on the same
cycles, and each read of bank 1 is timed on both.

.. list-table::
   :header-rows: 1

   * - Corner
     - Energy per read
     - Energy per write
     - Bank change, model and transistors
     - Within bank 1, model and transistors
     - Error
     - T_SELECT
     - T_OUTMUX
   * - tt, 1.2 V, 25 C
     - 3.57 pJ
     - 2.39 pJ
     - 2.090 and 2.220 ns
     - 1.810 and 1.917 ns
     - 5.86%
     - 0.762 ns
     - 0.179 ns
   * - ss, 1.08 V, -20 C
     - 3.13 pJ
     - 1.87 pJ
     - 3.568 and 3.795 ns
     - 3.150 and 3.395 ns
     - 7.22%
     - 1.237 ns
     - 0.293 ns
   * - ff, 1.32 V, 85 C
     - 4.43 pJ
     - 3.07 pJ
     - 1.448 and 1.546 ns
     - 1.234 and 1.326 ns
     - 6.95%
     - 0.530 ns
     - 0.122 ns
   * - fs, 1.08 V, 85 C
     - 3.08 pJ
     - 1.96 pJ
     - 2.674 and 2.821 ns
     - 2.324 and 2.480 ns
     - 6.27%
     - 0.975 ns
     - 0.227 ns
   * - sf, 1.08 V, -20 C
     - 2.93 pJ
     - 1.89 pJ
     - 2.722 and 2.897 ns
     - 2.372 and 2.559 ns
     - 7.33%
     - 0.952 ns
     - 0.225 ns

The limit on the error, the larger of the two reads', is 15% at every corner. Before the sleep
mode it was 3.33 to 6.51%. The select block runs from the supply, without the headers of VDDO and
VDDL that the transistor read path has, so the model leaves their droop out.

Model of Rosmid32
~~~~~~~~~~~~~~~~~

model/rosmid32_model.sv has rosmid32's pins, the real supply input VDD and the real output ENERGY
in pJ. It is the RTL of rf_ctrl32, rf_pulse, rf_outmux and rf_bist around two instances of
model/rf_core_model.sv. It takes rosmid_model's parameters and two of its own:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block run of the model bench
   * - T_SELECT
     - a bank's return (RDONE0 or RDONE1 at the bank) to RDATA through the select register, the
       delay cell, the buffer and the multiplexer
     - select block, the larger of both banks' and both edges
   * - T_OUTMUX
     - a bank's output to RDATA through the multiplexer
     - select block, the larger of both edges

A read within a bank takes T_RCONTROL + T_DECODE + T_BITLINE + T_OUTPUT + T_OUTMUX, and a read
that changes bank T_RCONTROL + T_DECODE + T_BITLINE + T_SELECT. The select follows the returns, not
the RADDR pin. The self-test runs on the model as on the macro, with BIST_DONE after 641 WCLK
edges. As in rosmid_model, a supply below the critical supply turns every word of both banks X, and
so does a supply below 1.08 V while RST_N is high. The parameters.svh that the model bench writes
into its run folder (``signoff sim signoff/rosmid32.toml model --corner ss``) sets a corner:

.. code-block:: systemverilog

   rosmid32_model #(
   `include "parameters.svh"
   ) ram (
       .WCLK(wclk), .WEN(wen), .WADDR(waddr), .WDATA(wdata),
       .RCLK(rclk), .REN(ren), .RADDR(raddr), .RST_N(rst_n), .BIST_EN(bist_en),
       .VDD(vdd), .RDATA(rdata), .BIST_DONE(bist_done), .BIST_FAIL(bist_fail),
       .ENERGY(energy)
   );

The access time of both macros over the corners is plotted under Curves.
