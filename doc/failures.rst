Design failures
===============

Each failure met while the macro was brought up, with its cause and the fix that was made.

Operating point of the whole macro took 100 s
   The first macro run at tt spent 100 s and 1587 iterations in the operating point, most of it in
   the sparse solver's factorisation, and 300 s on a 17 ns transient. Every macro deck now sets
   ``klu``, which brought the operating point to 11 s and the transient to 75 s. KLU is unsuitable
   only for ``.noise``, which no bench of this macro runs.

Wordline decoder slower than its budget
   At ss, -20 C, 1.08 V the decoder took 0.68 ns from EN to the wordline at half supply, against
   0.35 ns in the access budget. The first inverter of the wordline driver was too small for the
   2 um output stage. It was widened from 0.6/0.3 um to 1.0/0.5 um. The access time still meets
   the specification with room (see the README), so the extra enable inverter pair that guards
   against early selection was kept.

Write pulse far longer than the cell needs
   With the done tap 16 stages down rf_wdelay, WDONE came 2.16 ns after the write pulse at ss,
   while the wordline rose after 0.7 ns and the cell flipped 0.17 ns later. The line was cut to
   12 stages with RELEASE at stage 6. The release margin stayed between 0.48 and 1.09 ns over the
   corners.

Controller flip-flops unknown under a reset held from time zero
   Written with the usual ``negedge RST_N`` sensitivity, the registers of rf_ctrl stayed unknown in
   Icarus when RST_N was already low at time zero, because no edge ever came. The reset functions
   are now computed in an ``always_comb`` block, which is evaluated at time zero.

Standby current over the stretch limit
   The first cut leaks 2.60 uA at ff, 1.32 V, 85 C against the stretch limit of 1 uA. Operating
   points of each block at that corner give 3.45 nA a cell (0.88 uA for 256 cells), 584 nA for the
   controller, 30.6 nA a sense block (0.49 uA for 16), 197 nA a decoder, 7.5 nA a write driver
   and about 66 nA for the replica and the delay line. The cells alone take nearly the whole
   limit, against a budget of 0.25 uA. A cell storing 1 draws 1.57 nA from WBLB through the off
   pass gate into QB, 1.35 nA from VDD through the off pull-up and pull-down, and 0.53 nA from the
   read bitline through the off read select device. The write bitlines sit at VDD in standby as
   the hold condition of the sizing method requires, so the pass-gate term can only be cut by a
   longer pass gate. This first cut is the first of the three attempts that the row gets before it
   is declared out of reach. No fix has been made yet.

Planted read-port fault not caught
   With the read stack on QB every word reads back inverted, yet the first sign-off run reported
   the fault as not caught. The read-out script stopped with an error when no output reached its
   expected level, so the column runs gave no value at all instead of a failing word count. Each
   figure of the read-out is now measured on its own. A figure that cannot be measured is left out
   and its row fails as not measured, while words_passed still reports 0.

Critical-row-and-column bench too long for CI
   One run of the column bench on the whole macro took 5.7 CPU minutes at ss, and the bench runs
   at ten corners. Columns 1 to 15 became load columns (rf_column_load), which keep their
   periphery and the cells of words 0 and 15 and stand in for rows 1 to 14 by devices of the same
   kind on their bitlines. A run at ss then took 3.75 minutes with the same access time
   (2.626 ns against 2.63 ns).

Power bench stopped with a time step too small
   After the power bench was cut to five cycles, its run stopped at 0.54 ns with a time step too
   small. The stimulus writer changed the pins of the first cycle half a period (25 ns) before its
   edge at 6 ns, which is before time zero, so every source had PWL points out of order. A first
   cycle now changes its pins just after time zero.

Sag bench judged by the bit-cell error scan
   The first sag run finished its transient but failed, because the runner of the bit-cell
   benches treats every line with "singular" as an error, and the operating point of the
   reduced macro reports a singular matrix at a floating row-gate node before gmin stepping
   resolves it. The runner now takes a list of accepted lines, and the sag bench accepts that one
   warning alone. Every clock edge must still be found in its waveforms.

