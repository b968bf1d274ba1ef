# Rosmid

Rosmid is a 16-word by 16-bit two-port register file hard macro on IHP SG13G2, built from sg13_lv
devices. One port writes and the other reads, each on its own clock. It buffers samples in a
battery-powered wearable biosignal chip, so it must read in under 4 ns at the worst corner and keep
its data down to 0.90 V. The array is made of 8T cells with a decoupled single-ended read port. The
cell is sized by the butterfly-curve critical-voltage method with 2.5 sigma offsets on its six latch
and write devices, following "Stability Parameters of Register File Bit Cell with Low Power
Consumption Priority" (section II). One full column (16 cells, precharge, write driver and sense) is
drawn in Magic from the kit's device generators, and every bench of the macro runs with its
extraction.

```
      WCLK WEN WADDR WDATA   RST_N SLEEP   RCLK REN RADDR
        |    |    |    |       |     |       |    |    |
        |    |    |    |    +--v-----v--+    |    |    |     always on, on VDD:
        |    |    |    |    | rf_sleep  +--> CLAMP, ON_WEAK_N, ON_STRONG_N
        |    |    |    |    +-----+-----+    |    |    |     (rf_header gates)
        |    |    |    |       RST_INT_N     |    |    |
     +--v----v----v----v----------v----------v----v----v--+
     | rf_ctrl  (kit cells, synthesised), on VDDL          |
     +--+-------+--------+--------------+--------+--------+
   WA,WPULSE   WD,WE     |           PRE_N    RA,RPULSE
        |       |     WDONE RELEASE    |     RDONE RWLD
  +-----v----+  |   +----^------+      |    +---v--------+
  |rf_decoder|  |   | rf_wdelay |      |    | rf_decoder |     on VDDR, wordlines
  |  write   |  |   +-----------+      |    |   read     |     clamped by CLAMP
  +----+-----+  |                      |    +---+--------+
     WWL[15:0]  |                      |      RWL[15:0]
  +----v--------v----------------------v--------v-----+-----------+
  | 16 x rf_column: 16 rf_cell on VDD, rf_wdriver on  | rf_replica|
  |   VDDW, rf_precharge and rf_sense on VDDR         | RDONE,    |
  |   (register on STROBE, DOUT clamped by CLAMP)     | STROBE    |
  +------------------------+--------------------------+-----------+
                           v
                      RDATA[15:0]

  VDD --+-- rf_header x4 --> VDDL  (24 pF of PMOS decoupling)
        +-- rf_header x3 --> VDDR  (14.6 pF)
        +-- rf_header x2 --> VDDW  (9.8 pF)
```

SLEEP switches off every block but the array, which keeps its data on VDD (datasheet, section
Sleep mode). Rosmid32, the banked 32-word version with a march self-test, is built from the same
blocks and has its own section below.

## Results

