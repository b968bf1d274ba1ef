Design review
=============

The architecture was checked before the first circuit was written, from the specification and the
plan alone. Each finding below is a failing case worked through by hand. The plan was changed for
each one, and every fix is in the netlists or the layout, but B10's, which is in the datasheet. The
last column says what has been run against it so far. Cases C1 to C3 come from a second reading of
the plan, L1 to L5 from a reading of its column layout, model and controller sections, and D1
onwards were met while the column was drawn and the benches were built. B1 to B8 come from a reading
of the plan for Rosmid32, the banked 32-word macro with its march self-test, against the built
16-word design, B9 was met when the shortest cycle of the built Rosmid32 was measured, and B10 in
whole-macro runs at ss, 85 C. S1 to S5 come from a reading of the plan for the sleep mode of both
macros.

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
     - Coupling bench: three abutted drawn columns extracted together with the middle one judged,
       reading a 1 and a 0 while another word is written with inverse data, the write offset from
       -1.75 to +1.25 ns against the read wordline. Project row coupling at ss and sf, -20 C and
       at ff, met at every offset. The extraction puts about 0.03 fF between a read bitline and
       each write bitline, and the margin moves by 4 ps at most.
   * - R4
     - After a deep sag a controller flip-flop can wake set and write a stale word.
     - medium
     - RST_N must be held low through any sag below 1.08 V. The datasheet states the rule.
     - Sag bench on the critical-row-and-column netlist with the drawn column: words 0 and 15
       written at 1.2 V, both clocks stopped and RST_N low while the supply sags to 0.90 V and
       then to 50 mV above the corner's own critical supply, then read back. Project row sag at
       fs, 85 C and ss, -20 C, met (2 of 2 words).
   * - R5
     - Registers that RST_N did not clear stayed unknown until their first clock.
     - medium
     - Every register of rf_ctrl is cleared by RST_N.
     - Row controller_reset: the ctrl_reset bench holds RST_N low from time zero and again in
       mid-cycle, on the RTL and on the synthesised netlist with the kit's cell models, and
       counts unknown outputs. Run in CI.
   * - R6
     - A configuration for the drawn column would include a limits file that is not locked.
     - high
     - No rf_column configuration exists until its limits file is locked.
     - rf_column.limits.toml was locked before the layout started. signoff/rf_column.toml passes
       DRC, LVS, extraction and column_alone at every corner on the drawn column.
   * - R7
     - The data column keeper slows a read while the replica had none, which left the strobe
       margin at 0.7 to 2.7 sigma at sf, -20 C.
     - high
     - rf_replica uses the rf_sense front end with the same keeper and two stacks a row on the
       larger load.
     - Read-margin bench with 40 seeds at ss and sf, -20 C (project rows read_margin and
       read_zero_held), on the read decoder, the drawn column reading 1, a column of the blocks
       reading 0, the replica and the strobe load. Met: every sample passes, worst 0.282 ns at sf
       and 0.381 ns at ss against 0.20 ns.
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
     - Columns 1 to 15 of the critical-row bench are load columns, which cut a run at ss from 5.7
       to 3.75 CPU minutes. CPU times of every CI run are in the README.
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
     - Coupling bench on three abutted columns extracted together (see R3).
   * - L1
     - With D on a Metal3 track through the column, 16 abutted columns join the 16 data inputs
       into one net, and LVS of one column alone passes.
     - high
     - D enters on Metal2 from the bottom edge beside DOUT and ends at the write driver. Only the
       wordlines, WE, PRE_N, STROBE and RST_N run through on Metal3.
     - rf_column_triple in signoff/rf_column.toml: three abutted columns, extracted together,
       match three schematic instances in LVS.
   * - L2
     - The model's access time added the data column to the replica path, and the model was never
       simulated.
     - high
     - Access time from the series path only, the strobe margin from the data column, and the
       model run in Icarus.
     - Row model_agreement: the model bench takes the series delays, the strobe margin, the
       write times and the critical supply from block runs at each corner, runs the model in
       Icarus and compares its access time with a transistor deck of the whole read path. Run
       in CI at every corner. tests/test_model.tcl checks the model's X rules and energy.
   * - L3
     - Removing every wire load once the column is drawn strips the load columns and the replica
       too, which leaves a load column's wordline with about 0.9 fF instead of 16 fF.
     - medium
     - A drawn column brings its own extracted wiring. A column simulated from its schematic (the
       load columns) carries its share in rf_column_wire, set from the extraction of the drawn
       column. The replica and the dummy rows keep their own.
     - ``make layout-caps`` prints the wiring on RWL0 and RBL of the extracted column against the
       estimate: 1.19 against 1.20 fF a column on RWL0 (19.1 against 19.2 fF over 16 columns)
       and 16.0 against 16.0 fF on RBL.
   * - L4
     - The controller bench had no source for WDONE, RELEASE, RDONE and RWLD, and the flow timed
       only the typical library.
     - medium
     - rf_core_model returns the four signals, and each return is constrained against its own
       clock at the slow and fast corners.
     - Rows controller_bench (ctrl_bench around the model) and controller_route,
       controller_setup_slack and controller_hold_slack (ctrl_flow, which fails unless OpenSTA
       reports recovery and removal paths from WDONE, RDONE, RELEASE and RST_N). The return
       windows in the constraints are the earliest edges of the model bench's block runs at ff
       and the latest at ss. Run in CI.
   * - L5
     - The CPU table had no line for several benches, and its total passed 180 minutes.
     - medium
     - A budget line for every bench, load columns in the critical-row bench, and a reduced
       netlist for the sag bench.
     - Measured single-thread CPU of every CI run, summed in the README.
   * - D1
     - The drawn read bitline carries 16.0 fF of wiring against the 10 fF estimated for 50 um of
       line, which slows the data column against the replica.
     - medium
     - Supply tracks start at the top of the periphery and the array's VDD track sits 0.69 um
       from RBL. The load columns and the replica carry the extracted figure.
     - column_alone at every corner, and the read-margin rows.
   * - D2
     - A flat read of abutted columns merges Via1 cuts that stand 0.22 um apart across the column
       edge, which shorts one column's WBLB to the next column's WBL.
     - high
     - Both write-bitline tracks moved 0.01 um inward, leaving 0.24 um between the cuts.
     - LVS of rf_column_triple, which signoff extracts flat.
   * - D3
     - signoff takes a command bench only when it reads the netlist under test, so the own
       measure of LU.b and wide-metal spacing on the GDS cannot be a sign-off row.
     - low
     - ``make rules`` runs the script in CI and fails past either rule. The two rows stay listed
       with a reason that starts with "tool:", and the planted layout fault (a cell drawn
       without its substrate tie) is caught by that command.
     - ``make rules`` in CI: 4.99 um to the farthest tie, 0 wide-metal violations.
   * - D4
     - A reset within about 1 ns of a write clock edge came before the RELEASE tap had risen, so
       WE fell with the write pulse and the write registers cleared to word 0 while the
       wordline was closing.
     - high
     - RELEASE is the OR of the pulse and the sixth stage of rf_wdelay, so it rises with the pulse
       and WE and the write address hold until the wordline has closed.
     - Row controller_bench (resets at eight points of a write, with word 0 checked), and the
       planted fault that clears the write registers on RST_N alone, which that row catches.
   * - D5
     - The model's check of a moving write address depended on the order in which the simulator
       ran two blocks of rf_ctrl that switch in the same time step.
     - medium
     - The model takes the written word 1 ps after the pulse rises and guards the address from
       then until the decoder delay after the pulse falls.
     - Row controller_bench, which passes with either block order of rf_ctrl (run outside CI).
   * - D6
     - An agreement limit of 15% cannot see a slip that moves the access time by less than that.
       A narrow output PMOS in rf_sense slowed the transistor read path by 16% at tt and left the
       model within 15% at four of the five corners.
     - low
     - None in the design. The access_time row still bounds the slowed path, and the planted
       fault of the model bench is a length slip on the same device, which the row catches at
       every corner (23.5 to 36.3% in CI).
     - Model bench with the narrow slip, run by hand at every corner (caught at fs alone, 16.7%).
   * - B1
     - The march read word a+1 in the cycle that wrote word a. The read captures about 1.3 ns after
       the edge and the write lands about 1.4 ns after it, so a coupling from a into a+1 was read
       before it happened and then hidden by the next write of a+1. Half of the neighbour
       coupling classes and the aliased addresses went unseen.
     - high
     - In the four read-write elements each word takes two cycles, a read and then a write, so
       the read of a+1 comes one cycle after the write of a. Elements run one after the other,
       with no overlap where the direction reverses. The march is 640 cycles long.
     - bist_bench: every access of the march checked for order, address and data, then array
       faults injected one at a time into the model: 640 accesses with no failure and 58 of 58
       injected faults caught.
   * - B2
     - The CPU lines of Rosmid32 were about half of what its netlists cost, so CI would have
       taken 220 to 265 CPU minutes against 180, and one macro run over 10 minutes.
     - high
     - The run-time table is rebuilt from a measured column run at ss and macro run at tt of the
       first Rosmid32 netlist. The macro bench runs once a bank, and the decks that keep
       BIST_EN low hold rf_bist as tie cells.
     - The run-time table of the README, from the clean-clone CI run: 175.6 min of CPU and
       26.4 min of wall time on eight cores, under 180 minutes, with the breakdown by bench; the
       rosmid32 model bench, added since, takes 15.6 min of it and its fault 2.9 min (two
       earlier runs of this change took 189.9 and 181.0 min). The two rosmid32 macro runs take
       17.1 and 17.5 min of CPU, over the 10-minute rule for a single run, because the locked
       row, 32 word checks in each bank's run, leaves no finer split; every other run is under
       10 minutes. With the sleep mode the last clean-clone CI run took 184.8 min and 28.1 min
       of wall time, 4.8 min over the 180 minutes (205.9 min in the run before it, on the same
       decks), and the macro runs 16.0 and 17.0 min (README, section Run times).
   * - B3
     - The budget started from 146 CPU minutes, though a clean-clone run had measured 179, and
       it counted on a 100 ps maximum step that moves the access time by 3.2%.
     - medium
     - The maximum step of every long deck comes from a convergence study against a run at a
       fifth of it (word counts exact, times within 1%), and a deck's post script prints only the
       figures that its rows read.
     - ``make step-study``, run once outside CI, with its table in the document "Maximum time step
       of the long decks". The macro benches are now judged on their word count alone, which let
       their step rise to 100 ps, and the read-port fault runs on column_alone. The study was
       extended to the integration method and the tolerances, and the decks that pass its rule
       under the trapezoidal rule or reltol=2e-3 take it. The tt macro bench of rosmid keeps 4.0 ns
       and that of rosmid32 runs at 3.75 ns, against a shortest cycle at tt of 3.5 ns for both
       macros. The rosmid32 column bench runs at 5.5 ns against 5.0 ns at ss, -20 C. A step
       study of the rosmid32 model bench, added later, is in the same document.
   * - B4
     - One read pulse register gated by the bank bit and cleared by either bank's return put an
       AND and an OR inside each self-timed loop, which at ss, -20 C would have ended the read
       pulse 0.5 to 1 ns later and lost reads at a 5.0 ns cycle.
     - medium
     - Each bank has its own write and read pulse registers, with the bank bit decoded ahead of
       their D inputs and each cleared by its own bank's return, so each loop is the one of
       rf_ctrl. The ORed returns only clock the output select and hold WA and WD.
     - The critical-row bench of rosmid32 passes 8 of 8 word checks at every corner at 6.0 ns.
       ``make cycle32`` first measured the shortest cycle at ss, -20 C as 5.5 ns, against 5.0 ns
       for rosmid, because bank 1's loops crossed 18 fF of wire both ways (design failures,
       "Every second write to bank 1 lost at tt"). With bank 1's loops beside bank 1 (B9) it
       passed 8 of 8 word checks at 5.0 ns and 7 of 8 at 4.5 ns. The datasheet sets every clock
       of rosmid32, and the march's, at or above 6.0 ns at the slow corner (B10). CI runs the
       column bench at 5.5 ns.
   * - B5
     - The output select took RADDR[4] from the pin at the strobe, so an address moved within the
       hold time turned RDATA to the other bank's old word. The select and data paths had no
       fixed order, so RDATA could change twice in one read.
     - medium
     - The select register is clocked by RDONE0 or RDONE1 and loaded from the registered RA[4],
       and it must reach the multiplexer at least one gate delay after the new bank's data. It
       did not: on a change to bank 0 it came 0.036 ns after the data at ss, -20 C, less than its
       own buffer's delay, so a delay cell now sits between the register and the buffer (design
       failures, "Output select 0.04 ns behind bank 0's data").
     - The rosmid32 column bench changes bank in both directions, moves RADDR 0.3 ns after RCLK
       on those reads and fails a read whose bit crosses half supply twice: 8 of 8 word checks and
       no double crossing at the five corners and at ff, -20 C. It prints select_spare_ns, the
       select's lag behind the last moving output of the new bank less its buffer's delay, held
       above zero by the project rows select_spare and select_spare_fast_cold: 0.076 to 0.094 ns over the five corners and 0.072 ns at ff, -20 C in
       the sign-off run of CI with the sleep mode, and 0.068 ns at the lowest of the crossing runs (ff, slow wires,
       -20 C, doc/crossings.rst). The access time of a read that changes bank is in the access
       row: 3.626 ns at ss, -20 C with the sleep mode's headers (3.534 ns before).
   * - B6
     - rf_outmux, synthesised with the controller, would have been fed from the controller's
       supply and dropped its own current and that of the RDATA loads from the supply-current
       row.
     - low
     - rf_outmux is its own netlist and sits on the core supply with the RDATA loads.
     - The rosmid32 power bench (row supply_current): 55.9 uA at tt against 70 uA in the
       sign-off run of CI, with rf_outmux, the select's delay cell and buffer and the RDATA loads
       on the measured supply, behind their own headers (VDDO) since the sleep mode.
   * - B7
     - With the two clocks asynchronous in the flow, the paths from rf_bist to the read port and
       from RDATA into its compare register were cut, and the select register's clock was
       taken as data.
     - low
     - A second constraint mode with one clock on both pins, and the returns as generated clocks
       of the select register. The slack rows take the worst of both modes.
     - ctrl_flow on rf_ctrl32, both rf_pulse, rf_bist and rf_outmux in both modes (rows
       logic_route, logic_setup_slack and logic_hold_slack): no route violation, worst setup
       slack 0.017 ns and hold slack 0.074 ns in the sign-off run of CI with the sleep mode's
       added derate (0.033 and 0.069 ns before).
   * - B8
     - BIST_EN is registered, so the pins still act at the first WCLK edge after it rises, and
       rf_bist issued one more access at the first edge after it fell.
     - low
     - The latency of one WCLK edge at both ends is stated in the datasheet, WCLK and RCLK stay
       one clock until one edge after BIST_EN falls, and rf_bist drives WEN and REN low
       whenever no march runs.
     - bist_bench checks the pins' access at the edge that samples BIST_EN high, the idle cycle
       at the edge that samples it low and the first access from the pins after it, and it
       passes. The datasheet's self-test section states the latency at both ends and the clock
       rule.
   * - B9
     - Bank 1's pulse registers and its WE1 and PRE_N1 gates sat in rf_ctrl32 beside bank 0, so
       both of bank 1's self-timed loops crossed 18 fF of wire over bank 0 twice, through
       repeaters. At ss, -20 C bank 1's write loop ended 0.66 ns and its read loop 0.82 ns after
       bank 0's, which set rosmid32's shortest cycle at 5.5 ns against rosmid's 5.0 ns.
     - medium
     - rf_pulse holds one bank's pulse registers and its WE and PRE_N gates, and rf_banks places
       one beside each bank, so only the clocks and the decoded enables WSEL1 and RSEL1 cross
       bank 0. Bank 1's registers take WCLK and RCLK from the pin nets, unrepeated, because a
       kit buffer on the clock put 0.16 to 0.22 ns between the banks.
     - The rosmid32 column bench prints loop_skew_ns, the largest difference between the banks'
       latest loop ends, held under 0.2 ns by the project rows bank_loop_skew and
       bank_loop_skew_fast_cold. ``signoff sim`` of that bench, drawn column in both banks:
       0.0033, 0.0105, 0.0060, 0.0034 and 0.0007 ns at tt, ss, ff, fs and sf and 0.0039 ns at ff,
       -20 C, with 8 of 8 word checks in every run. ``make cycle32`` at ss, -20 C: 8 of 8 at
       5.0 ns. ctrl32_bench, ctrl32_reset, bist_bench and the flow in both constraint modes
       pass on the split logic.
   * - B10
     - At ss, 85 C the write loop lengthens; back-to-back writes at the documented 5.0 ns cycle
       were lost.
     - high
     - Datasheet: every clock 6.0 ns or more at the slow corner.
     - Rosmid's column bench at 6.0 ns passes every corner.
   * - S1
     - A sleep bench that sleeps for 100 ns leaves the switched rails within a millivolt of VDD,
       because the periphery leaks a few nA from more than 1 pF. Such a bench checks the wake
       time, the wordlines and the reset on wake without any ramp. After a real sleep of
       milliseconds the rails sit near their leakage equilibrium, so a release delay that passed
       that bench would free the internal reset on a half-charged rail, where a pulse register can
       wake set and write a stale word.
     - high
     - The sleep benches start from the sleep operating point, with SLEEP high and the stored words
       on the cell nodes, so every rail starts at its equilibrium (5 to 36 mV at ff, 85 C). The
       wake runs once more with every switched rail at 0 V. rf_sleep's release delay charges a MIM
       capacitor through a long PMOS, so it tracks the PMOS headers, and covers the ramp from 0 V
       at ss, -20 C with about 20 ns to spare.
     - Wake bench on the critical-row netlist at ss, -20 C and fs, 85 C from the sleep operating
       point, and at ss, -20 C from rails at 0 V, with project rows on the words passed, the wake
       time and the highest wordline; rosmid32's wake from 0 V at ss, -20 C with the same rows.
       Figures in the README's results.
   * - S2
     - A write returns 16 bitlines of about 20 fF to the supply in about 0.2 ns (0.35 pC), which
       needs 11.5 pF to stay within 30 mV, against about 2 pF of rail. Through a 20 um header of
       about 150 ohm one shared rail would droop by about 100 mV. The logic is timed on the slow
       Liberty at 1.08 V, which loses about 1.4% of delay per 10 mV, and rosmid32's setup slack
       was 0.040 ns, so 30 mV would fail any path over 1 ns.
     - high
     - Three switched rails a bank, each with its own headers: VDDW for the write drivers, VDDR
       for the decoders, precharge, sense, replica and delay line, and VDDL for the logic, plus
       VDDO for rosmid32's output multiplexer. Each has PMOS decoupling sized from its measured
       droop. Every bench of the macros holds the headers and the decoupling with SLEEP low, and
       the block decks of the model, read-margin and coupling benches hold one bank's. Only
       column_alone, the drawn column's own bench, feeds VDDR and VDDW from the supply. The flows' late
       derate carries 25 mV of VDDL droop on top of the 5%, and the project rows
       logic_rail_droop hold the measured droop under it.
     - Column benches of both macros print the droop of every rail. Rows logic_rail_droop at ss,
       -20 C, every existing row of both macros through the headers, and the flows' slack rows
       with the added derate. Figures in the README's results.
   * - S3
     - An always-on output gate in rf_sense leaks 5 to 10 nA an output through its off PMOS with
       the full supply across it, 0.16 to 0.33 uA over rosmid32's 32 bank outputs, which the
       estimate of 0.05 uA for the headers and clamps did not count. A cell source rail raised in
       sleep would then lose data at the sag row's floor of 0.30 V at fs, 85 C, where the critical
       supply is 0.253 V.
     - medium
     - The outputs keep their drivers on the switched rail, with one always-on minimum NMOS
       clamp from DOUT (in rf_sense) and from each RDATA of rosmid32 to VSS, gated by CLAMP. The
       headers are 0.20 um long. The raised source rail was only tried, on patched copies, and
       not adopted (design failures, "Rosmid32 over 1 uA asleep").
     - Standby benches of both macros with SLEEP high (row standby_leakage); critical supply with
       both write bitlines at 0 V at fs, 85 C (project row critical_supply_asleep); sag bench
       asleep at fs, 85 C (project row sag_asleep); ``make raised-source`` outside CI.
   * - S4
     - A standby transient 20 to 40 ns after the last event reads the discharge of the rails, not
       the leakage. At ff, 85 C the rails are then still within about 40 mV of VDD, so the headers
       pass a few percent of their off current and the pass gates on the 1 side have no voltage
       across them yet. Rosmid32 would read about 0.25 uA low.
     - medium
     - The standby benches start from the sleep operating point, take the sleep current over
       2 to 11 ns and the rail levels at 11 ns, then lower SLEEP at 12 ns and take the idle
       current from 60 to 78 ns. The write phase of the old standby benches is gone.
     - Standby benches of both macros, rows standby_leakage and standby_cells_held.
   * - S5
     - The sleep runs had no line in the CPU table, and a 170 ns sleep bench on the critical-row
       netlist costs about 8 minutes a run, rosmid32's about 20.
     - medium
     - The wake runs hold only the wake and two reads (75 ns), the entry run ends 5 ns after the
       headers are off, and each sleep run has a measured line in the README's run-time table.
     - README, section Run times.