Sag bench over its CPU budget
   With a 1 us hold at the sag floor and 50 to 100 ns ramps, one sag run took more than 8 CPU
   minutes. The holds were cut to 20 ns at 0.90 V and 100 ns at the floor, with 20 to 30 ns
   ramps, which brought a run at ss to 6.9 minutes.

Read bitline slower when drawn
   The drawn read bitline carries 16.0 fF of wiring against the 10 fF estimated from a 50 um line,
   and its first layout, with the supply tracks drawn over the whole periphery and the VDD track
   0.305 um from RBL, carried 24.9 fF. column_alone then read 2 of 4 at ss, -20 C, because the
   sense output rose only 0.15 ns before the bench's fixed strobe. The tracks now start at the top
   of the periphery and the array's VDD track sits 0.69 um from RBL. The wire loads of the load
   columns were raised to the extracted figures (RBL 16 fF, WBL 18 fF, WBLB 7.5 fF).

Write bitlines of abutted columns joined
   In a flat read of two abutted columns, Magic merged the Via1 cuts of one column's WBLB and the
   next column's WBL, which stood 0.22 um apart, into one contact. Both write-bitline tracks were
   moved 0.01 um inward, which leaves 0.24 um between them.

N-well spacing across the column edge
   At a 4.78 um pitch the sense N-well of one column came 0.2 um from the write-driver N-well of
   the next (NW.b). The pitch was kept at 5.21 um.

Generator placement measured the wrong gates
   The box used to find a generated device's gate also caught the gates of devices already placed,
   so devices landed off their positions. Each device is now generated away from the others and
   then moved.

Periphery layout slips found by DRC and LVS
   The series PMOS of a write-driver NOR had its gates in the wrong order (D next to VDD), which
   LVS found; the Metal2 slots of D and WEB were swapped. The substrate ties were below the pSD
   minimum area (pSD.k) and were enlarged to 0.6 by 0.42 um. The output PMOS came too close to the
   flip-flop's pSD (pSD.b), and the top N-well tie too close to the precharge PMOS (Act.b,
   pSD.d1), and both were moved. In the assembled column the VSS track came 0.11 um from the
   STROBE and RST_N via stacks (M2.b), so the Via2 was moved to the left of the flip-flop pin.

Dummy rows not found in the benches
   The device loads of the two dummy wordlines were first placed in subcircuits that only rf_core
   instantiates. signoff carries only the subcircuits it can reach from a listed cell, so every
   bench that includes rf_core stopped with an unknown subcircuit. rf_decoder_wdummy and
   rf_decoder_rdummy are now listed cells of their own.