The figures below are from the sign-off run of CI (`signoff run` on both configurations). Every
instance of rf_column is the extracted drawn column (capacitance only). The decoders, the replica,
the delay line and the load columns of the critical-row benches are simulated from their
schematics with wire loads taken from the extraction of the drawn column, and the controller is
kit cells. signoff labels a run "schematic" whenever any block in it is a schematic, so its own
table says "met on the schematic" for rows that hold the extracted column too.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical | 32 words | 32 words | macro, tt, 1.2 V, 25 C |
| function_corners | 4 words | 4 words at every corner and both temperatures | column (critical row and column), drawn column 0 with 15 load columns |
| access_time | at most 4.0 ns | 2.956 ns (ss, 1.08 V, -20 C) | column, every corner, drawn column 0 |
| critical_supply | at most 0.90 V | 0.253 V | butterfly, fs, 1.08 V, 85 C, cell schematic |
| retention_match | at most 30 mV | 3.3 mV (retention holds down to 0.25 V) | retention, fs, 85 C, cell schematic |
| hold_snm | at least 120 mV | 391 mV (worst of 240 samples, fs, 85 C) | snm, ss fs sf at -20 and 85 C, 40 seeds, cell schematic |
| supply_current | at most 70 uA | 52.2 uA | power, tt, 1.2 V, 20 MHz, drawn columns, the core's headers on the measured supply |
| standby_leakage (stretch) | at most 1 uA | 0.604 uA with SLEEP high, met; idle with SLEEP low 6.14 uA over 60 to 78 ns, still falling (6.78 and 5.51 uA over its halves), printed only | standby, ff, 1.32 V, 85 C, drawn columns, from the sleep operating point with the checkerboard on every cell; the row judges the sleep current |
| column_alone (rf_column) | 4 reads | 4 reads at every corner and both temperatures | alone, drawn column alone, every corner |
| release_margin (own row) | above 0 ns | 0.495 ns (ff, -20 C) | column, every corner |
| standby_cells_held (own row) | 256 cells | 256 cells | standby, through the sleep and the wake |
| reset_during_write (own row) | 15 words | 15 words | reset, ff, 1.32 V, -20 C, drawn columns |
| sag (own row) | 2 words | 2 words at fs, 85 C (floor 0.303 V) and ss, -20 C (floor 0.224 V) | sag, critical-row netlist with the drawn column |
| sag_asleep (own row) | 2 words | 2 words (floor 0.303 V) | sag asleep, fs, 85 C: SLEEP high through both sags, write bitlines floating |
| critical_supply_asleep (own row) | at most 0.90 V | 0.288 V | butterfly_asleep, fs, 85 C, both write bitlines at 0 V, cell schematic |
| read_margin (own row) | at least 0.20 ns | 0.285 ns (sf, -20 C, worst of 40 seeds; 0.378 ns at ss) | read_margin, ss and sf at -20 C, 40 seeds, drawn column reading 1, one bank's headers |
| read_zero_held (own row) | at most 100 mV | 0.20 mV | read_margin, as above, column of the blocks reading 0 |
| writability (own row) | at least 100 mV | 157 mV (sf, -20 C; 198 mV at ss) | writability, cell schematic with 2.5 sigma offsets against the write |
| coupling (own row) | 2 reads | 2 reads in all 15 runs; margin of the read of 1 at least 0.481, 0.358 and 0.177 ns at ss, sf and ff | coupling, three abutted drawn columns extracted together behind one bank's headers, ss sf ff at -20 C, write offsets from -1.75 to 1.25 ns |
| wake_words (own row) | 2 words | 2 words at ss, -20 C and fs, 85 C | wake, critical-row netlist from the sleep operating point, words read 60 ns after SLEEP falls |
| wake_time (own row) | at most 58 ns | 51.9 ns (fs, 85 C); 50.5 ns at ss, -20 C | wake, SLEEP falling to the release of CLAMP and the internal reset |
| wake_wordline (own row) | at most 100 mV | 3.7 mV (ss); 2.1 mV at fs | wake, every wordline from time zero to the first edge |
| wake_cold_words, wake_cold_time, wake_cold_wordline (own rows) | 2 words, 58 ns, 100 mV | 2 words, 50.5 ns, 3.7 mV | wake from every switched rail at 0 V, ss, -20 C |
| entry_word_held (own row) | 16 cells | 16 cells | entry, ff, -20 C: SLEEP raised 0.6 ns into a write of word 15, word 0 at the end |
| entry_wordline (own row) | at most 100 mV | 7.8 mV | entry, every wordline but the written row and the write dummy row |
| logic_rail_droop (own row) | at most 25 mV | 19.7 mV | column, ss, -20 C, VDDL below the supply from the first edge |
| model_agreement_typical (own row) | at most 15% | 2.20% | model at tt, from the same run as model_agreement; the row that the output_driver_long fault reruns |
| column_alone_typical (own row, rf_column) | 4 reads | 4 reads | alone at tt, -20 C, from the same run as column_alone; the row that the read_port_on_qb fault reruns |
| lu_b (own row, make rules) | at most 20 um | 4.99 um | own rule script on the drawn column's GDS |
| wide_metal_spacing (own row, make rules) | 0 | 0 | own rule script on the drawn column's GDS |
| model_agreement | at most 15% | 3.27% (ss, -20 C), 1.66 to 3.27% over the five corners | model, every corner: block runs, the model in Icarus and a transistor read path with the drawn column |
| controller_bench | 0 failures | 0 | ctrl_bench, rf_ctrl RTL around the model in Icarus, a sleep in the middle |
| controller_reset | 0 unknown outputs | 0 | ctrl_reset, RTL and synthesised netlist on the kit's cell models in Icarus, a sleep that loses every register |
| controller_route | 0 violations | 0 | ctrl_flow, stock OpenROAD flow, detailed route and antennas |
| controller_setup_slack | at least 0 ns | 0.140 ns | ctrl_flow, slow and fast Liberty, 5% derate plus 25 mV of VDDL droop (8.5% late), recovery included |
| controller_hold_slack | at least 0 ns | 0.101 ns | ctrl_flow, as above, removal included |

The column benches print the deepest droop of every switched rail from the first edge. Over the
ten column runs VDDR drooped by 45.5 to 71.0 mV (ff, 85 C), VDDW by 31.0 to 39.1 mV and VDDL by
18.8 to 24.6 mV. Asleep at ff, 85 C the rails settle at 4.9 mV (VDDR), 35.5 mV (VDDW) and 22.2 mV
(VDDL). The access time at ss, -20 C rose from 2.813 to 2.956 ns with the headers (the last CI run
before the sleep mode against this one).

In that run signoff/rosmid.toml ended SIGNOFF PASS, with every row met, the standby stretch
included, and signoff/rf_column.toml ended SIGNOFF OPEN on the two rule rows that signoff cannot
run (see below). signoff/pending, which CI prints, lists those two rows and rosmid32's standby
stretch.

## Model

model/rosmid_model.sv is a timed real-number model of the macro: the controller's own RTL with
model/rf_core_model.sv in place of the array and its periphery. Its parameters (the controller,
decoder, replica and output delays, the write delay line, the strobe margin, the read and write
energies and the critical supply) are measured at each corner by the model bench, which then runs
the model in Icarus and a transistor deck of the whole read path on the same cycles and prints the
error of the model's access time. The datasheet tells how to use it.

model/rosmid32_model.sv is the same for rosmid32: the RTL of rf_ctrl32, rf_pulse, rf_outmux and
rf_bist around two rf_core_model banks, with two more parameters, the select path (a bank's return
to RDATA through the output select) and the multiplexer. Its model bench runs rosmid's read and
write blocks and a select block at each corner, then the model in Icarus and a transistor deck of
the read path of bank 1 (a read after a read of bank 0, and a read within bank 1) on the same
cycles, and prints the larger error of the two reads.

Both models have the SLEEP pin. A model keeps its words through a sleep, holds its controller in
reset while SLEEP is high and for the wake time T_WAKE after it falls (60 ns), returns RDATA low
until the next read, and returns X for an access inside the wake time.

The controller's own benches run it around the model: ctrl_bench checks random reads and writes,
back-to-back accesses, asynchronous clocks, resets inside writes and reads, and a sleep in the
middle of the sequence after which every word written before it is read back, and ctrl_reset
holds RST_N low from time zero on the RTL and on the synthesised netlist, then sleeps, with every
register of the logic put into an unknown state while the internal reset is held, and fails on any
unknown output after the wake. ctrl_flow runs it
through the kit's stock OpenROAD flow.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| read_port_on_qb (rf_column.toml) | the cell's read stack on QB, in the cell's schematic and its layout script alike | column_alone_typical, 0 of 4 reads at tt, -20 C (drawn column, rebuilt by the fault's build step) |
| output_driver_long | output PMOS of rf_sense at 1.30 um long | model_agreement_typical (30.8% at tt) |
| ctrl_write_regs_reset | write registers cleared by RST_N while WE is high | controller_bench (11 failures) |
| cell_without_tie (rf_column.toml) | the cell drawn without its substrate tie | `make rules` (LU.b) |
| select_from_bank0 (rosmid32.toml) | the output select register's RDONE1 input tied to RDONE0 in the netlist, so a read of bank 1 shows bank 0's word | model_read_path_typical, 2 of 3 words (model bench's transistor read path at tt, netlist rebuilt by the fault's build step) |
| bist_down_early (rosmid32.toml) | the march's down elements start at word 30 and end at 31 | bist_bench (416 failures) |

## Layout