Read-margin deck too slow
   The first read-margin deck took 60 s a sample, spent in a slow operating point on the sparse
   solver and in fourteen whole flip-flops standing for the strobe load. KLU, a pair of kit
   inverters for each register clock input (2.70 fF against 2.61 fF on the flip-flop's CLK),
   a shorter window and a 30 ps time step brought it to about 10 s.

Strobe margin lost to the drawn read bitline
   With the drawn column in the critical-row bench, the data column became about 150 ps slower
   than its schematic, and the strobe margin at sf, -20 C fell from 0.37 to 0.23 ns. The replica
   bitline now carries the extracted 16 fF of wire and eight always-off read stacks a row, which
   brought the margin back to 0.38 ns at sf and 0.50 ns at ss.

Bitline wire counted twice
   The read-margin deck kept its 10 fF wire load on the drawn column's read bitline after the
   column became its extraction, which already holds that wire. The deck now adds only the other
   columns' shares.

Read stopped with an early read clock
   Moving RCLK to 0.5 ns in the read-margin deck stopped the read at ss, most likely on the reset
   recovery of the read flip-flops after RST_N rises at 0.4 ns. RCLK was put back at 0.8 ns.

Replica off stacks leaked more than a cell
   Off stacks made of the select device alone, with its source at VSS, leaked 93 nA in all at ff,
   85 C against 34 nA for the earlier replica. Each off stack now holds both devices with both
   gates low, as a cell storing 0 does, which leaks 51.5 nA in all.

Planted read-port fault voided the read-margin runs
   With the read stack on QB in the schematic of rf_cell, the extracted column no longer matches
   its schematic, so its nets keep Magic's names and the read-margin deck's initial conditions on
   the cell nodes name nets that do not exist. ngspice then stops, which is no catch. The fault was
   first aimed at the sag bench, whose load columns are built from the schematic cell, and cost
   about 13 CPU minutes a sign-off run there. The patch now changes the layout script of the cell
   alike, joining the RD gate in poly to the gate of the left inverter, so the drawn column still
   passes DRC and LVS, and the fault is aimed at column_alone, which reads 0 of 4 at every corner.

Standby current, attempt 2 of 3
   Longer channels were tried in scratch copies of every block, at ff, 1.32 V, 85 C. In this kit
   an off lv NMOS leaks more as its channel gets longer (1.88 nA/um at 0.13 um, 5.41 at 0.20 um,
   9.91 at 0.30 um, at 1.32 V across it), while an off lv PMOS leaks less (4.26, 1.01 and
   0.55 nA/um). Only PMOS lengths therefore help. The wordline-driver PMOS at 0.18 um saves
   90 nA a decoder for 33 ps more wordline rise, the delay line with 0.55 um PMOS and 0.13 um
   NMOS saves 28 nA, and the sense output PMOS at 0.18 um saves about 22 nA over 16 columns.
   In the cell, pull-ups of 0.25 um cut a cell storing 1 from 3.45 to 3.06 nA with the critical
   supply at 0.225 V, the worst hold SNM at 380 mV and the write trip at 274 and 278 mV (ss and
   sf, -20 C). Pass gates at minimum length would leak least (2.01 nA with 0.25 um pull-ups),
   but the specification asks for pass gates longer than minimum. A whole-macro standby run with
   the combined changes (pass gates at 0.13 um included) gave 2.061 uA against 2.633 uA for the
   product sizes. The controller alone leaks 660 nA, 621 nA of it in its 26 kit flip-flops, and
   the 16 output registers about 0.43 uA, and no channel length changes a kit cell. With the
   cell floor of about 0.42 uA for 256 cells, no set of lengths reaches 1 uA. None of the
   changes was taken into the product, because the column is drawn and the periphery savings
   (about 0.2 uA) cost access or write time without bringing the row within reach. The third
   attempt must be structural, for example a supply switch for the periphery and controller in
   standby, or latches in place of the write-data registers and the output registers.

Write address moved while the write wordline was closing
   The controller bench around the model lost word 0 when RST_N fell within about 1 ns of a write
   clock edge. The RELEASE tap of rf_wdelay rose six stages after the write pulse, so a reset
   before that point dropped WE together with the pulse, and the write registers, which hold only
   while WE is high, cleared to word 0 at the moment the wordline began to close. The transistor
   row reset_during_write had not shown it, because its reset points fall later in the write.
   RELEASE is now the OR of the pulse and the sixth stage (a NOR and an inverter in rf_wdelay), so
   it rises with the pulse and still falls six stages after it, and WE and the write address hold
   until the wordline has closed wherever the reset lands.

Model lost a word on every write in one evaluation order
   rf_core_model first took the write address on the rising edge of the pulse and treated any
   address change while the pulse was high as a second open row. The controller's address and
   pulse registers switch in the same time step, so the outcome depended on the order in which
   Icarus ran the two blocks, and with the blocks of rf_ctrl swapped the bench failed 691 checks.
   The model now takes the word 1 ps after the rising edge and guards the address from then until
   the decoder delay after the falling edge.

Model output registers unknown under a reset held from time zero
   The model's output registers cleared on a falling RST_N, so RDATA stayed unknown in the reset
   test, which holds RST_N low from time zero. As in rf_ctrl, the reset is now copied in an
   always_comb block, which runs at time zero.

Model-moving fault inside the agreement limit
   The first planted slip for the model bench entered the output PMOS of rf_sense at 0.15 um in
   place of 1.20 um. It slowed the transistor read path from 1.622 to 1.873 ns at tt, while the
   model, characterised on the drawn column, stayed at 1.608 ns. The error was 14.1% at tt,
   13.8% at ss, 14.8% at ff and 11.7% at sf, inside the 15% of the specification, and 16.7% only
   at fs, so the row caught the slip at one corner by a small step. An agreement row cannot see a
   slip that moves the access time by less than its own limit. The planted fault is a length slip
   on the same device (1.30 um in place of 0.13 um), which the row catches with a wide step
   (30.8% at tt).

Standby current, attempt 3 of 3
   The structural remedy that needs no new pin is a supply switch for the controller, opened
   while RST_N holds it in reset, with the chip holding RST_N low in standby. Its gain was
   measured by giving the controller a supply of its own in a scratch copy of the standby bench
   at ff, 1.32 V, 85 C, with the drawn columns: the controller drew 0.655 uA and the rest of the
   macro 1.982 uA, so even a controller switched off entirely leaves the macro at about 2 uA. Of
   that, the 256 cells at the sizes of the critical-voltage sizing take 0.88 uA and the 16 output
   registers, which must hold RDATA and are kit flip-flops, about 0.43 uA, already above the 1 uA
   limit together. A switch on the periphery would need a sleep pin, which the pin list does not
   have, and would still leave those two. The stretch row is therefore out of reach for this cell
   on sg13_lv devices. Its best product figure is 2.64 uA, and the best scratch figure 2.06 uA
   (attempt 2). Nothing was taken into the product.

Read clear of the 32-word controller timed from the return's clock waveform
   The output select register of rf_ctrl32 is clocked by RDONE0 or RDONE1. With the two returns
   declared as generated clocks on their own ports, OpenSTA took each port as a clock also where
   it clears the read pulse register, and timed that clear from the clock's falling edge at half
   the period plus its source latency. At the 5.0 ns cycle this gave a recovery miss of 0.33 ns
   that no return can cause, and it hid the path from the return's input delay. The clocks are
   now declared on the two inputs of the gate that joins the returns ahead of the select
   register, so the ports stay data and each clear is timed from its own input delay (0.44 ns of
   slack when routed).

Select register's multicycle path on its clear
   The select register takes the bank bit that RCLK launched in the same read, so its setup is
   checked against the RDONE edge of that cycle, by a multicycle path of zero cycles. Given
   against the whole register, the path also moved the recovery check of RST_N onto that edge and
   gave -1.00 ns before placement. It now ends at the data pin alone. The removal check of the
   clear against the same edge (-2.25 ns) is declared false, because no read runs while RST_N is
   low and the first RDONE after its release follows a later RCLK edge.

Runs at a 4 ps maximum step stopped
   The step study runs each long deck again at a fifth of its maximum step. At 4 ps, the fifth
   of the 20 ps that the column, macro and reset decks used, all three stopped with a time step
   too small at vdrv, between 31.95 and 33.95 ns, each at the start of a pin ramp. The most
   likely cause is the time resolution of a double near 33 ns (about 7e-24 s) against the
   smallest step that ngspice allows, 1e-11 of the maximum step (4e-23 s), so that a breakpoint
   a few resolution steps from a time point can no longer be reached. The column deck takes
   25 ps, whose fifth (5 ps) runs through, and the reset deck 100 ps, whose fifth is the old
   20 ps. The macro deck's row reads the word count alone, so its post script prints no access
   time, and the deck takes 100 ps, whose fifth is the old 20 ps.

Rosmid32 controller unpowered in every signoff deck
   The first column run of rosmid32 at ss read no word (0 of 8), and RDATA never moved. Every
   output of rf_ctrl32 sat between 0.1 and 0.4 V while reset was asserted. The expanded netlist
   showed the supply of each controller cell as a local node ``{vdd}``. signoff appends a hundred
   spare parameters to each deck, and with them present ngspice replaced the node VDD on the
   instance line of rf_ctrl32, which carries 103 nodes, by the parameter vdd. Shorter instance
   lines, such as those of rf_ctrl and of the two banks, kept their node. Inside rosmid32 the
   supply is now named VDDM, and the expanded netlist connects the controller to the supply.

Back-to-back writes to bank 1 lost at ss
   The rosmid32 column bench at ss, -20 C (6.0 ns cycle) passed 7 of its 8 word checks. Word 31
   read back its old contents in every load column after a write to word 31 that followed a write
   to word 16, both in bank 1. The write pulse of bank 1 lasted 3.5 ns and its drivers stayed
   enabled until 5.6 ns after WCLK, so WDONE1 still held the pulse register of bank 1 in reset at
   the next edge, and the second write was never started. Writes that alternate between the banks
   and every write at ff, -20 C were right. Bank 1 carries 18 fF of estimated wire on WPULSE1 and
   WDONE1, which slows the self-timed loop that rosmid closes in under 4.5 ns. The cause is the
   last stage of rf_wdelay, a long-channel inverter sized for delay (0.15/0.40 um NMOS), which drove
   the 18 fF wire of WDONE1 itself where in rosmid it drives one gate input. A run of the same
   deck with the loop's nodes saved showed WDONE1 rising 2.35 ns after WPULSE1 against 1.61 ns
   in bank 0, and falling 5.74 ns after WCLK against 4.12 ns, 0.26 ns before the next edge. Fix: each return of
   bank 1 (WDONE1, RELEASE1, RDONE1, RWLD1) is repeated by a kit sg13g2_buf_2 at bank 1's edge in
   rf_banks, which then drives the wire. The same run then passed 8 of 8 word checks.

Access time of rosmid32 close to its limit at ss
   On reads that change bank the output select arrives 3.0 to 3.4 ns after RCLK at ss, -20 C, and
   the slowest RDATA bit crosses half supply 0.6 ns later, at 3.973 ns against the limit of
   4.0 ns. The select register (a kit sg13g2_dfrbpq_1) drives the select inputs of 16
   multiplexers and 17 fF of wire with no buffer, about 100 fF. Fix: a kit sg13g2_buf_8 in rf_banks,
   at the middle of the multiplexer strip, drives the select inputs and their wire. With it and the
   repeated returns of bank 1, the same bench at ss, -20 C gave 3.441 ns.

Every second write to bank 1 lost at tt, 3.5 ns
   The first macro run of bank 1 at tt, with both clocks at 3.5 ns, passed 16 of 32 word checks:
   every odd word kept its power-up contents, because each write to bank 1 came while the previous
   write's loop still held the pulse register of bank 1 in reset. Bank 0 passed 32 of 32 at the
   same period. Bank 1's loops are rosmid's gate for gate, but they cross 18 fF of wire in both
   directions and the repeaters of its returns. A run of the critical-row bench at ss, -20 C with
   the loop nodes saved showed the read loop of bank 1 ending (RDONE1 falling) 5.12 ns after RCLK
   against 4.30 ns in bank 0, and the write loop (WDONE1 falling) 4.78 ns after WCLK against
   4.12 ns. The added delay is spread over the path: 0.09 ns on RPULSE1, 0.12 to 0.19 ns in each
   repeater, and the slower edges of PRE_N1 and of the bank's own delay line behind the wire.
   Fix: the macro bench of rosmid32 runs at 4.0 ns at tt, the period of rosmid's macro bench, where
   bank 1 passed 32 of 32. The shortest cycle of rosmid32 at ss, -20 C is 5.5 ns (make cycle32:
   7 of 8 word checks at 4.0, 4.5 and 5.0 ns, 8 of 8 at 5.5 ns), against 5.0 ns for rosmid; at
   5.0 ns the second of two back-to-back reads of bank 1 is lost. The remedy that would give bank 1
   rosmid's cycle is to place bank 1's pulse registers and its WE1 and PRE_N1 gates beside bank 1,
   so that only the clocks and the decoded enables cross bank 0. It was built next ("Bank 1's
   loops still later than bank 0's behind a clock repeater").

Bank 1's loops still later than bank 0's behind a clock repeater
   rf_pulse now holds one bank's write and read pulse registers and its WE and PRE_N gates, and
   rf_banks places one beside each bank, so that only the clocks, WSEL1 and RSEL1 cross bank 0
   and no self-timed loop does. In the first version each clock reached bank 1's rf_pulse
   through a kit sg13g2_buf_2 that drove the 18 fF wire over bank 0. The rosmid32 column bench
   at ss, -20 C then ended bank 1's write loop at 4.30 ns and its read loop at 4.49 ns after
   the clock edge at the pin, against 4.12 and 4.43 ns in bank 0, a difference of 0.175 ns
   (0.164 ns with a sg13g2_buf_4). A run with the loop nodes saved showed the loops themselves
   equal, 3.762 ns from WPULSE rising to WDONE falling in both banks, and the whole difference
   in the repeaters: 0.217 ns from WCLK to bank 1's clock and 0.157 ns from RCLK. Fix: bank 1's
   pulse registers take WCLK and RCLK from the pins, and the 18 fF of each clock wire loads the
   pin net, which the chip's clock driver drives. The same bench then ended the loops at 4.139
   and 4.138 ns (write) and 4.444 and 4.434 ns (read) in banks 0 and 1, a difference of
   0.0105 ns, and the access time fell from 3.516 to 3.358 ns. ``make cycle32`` then passed 8 of
   8 word checks at 5.0 ns and 7 of 8 at 4.5 ns at ss, -20 C, rosmid's shortest cycle.

Preloaded standby run 3% low
   The first standby run that started from the checkerboard on the cell nodes read word 0 once and
   gave 2.559 uA at ff, 85 C against 2.637 uA from the bench that wrote every word. Its window lay
   as far after the last clock edge as before, so the difference came from the state of the
   logic. The controller's write address and data registers held their reset value of 0 instead
   of the last write (word 15, 5555), and the write drivers and the write decoder then leak
   differently. Fix: the one cycle of the bench writes the last word of the old sequence again
   (word 15, or word 31 in rosmid32) together with the read of word 0, so the registers end as
   they did. The same run then gave 2.651 uA at the old window's offset.

Standby current still falling 30 ns after the clocks stop
   With the current saved over 70 ns, the supply current of rosmid at ff, 85 C fell from 3.02 uA
   in the 2 ns after the clocks stopped to 2.660, 2.642, 2.633 and 2.628 uA over the 10 ns windows
   from 30, 40, 50 and 60 ns. The old window, 20 to 40 ns after the last clock edge, sat on the
   same tail. Fix: the window of both standby decks runs from 40 to 60 ns, about 30 ns after the
   last edge, where the two halves differ by 0.3% and the figure equals the old one, and the deck
   prints the current of each half so that every run shows the remaining drift.

Operating point of the preloaded rosmid32 standby bench took ten minutes
   With every cell of both banks held by ``.ic``, the operating point of the rosmid32 standby deck
   went through dynamic gmin stepping for between 8.6 and 10.8 min of CPU, where the old deck had
   reached its operating point and a 0.5 ns transient in 41 s. ``.nodeset`` in place of ``.ic``
   converged in under a minute but left only 256 of the 512 cells with their data, and ``.ic``
   on the Q nodes alone was still stepping after 3.7 min. ``itl1=1000`` still fell back to gmin
   stepping, and ``gminsteps=-1`` to source stepping, each still running after several minutes
   when they were stopped. Fix: the transient starts from the initial conditions (``uic``), the
   cells at their levels and every other node at 0 V, with RST_N low for the first 2.4 ns. The
   nodes left at 0 V settle for tens of nanoseconds: from 40 to 60 ns the current read 5.256 uA,
   1.1% above the run from the operating point, and over 10 ns windows it fell to 5.195, 5.186 and
   5.180 uA from 80, 90 and 100 ns, where the run from the operating point read 5.174, 5.172
   and 5.170 uA. The window now runs from 80 to 100 ns. The deck gives 5.1905 uA and 512 held
   cells in 222 s of CPU, against 5.1963 uA in 735 s from the operating point (step study,
   section "Preloaded array"). The reset deck starts the same way.

Output select 0.04 ns behind bank 0's data
   The rule of the output select is that it reaches the multiplexer at least one gate delay after
   the new bank's data. The rosmid32 column bench, once it printed that spare, gave -0.158 ns at tt
   and -0.31 ns at ss, -20 C. On a read that changes to bank 0, the select came 0.047 ns (tt) and
   0.036 ns (ss) after bank 0's last output, less than its own buffer's 0.10 and 0.16 ns, and on a
   change to bank 1 it came 0.11 and 0.13 ns after. RDONE0 clocks the select register over no
   wire, while bank 0's outputs reach the multiplexer over 4 fF, so the two paths from one
   return end within a gate of each other. No RDATA bit crossed half supply twice in these runs,
   but nothing held the order. Fix: the kit's shortest delay cell, sg13g2_dlygate4sd1_1, sits
   between the select register and the select buffer. The spare is now 0.097 ns at ss, -20 C,
   0.087 ns at ff, 85 C and 0.078 ns at ff, -20 C, and the access time of a read that changes
   bank rose from 3.351 to 3.537 ns at ss, -20 C (column bench, drawn column in both banks).

Operating point lost with gate capacitors in the sleep sequencer
   The two delay ramps of rf_sleep first charged PMOS gate capacitors of 4 by 4 and 8 by 8 um.
   With them the operating point of the critical-row bench at tt, -20 C fell through gmin and
   source stepping under KLU and ran for over ten minutes, while the same deck with the two
   devices removed converged in 36 s, and rf_sleep alone converged at once. Fix: the ramps charge
   the kit's MIM capacitor (cap_cmim, 7 by 7 and 10 by 10 um), which is linear over the whole
   ramp.

Wake released 92 ns after SLEEP fell
   With a release capacitor of 14 by 14 um, the internal reset and CLAMP were released 92 ns after
   SLEEP fell at ss, -20 C (wake bench from rails at 0 V), while every rail had reached 1.05 V
   after 30 ns. The capacitor was cut to 10 by 10 um, which releases after 50 ns at ss, -20 C,
   about 20 ns after the rails have settled.

Controller rail drooped by 110 mV
   The first VDDL, one header section of 10 um and 2.4 pF of PMOS decoupling, fell by 116 mV at
   ss, -20 C and by 124 mV at ss, 85 C within 0.4 ns of a clock edge (column bench), and the
   access time rose by 0.2 ns. A droop of that size would add 16% to the logic's slow-corner
   derate. With 24 pF the droop was 30 mV and no longer scaled with the capacitance, because the
   header's resistance carried the rest. Fix: rosmid's VDDL has four header sections and 24 pF,
   rosmid32's six and 49 pF, and the project rows logic_rail_droop hold the droop under the
   25 mV that the flows' derate carries.

Operating point of the awake benches failed at ss
   With the headers and their decoupling in the netlist, the operating point of the rosmid32
   column bench at ss fell through gmin and source stepping and failed, and so did rosmid's at
   ss, -20 C once VDDL had more decoupling. Before the sleep mode those operating points already
   needed gmin stepping at every corner (CI logs of the previous change). ``.nodeset`` on the
   rails and the sequencer's nodes rescued rosmid's deck but not rosmid32's, and neither did
   rshunt=1e12. Fix: every awake bench of the macros starts its transient from initial conditions
   (``uic``), as the reset and standby benches already did, with the sequencer's ramps, the inner
   plates of their capacitors and every switched rail at the supply, all other nodes at 0 V and
   RST_N low for the first 40% of the first cycle. The rosmid32 column bench then passed 8 of 8
   word checks at ss, -20 C.

Reset bench ran inside a wake
   The reset deck already started from initial conditions with every node at 0 V. With the
   sequencer in the netlist its release ramps started empty, so the macro went through a wake and
   held the internal reset until 20.4 ns, through three of the five reset points. The row still
   read 15 words, because a blocked write keeps every word. Fix: the awake initial conditions
   above. The deck now saves the internal reset, which rises at 2.7 ns and follows each of the five
   RST_N pulses at ff, -20 C.

Transient stalled at the RST_N driver
   Once RST_N drove only the sequencer, the power deck at tt and the reset deck at ff, -20 C
   stopped with "timestep too small" at the inner node of the bench's kit buffer on RST_N, at a
   RST_N edge. The pin's route to the sequencer was missing from the netlist. Fix: 5 fF of wire
   on RST_N in rosmid and rosmid32 (25 um), with which both decks run through.

Rosmid32 over 1 uA asleep
   With SLEEP high, rosmid32 draws 1.16 uA at ff, 1.32 V, 85 C (standby bench, drawn columns, CI),
   against the 1 uA of the stretch row; rosmid draws 0.60 uA. The 512 cells on floating bitlines
   take about 0.95 uA of it and the header sections about 0.15 uA, so narrower headers alone
   cannot reach 1 uA. The second step of the sleep mode was tried on patched copies outside CI
   (``make raised-source``): the cells' NMOS sources on a rail of their own, switched to VSS by a
   32/0.13 um footer and held up in sleep by a 1.0/0.13 um diode-connected clamp in each bank. On
   one bank of 256 cells at ff, 85 C the sleep current fell from 1.849 to 0.811 nA a cell with the
   rail at 0.237 V, which estimates rosmid32 at about 0.64 uA (1.16 uA less 512 times the saving
   of 1.04 nA, plus 9 nA for both banks' footers and clamps; from the bank deck, not a standby
   run). Awake, the rail rose by 22 mV on a read of 16 ones at ff, -20 C and the read bitline fell
   5% slower. The clamp's level follows the leakage, 0.137 V at fs, 85 C, 1.2 V and 0.067 V at the
   sag floor, and the critical supply with the write bitlines at 0 V rose from 0.288 V to 0.425 V
   and 0.354 V at those levels. The sag bench asleep at fs, 85 C still read both words, but the
   cell misses the hold criterion at the sag floor of 0.303 V, and the drawn column would need a
   source track apart from the substrate. The step was not adopted, and the stretch row stays
   listed as missed with 1.16 uA.

Macro deck stopped under its loosened tolerance
   With the headers, their decoupling and the sequencer in the netlist, the whole-macro deck at tt
   stopped twice with "timestep too small" (at 117 and 137 ns) under gear with reltol 2e-3, the
   setting that the step study had chosen for 9% less CPU. The same deck read all 32 words under
   gear at the default reltol and under the trapezoidal rule at 2e-3. Fix: the deck runs gear at
   the default reltol, the setting that the study took as its reference.

Idle current taken before the wake had settled
   To save CPU the standby benches were tried with the idle window at 45 to 60 ns, 33 ns after
   SLEEP falls. At ff, 85 C rosmid then read 18.1 uA, against 6.14 uA from 60 to 78 ns, because the
   decoupling was still charging through the headers. The window stays at 60 to 78 ns.

First write of the model benches lost after a start from initial conditions
   Once the awake decks started from initial conditions, the read path of the rosmid32 model bench
   at ss read 2 of its 3 words: the first read returned 0000 after the write at 3.0 ns, 1.8 ns
   after RST_N rose. The cause was not traced to a node. In the column bench the same start left
   the rails down to about 1.02 V in the first nanosecond, recovered by 6 ns. Fix: the
   model benches of both macros start their first cycle at 6.0 ns, as the column benches do, and
   the rosmid32 read path then read all three words at every corner.