The column is 5.21 by 86.70 um (451.7 um2). From its bottom edge up it holds the sleep clamp on
DOUT, the sense with its output register (the kit's sg13g2_dfrbp_1 turned by 90 degrees), the
write driver, the precharge, and 16 rows of cells mirrored in pairs. A cell is 5.21 by 3.06 um
(15.9 um2), and the area per bit with the periphery is 28.23 um2. Metal2 runs WBL, VDD, RBL, VSS
and WBLB down the column, so every read bitline has a supply track on both sides, and the
wordlines and the shared controls run on Metal3 from edge to edge so that 16 columns abut. The
sense and the precharge run on VDDR and the write driver on VDDW, two switched rails that cross
the column on Metal3 from edge to edge beside CLAMP, while the cells keep the VDD track. The three
periphery N-wells stand 1.8 um apart (NW.b1), so the periphery is 4.55 um taller than before the
sleep mode. D enters on Metal2 beside DOUT and ends at the write driver.

signoff/rf_column.toml judges the drawn column alone (DRC, LVS, extraction and the row
column_alone) and three abutted columns against three schematic instances (rf_column_triple),
which would show any net joined by abutment. The coupling bench simulates that extraction of three
columns. `make rules` measures LU.b and the wide-metal spacing rules on the GDS by the project's
own script. signoff takes a command bench only when it reads the netlist under test, so those
two rows cannot be sign-off rows and stay listed with a reason that starts with "tool:", and
`make rules` gates CI in their place. `make layout-caps` prints the wiring on RWL0 and RBL of the
extraction against the wire loads of the schematic load columns.

![rf_column layout](doc/rf_column_layout.png)

## Rosmid32

Rosmid32 is the banked 32-word by 16-bit version of the macro, with a March C- self-test. It
holds two unchanged rf_core banks of 16 words (bank 0 words 0 to 15, bank 1 words 16 to 31),
each with its own decoders, replica, delay line and 16 drawn columns, so every bitline, wordline
and self-timed loop keeps the load and margins that rosmid signs off. The fifth address bit of
each port selects the bank, and only the addressed bank precharges, opens a wordline or drives its
write bitlines. rf_ctrl32 gives each bank its own write and read pulse registers, with the bank
bit decoded ahead of their D inputs and each cleared by its own bank's return, so each loop is
rf_ctrl's gate for gate. Those registers and each bank's WE and PRE_N gates sit in rf_pulse, one
beside each bank, so only the clocks and the decoded enables WSEL1 and RSEL1 cross bank 0, and
bank 1's rf_pulse takes WCLK and RCLK from the pins. The output select register is clocked by
RDONE0 or RDONE1 and loaded from the registered RADDR[4], and it reaches the multiplexers through
a kit delay cell and a buffer, at least one gate delay after the new bank's data, so RDATA changes
once per read, also when consecutive reads change bank. rf_bist runs March C- over the 32 words with a solid and a
checkerboard background while BIST_EN is high, and drives WEN and REN low while no march runs.
rf_ctrl32, rf_pulse, rf_outmux and rf_bist are synthesised onto kit cells as four netlists
(spice/rosmid32.sp, spice/rf_banks.sp). SLEEP works as in rosmid: each bank keeps its own VDDR
and VDDW headers, rf_ctrl32, rf_bist and both rf_pulse run on one VDDL with six header sections
and 49 pF, and rf_outmux with the select's delay cell and buffer runs on VDDO, made from the
core supply by two header sections inside rf_banks, so that the supply current still counts it.
Each RDATA has its own CLAMP NMOS.

```
   WCLK WEN WADDR[4:0] WDATA   RST_N SLEEP  RCLK REN RADDR[4:0]  BIST_EN
     |   |     |         |       |     |     |   |     |          |
     |   |     |         |    +--v-----v--+  |   |     |          |
     |   |     |         |    | rf_sleep  +--> CLAMP, header gates (on VDD)
     |   |     |         |    +-----+-----+  |   |     |          |
     |   |     |         |      RST_INT_N    |   |     |          |
  +--v---v-----v---------v----------v--------v---v-----v----------v--+
  | rf_bist (March C-) -> port multiplexers selected by BIST_EN       |-> BIST_DONE
  | rf_ctrl32: input registers, bank decode, output select            |-> BIST_FAIL
  |            register clocked by RDONE0 | RDONE1       (on VDDL)    |
  +---+------------------------+------------------------+------------+
      | WA, WD, WSEL0/1         | RA, RSEL0/1            | SEL
      | (WCLK, RCLK)            |                        |  (delay cell, buf_8)
  +---v-----------------+  +----v----------------+      |
  | rf_pulse 0          |  | rf_pulse 1          |      |
  | bank 0: rf_core     |  | bank 1: rf_core     |      |
  | words 0 to 15       |  | words 16 to 31      |      |
  +---------+-----------+  +--+------+-----------+      |
            |                 |  RDONE1, WE1 back to    |
          DOUT0[15:0]    DOUT1[15:0]  rf_ctrl32         |
            +--------> rf_outmux (16 x mux2) <----------+
                       on VDDO, RDATA clamped by CLAMP
                              |
                          RDATA[15:0]
```

### Results of Rosmid32

The figures below are from the sign-off run of signoff/rosmid32.toml in the clean-clone CI run
of this change, unless another run is named. Every rf_column of both banks is the extracted drawn
column (capacitance only); the decoders, replicas, delay lines, load columns and repeaters are
schematics, and the logic is kit cells, so signoff labels every run "schematic".

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical, bank 0 | 32 words | 32 words | macro, tt, 1.2 V, 25 C, whole 32-word macro, 3.75 ns |
| function_typical, bank 1 | 32 words | 32 words | as above |
| function_corners | 8 words | 8 words at every corner | column (both banks reduced, drawn column 0 in each), five corners, 5.5 ns |
| function_fast_cold | 8 words | 8 words | column, ff, 1.32 V, -20 C |
| access_time | at most 4.0 ns | 3.626 ns (ss, 1.08 V, -20 C); 1.511 to 3.626 ns over the five corners | column, every corner, reads in both banks and reads that change bank |
| access_time_fast_cold (own row) | at most 4.0 ns | 1.427 ns | column, ff, 1.32 V, -20 C, the run of function_fast_cold |
| supply_current | at most 70 uA | 55.9 uA | power, tt, 1.2 V, 20 MHz, banks and rf_outmux behind their headers on the measured supply, the logic (rf_pulse included) on its own |
| standby_leakage (stretch) | at most 1 uA | 1.161 uA with SLEEP high, missed (a stretch; the raised cell source rail was tried, see doc/failures.rst); idle with SLEEP low 10.9 uA over 60 to 78 ns, still falling (11.5 and 10.2 uA over its halves), printed only | standby, ff, 1.32 V, 85 C, whole macro from the sleep operating point with the checkerboard on every cell; the row judges the sleep current |
| standby_cells_held (own row) | 512 cells | 512 cells | standby, through the sleep and the wake |
| bank_loop_skew (own row) | at most 0.2 ns | 0.146 ns (ss); 0.025 to 0.146 ns over the five corners | column, every corner: latest loop end of bank 1 against bank 0, write and read ports |
| bank_loop_skew_fast_cold (own row) | at most 0.2 ns | 0.023 ns | column, ff, 1.32 V, -20 C |
| select_spare (own row) | at least 0 ns | 0.076 ns (fs); 0.076 to 0.094 ns over the five corners | column, every corner: the select at the multiplexer after the last moving output of the new bank, less the delay of the select's buffer, over the reads that change bank |
| select_spare_fast_cold (own row) | at least 0 ns | 0.072 ns | column, ff, 1.32 V, -20 C |
| model_agreement | at most 15% | 7.33% (sf); 5.86 to 7.33% over the five corners | model, every corner: rosmid's block runs and the select block, rosmid32_model in Icarus and a transistor read path of bank 1 with the drawn column, the larger error of a read that changes bank and a read within bank 1 |
| model_read_path_typical (own row) | 3 words | 3 words | model at tt, the transistor read path's words read right, each once; the row that the select_from_bank0 fault reruns |
| controller_bench | 0 failures | 0 | ctrl_bench, rf_ctrl32 RTL around two rf_core_model banks in Icarus |
| bist_bench | 0 failures | 0 (640 accesses, BIST_DONE at cycle 641) | bist_bench, rf_bist and rf_ctrl32 RTL around the model in Icarus |
| logic_reset | 0 unknown outputs | 0 | ctrl_reset, RTL and synthesised netlists in Icarus |
| logic_route | 0 violations | 0 | ctrl_flow, stock OpenROAD flow on rf_ctrl32, both rf_pulse, rf_bist and rf_outmux |
| logic_setup_slack | at least 0 ns | 0.017 ns | ctrl_flow, slow and fast Liberty, 5% derate plus 25 mV of VDDL droop (8.5% late), both modes |
| logic_hold_slack | at least 0 ns | 0.074 ns | ctrl_flow, as above |
| wake_cold_words, wake_cold_time, wake_cold_wordline (own rows) | 2 words, 58 ns, 100 mV | 2 words, 51.1 ns, 8.4 mV | wake from every switched rail at 0 V, ss, -20 C, critical-row netlist of both banks, word 0 and word 31 read 60 ns after SLEEP falls |
| logic_rail_droop (own row) | at most 25 mV | 23.0 mV | column, ss, -20 C, VDDL below the supply from the first edge |

In that run signoff/rosmid32.toml ended SIGNOFF PASS, with the standby stretch printed as missed
and both planted faults caught. No read crossed half supply twice in any of the six column runs.
Against the last CI run before the sleep mode, the headers raised the access time at ss, -20 C
from 3.534 to 3.626 ns and the bank loop skew at ss from 0.011 to 0.146 ns, still under its
0.2 ns. Over the six column runs VDDR drooped by 46.4 to 71.7 mV, VDDW by 31.0 to 39.1 mV, VDDL by
20.6 to 25.6 mV (ff, 85 C; the row judges ss, -20 C) and VDDO by 29.4 to 37.0 mV. Asleep at ff,
85 C the rails settle at 4.8 mV (VDDR), 35.6 mV (VDDW), 20.2 mV (VDDL) and 16.1 mV (VDDO).

The shortest cycle of rosmid32 at ss, 1.08 V, -20 C is 5.0 ns, rosmid's (`make cycle32`, run once
outside CI on this circuit with the column deck at its earlier options, gear at 25 ps: 7 of 8 word
checks at 4.5 ns, 8 of 8 at 5.0 ns). It was 5.5 ns while bank 1's pulse registers sat beside
bank 0 and its loops crossed 18 fF of wire both ways (design failures, "Every second write to
bank 1 lost at tt" and "Bank 1's loops still later than bank 0's behind a clock repeater"). At tt
the shortest cycle is 3.5 ns for both macros (rosmid32: 7 of 8 at 3.25 ns, 8 of 8 at 3.5 ns;
rosmid: 2 of 4 at 3.0 ns, 4 of 4 at 3.5 ns; `scripts/cycle.tcl PERIOD rosmid32 tt 25`, once
outside CI). rosmid's macro bench keeps 4.0 ns, 0.5 ns above it, and rosmid32's runs at 3.75 ns,
0.25 ns above it, which takes 2 min of CPU off CI. The rosmid32 column bench runs at
5.5 ns against 5.0 ns at ss, -20 C, and rosmid's at 6.0 ns. The select delay cell came after `make
cycle32`; it sits outside every self-timed loop, and the column bench at ss passed 8 of 8 word
checks at 5.5 ns with it. Neither `make cycle` nor `make cycle32` was run again after the sleep
mode's headers, which lengthen the access by about 0.1 ns at ss; the column benches at 6.0 and
5.5 ns pass every word check at every corner with them.

### Self-test

bist_bench runs the march around the model in Icarus: rf_bist and rf_ctrl32 from their RTL with
two rf_core_model banks. On a clean array it checks the order, address and data of all
640 accesses, the port rules, BIST_DONE at cycle 641 with BIST_FAIL low, and the first access from
the pins after BIST_EN falls. It then injects array faults into the model one at a time and
prints how many BIST_FAIL caught, by class. That coverage is printed, not gated.

| Fault class | Injected | Caught |
|---|---|---|
| stuck-at 0 | 6 | 6 |
| stuck-at 1 | 6 | 6 |
| transition, rising | 6 | 6 |
| transition, falling | 6 | 6 |
| inversion coupling into the word above | 4 | 4 |
| inversion coupling into the word below | 4 | 4 |
| idempotent coupling into the word above | 8 | 8 |
| idempotent coupling into the word below | 8 | 8 |
| two addresses that open one word | 6 | 6 |
| an address that opens no word | 4 | 4 |
| total | 58 | 58 |

No injected fault was missed, so no miss is listed. Coupling is injected only between
neighbouring words inside one bank, because words 15 and 16 are not neighbours on silicon.

### March on the transistors

`make march-start` ran the march deck on the whole transistor macro at tt with the synthesised
rf_bist driving the port multiplexers and comparing RDATA, at 5.0 ns, once outside CI on this
change. Its 278 ns hold the first 54 cycles: all of up(w0) and the first words of up(r0,w1).
42 writes and 11 reads reached the banks, BIST_FAIL stayed low, and BIST_DONE stayed low, as the
march was cut short. It took 35.1 min of single-thread CPU (2106 s). The whole march, 640
cycles, runs on the model in bist_bench.

## Using it

The sign-off command `signoff` is a tool that the project needs, installed on the machine. Only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make macro` | builds the controller netlist, the stimuli and the drawn column, then runs rosmid's whole-macro bench at tt |
| `make macro32` | as `make macro`, for rosmid32: its whole-macro bench at tt, once for each bank |
| `make layout` | draws the column (build/layout/rf_column.gds) with Magic |
| `make layout-triple` | places three drawn columns side by side for the abutment LVS and the coupling bench |
| `make rules` | LU.b and wide-metal spacing on the drawn column, failing past either rule |
| `make layout-caps` | wiring of the extracted column against the schematic wire loads |
| `make layout-png` | redraws doc/rf_column_layout.png with KLayout's Python module |
| `make flow` | runs rf_ctrl through the stock OpenROAD flow as the ctrl_flow bench does |
| `make flow32` | runs rf_ctrl32, rf_bist and rf_outmux through the flow in both constraint modes, as rosmid32's ctrl_flow bench does |
| `make cycle` | shortest cycle at ss, -20 C: the critical-row bench at four periods, outside CI |
| `make cycle32` | as `make cycle`, for rosmid32 at 4.0, 4.5, 5.0 and 5.5 ns, outside CI |
| `make march-start` | the start of the march on the transistor macro at tt, with rf_bist driving the port multiplexers, outside CI |
| `make raised-source` | the cells' source rail raised in sleep by a footer and a clamp, tried on patched copies outside CI: sleep current at ff, critical supply and the sag bench asleep at fs (not adopted, see doc/failures.rst) |
| `make step-study` | the convergence study of the maximum step of every long deck of rosmid and rosmid32, outside CI (`make -j4 step-study`; `STEP_SETTINGS="deck trap"` adds the integration method) |
| `make test` | runs the tests of the project's own measurement code and of the model (last line 'N passed, N failed') |
| `make signoff` | builds what the sign-off reads, then runs `signoff run` on every configuration (rf_column, rosmid, rosmid32) |
| `bash .ci/run` | what CI runs: build, own checks, tests, pending list, sign-off of both configurations |

The build needs Yosys, ngspice 45, Magic, Netgen, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`.
The layout plot alone needs KLayout's Python module, because Magic's plot draws only the contacts
when it runs without a display, and it is not part of CI. The datasheet's curves need gnuplot
(`tclsh scripts/plots.tcl BUTTERFLY_RUN RETENTION_RUN VALUES_CSV VALUES32_CSV`, from the run
folders and values.csv files of a sign-off run), which is not part of CI either.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one SPICE subcircuit a block |
| layout | the Magic scripts of the cell, the periphery, the column and the abutted columns, and the wiring report |
| rtl | rf_ctrl, rf_ctrl32, rf_pulse, rf_outmux and rf_bist in SystemVerilog |
| model | the timed real-number model, rf_core_model, rosmid_model and rosmid32_model |
| flow | the OpenROAD flow configurations and constraints of rf_ctrl and of rosmid32's logic in its two modes |
| scripts | logic synthesis, its SPICE writer, the stimulus writer, the reduced core and bank writers, the cycle sweep, the step study, the march start, the raised-source study, the datasheet plots |
| tcl | measurement code: bit-cell derivation, butterfly, retention, writability, waveform read-out, GDS reader and rule measures, model bench and logic simulation helpers |
| benches | ngspice decks and command benches |
| tests | tests of the measurement code, their cases and the planted faults |
| signoff | the three configurations (rf_column, rosmid, rosmid32), the copies of the locked limits and the pending list |
| doc | datasheet, design review, design failures, crossing runs, step study |

## Run times

Single-thread CPU, from the last clean-clone CI run of this change on 2026-12-25 (later commits
change documents only; `env -i` with an empty HOME, eight cores, nothing else started on the
machine), where .ci/run times each `signoff run` with /usr/bin/time and ends with the shell's
`times`. .ci/run runs the three configurations side by side, with the cores split by `signoff run
-j` in proportion to the CPU weights it holds (1, 4 and 4 jobs on eight cores; every core to each
configuration on four cores or fewer). The rows of one
configuration are split by the wall time of each run folder in that run (from its first to its
last file), where nine runs shared the eight cores, so each is close to its CPU; those splits are
readings of file times, and only the per-configuration and whole figures are measured CPU. The
last column is the clean-clone CI run before the sleep mode (the README of that run).

| Configuration or run | Runs | CPU | Before |
|---|---|---|---|
| build, layout, rule script, wiring report, tests | 1 | 0.2 min | 0.1 min |
| signoff/rf_column.toml (DRC, LVS, extraction, column_alone at ten corner runs, both faults) | | 1.6 min | 1.8 min |
| signoff/rosmid.toml (every row and both faults) | | 86.8 min | 81.5 min |
| of which rosmid column, five corners at both temperatures | 10 | 24.5 min | 23.8 min |
| of which rosmid read_margin, 40 seeds at ss and sf | 80 | 11.2 min | 11.3 min |
| of which rosmid macro and reset | 1 and 1 | 10.1 and 6.5 min | 8.7 and 7.2 min |
| of which rosmid model, and the output_driver_long fault that reruns it at tt | 5 and 1 | 9.2 and 1.9 min | 10.6 and 1.9 min |
| of which rosmid sag, power and standby | 2, 1 and 1 | 5.4, 2.7 and 1.2 min | 6.0, 2.8 and 2.1 min |
| of which rosmid coupling | 15 | 5.6 min | 5.4 min |
| of which rosmid wake, ss -20 C and fs 85 C, from the sleep operating point (new) | 2 | 1.1 and 1.0 min | not built |
| of which rosmid wake from rails at 0 V, ss -20 C (new) | 1 | 1.1 min | not built |
| of which rosmid entry, ff -20 C (new) | 1 | 0.5 min | not built |
| of which rosmid sag asleep, fs 85 C (new) | 1 | 2.9 min | not built |
| of which rosmid critical supply with the write bitlines at 0 V, fs 85 C (new) | 1 | 0.1 min | not built |
| of which rosmid cell benches (butterfly, retention, snm, writability), logic benches and flow | 246 and 3 | about 2 min | about 3 min |
| signoff/rosmid32.toml (every row and both faults) | | 96.2 min | 92.2 min |
| of which rosmid32 macro, bank 0 and bank 1, at 3.75 ns | 2 | 16.0 and 17.0 min | 17.1 and 17.5 min |
| of which rosmid32 column, five corners and ff, -20 C, at 5.5 ns | 6 | 4.4 to 5.5 min each, 30.2 min | 30.8 min |
| of which rosmid32 model, five corners | 5 | 3.2 to 3.3 min each, 16.2 min | 15.6 min |
| of which the select_from_bank0 fault, the model bench at tt | 1 | 3.3 min | 2.9 min |
| of which rosmid32 standby and power | 2 | 4.9 and 5.2 min | 2.4 and 5.2 min |
| of which rosmid32 wake from rails at 0 V, ss -20 C (new) | 1 | 2.4 min | not built |
| of which logic benches, the bist_down_early fault and the flow in two modes | 5 | about 2 min | about 1.6 min |
| whole CI | | 184.8 min (183.7 min user, 1.1 min system) | 175.6 min |

The whole of .ci/run took 28.1 min of wall time, against 26.4 min before, and 184.8 min of CPU,
4.8 min over the 180 minutes that keep CI within 120 minutes on a 2-core machine. The excess is
reported here and not hidden. The new sleep runs take 10.7 min (wake 3.2, entry 0.5, sag asleep
2.9, critical supply asleep 0.1, rosmid32 wake 2.4, and the standby benches 1.6 min more than
before in all). The rest comes from the headers and their decoupling in every deck that existed
before: each switched rail is now a node that the simulator solves, shared by hundreds of devices,
where the supply was an ideal source, and the awake decks start from initial conditions (design
failures, "Operating point of the awake benches failed at ss"). The rosmid macro deck also lost
its loosened tolerance (design failures, "Macro deck stopped under its loosened tolerance").
The machine's run-to-run spread is large: the clean-clone run before this one, on the same decks
with every figure of all three configurations the same, took 205.9 min of CPU and 31.6 min of
wall time, and a first run of this change, with the wake decks at a 40 ps step, took 231.3 min.
A clean-clone run of the later commit that sets the datasheet's 6.0 ns clock rule (documents only,
the same decks), on 2026-12-25 on an eight-core Xeon at 2.0 GHz with HOME set to an empty folder,
took 358.9 min of CPU (356.7 min user, 2.1 min system; 4.2, 162.6 and 191.6 min for
signoff/rf_column.toml, signoff/rosmid.toml and signoff/rosmid32.toml) and 58.7 min of wall
time, with the same three results and the same standby figures (0.604 and 1.161 uA). Every
configuration took about twice its CPU in the table, so the machine set it, not the decks; on a
machine of that speed CI is about twice the 180 minutes and would not finish within 120 minutes
on two cores.
On two cores, CI needs about 92 to 103 min of simulation if both cores are kept busy to the end.
A weighted share of two cores would give signoff/rosmid32.toml one job, which alone needs its 96
to 108 min while sharing the cores with the other configurations, so on four cores or fewer
.ci/run gives every configuration every core. That path was not run here (this machine has eight
cores), and a 2-core machine has little room under its 120 minutes. The longest single runs are
the rosmid32 macro runs, 16.0 and 17.0 min; the locked row asks 32 word checks in each bank's run
of the whole 32-word macro, so they stay over the 10-minute rule for a single run. Every other
run, the new sleep runs included, is under 10 minutes.

Levers left: rosmid's tt macro bench could run at 3.75 ns as rosmid32's does; the wake benches
from the sleep operating point at ss and the one from rails at 0 V at ss give the same wake time
within 0.02 ns, but each is a run that the sleep mode's plan asks for; the read margin deck's 80
runs spend about 7 s each reading the kit's models and cells, which signoff puts ahead of every
deck; the model benches of both macros run the same read and write block decks at each corner;
and a header-free view of each bank for the functional decks at corners where the headers are not
judged would take the rails' cost off those runs, at the price of the rule that every bench holds
the headers.
