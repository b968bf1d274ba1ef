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
      WCLK WEN WADDR WDATA    RST_N    RCLK REN RADDR
        |    |    |    |        |        |    |    |
     +--v----v----v----v--------v--------v----v----v--+
     | rf_ctrl  (kit cells, synthesised)               |
     +--+-------+--------+--------------+--------+-----+
   WA,WPULSE   WD,WE     |           PRE_N    RA,RPULSE
        |       |     WDONE RELEASE    |     RDONE RWLD
  +-----v----+  |   +----^------+      |    +---v--------+
  |rf_decoder|  |   | rf_wdelay |      |    | rf_decoder |
  |  write   |  |   +-----------+      |    |   read     |
  +----+-----+  |                      |    +---+--------+
     WWL[15:0]  |                      |      RWL[15:0]
  +----v--------v----------------------v--------v-----+-----------+
  | 16 x rf_column: 16 rf_cell, rf_wdriver,           | rf_replica|
  |   rf_precharge, rf_sense (register on STROBE)     | RDONE,    |
  +------------------------+--------------------------+ STROBE    |
                           v                          +-----------+
                      RDATA[15:0]
```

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
| access_time | at most 4.0 ns | 2.81 ns (ss, 1.08 V, -20 C) | column, every corner, drawn column 0 |
| critical_supply | at most 0.90 V | 0.253 V | butterfly, fs, 1.08 V, 85 C, cell schematic |
| retention_match | at most 30 mV | 3.3 mV (retention holds down to 0.25 V) | retention, fs, 85 C, cell schematic |
| hold_snm | at least 120 mV | 391 mV (worst of 240 samples, fs, 85 C) | snm, ss fs sf at -20 and 85 C, 40 seeds, cell schematic |
| supply_current | at most 70 uA | 52.0 uA | power, tt, 1.2 V, 20 MHz, drawn columns |
| standby_leakage (stretch) | at most 1 uA | 2.64 uA, missed (out of reach, three attempts in doc/failures.rst) | standby, ff, 1.32 V, 85 C, drawn columns |
| column_alone (rf_column) | 4 reads | 4 reads at every corner and both temperatures | alone, drawn column alone, every corner |
| release_margin (own row) | above 0 ns | 0.48 ns (ff, -20 C) | column, every corner |
| reset_during_write (own row) | 15 words | 15 words | reset, ff, 1.32 V, -20 C, drawn columns |
| sag (own row) | 2 words | 2 words at fs, 85 C (floor 0.303 V) and ss, -20 C (floor 0.224 V) | sag, critical-row netlist with the drawn column |
| read_margin (own row) | at least 0.20 ns | 0.282 ns (sf, -20 C, worst of 40 seeds; 0.381 ns at ss) | read_margin, ss and sf at -20 C, 40 seeds, drawn column reading 1 |
| read_zero_held (own row) | at most 100 mV | 0.26 mV | read_margin, as above, column of the blocks reading 0 |
| writability (own row) | at least 100 mV | 157 mV (sf, -20 C; 198 mV at ss) | writability, cell schematic with 2.5 sigma offsets against the write |
| coupling (own row) | 2 reads | 2 reads in all 15 runs; margin of the read of 1 at least 0.50, 0.37 and 0.18 ns at ss, sf and ff | coupling, three abutted drawn columns extracted together, ss sf ff at -20 C, write offsets from -1.75 to 1.25 ns |
| lu_b (own row, make rules) | at most 20 um | 4.99 um | own rule script on the drawn column's GDS |
| wide_metal_spacing (own row, make rules) | 0 | 0 | own rule script on the drawn column's GDS |
| model_agreement | at most 15% | 1.62% (sf, -20 C), 0.30 to 1.62% over the five corners | model, every corner: block runs, the model in Icarus and a transistor read path with the drawn column |
| controller_bench | 0 failures | 0 | ctrl_bench, rf_ctrl RTL around the model in Icarus |
| controller_reset | 0 unknown outputs | 0 | ctrl_reset, RTL and synthesised netlist on the kit's cell models in Icarus |
| controller_route | 0 violations | 0 | ctrl_flow, stock OpenROAD flow, detailed route and antennas |
| controller_setup_slack | at least 0 ns | 0.146 ns | ctrl_flow, slow and fast Liberty, 5% derate, recovery included |
| controller_hold_slack | at least 0 ns | 0.109 ns | ctrl_flow, as above, removal included |

In that run signoff/rosmid.toml ended SIGNOFF PASS, with the standby stretch printed as missed, and
signoff/rf_column.toml ended SIGNOFF OPEN on the two rule rows that signoff cannot run (see below).
signoff/pending, which CI prints, lists those two rows and the standby stretch.

## Model

model/rosmid_model.sv is a timed real-number model of the macro: the controller's own RTL with
model/rf_core_model.sv in place of the array and its periphery. Its parameters (the controller,
decoder, replica and output delays, the write delay line, the strobe margin, the read and write
energies and the critical supply) are measured at each corner by the model bench, which then runs
the model in Icarus and a transistor deck of the whole read path on the same cycles and prints the
error of the model's access time. The datasheet tells how to use it.

The controller's own benches run it around the model: ctrl_bench checks random reads and writes,
back-to-back accesses, asynchronous clocks and resets inside writes and reads, and ctrl_reset
holds RST_N low from time zero on the RTL and on the synthesised netlist. ctrl_flow runs it
through the kit's stock OpenROAD flow.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| read_port_on_qb | the cell's read stack on QB | sag row, 0 words at fs and ss (load columns from the cell schematic) |
| output_driver_long | output PMOS of rf_sense at 1.30 um long | model_agreement (23.5 to 36.3% at the five corners) |
| ctrl_write_regs_reset | write registers cleared by RST_N while WE is high | controller_bench (11 failures) |
| cell_without_tie (rf_column.toml) | the cell drawn without its substrate tie | `make rules` (LU.b) |

## Layout

The column is 5.21 by 82.15 um (428 um2). From its bottom edge up it holds the sense with its
output register (the kit's sg13g2_dfrbp_1 turned by 90 degrees), the write driver, the
precharge, and 16 rows of cells mirrored in pairs. A cell is 5.21 by 3.06 um (15.9 um2), and the
area per bit with the periphery is 26.75 um2. Metal2 runs WBL, VDD, RBL, VSS and WBLB down the
column, so every read bitline has a supply track on both sides, and the wordlines and the shared
controls run on Metal3 from edge to edge so that 16 columns abut. D enters on Metal2 beside DOUT
and ends at the write driver.

signoff/rf_column.toml judges the drawn column alone (DRC, LVS, extraction and the row
column_alone) and three abutted columns against three schematic instances (rf_column_triple),
which would show any net joined by abutment. The coupling bench simulates that extraction of three
columns. `make rules` measures LU.b and the wide-metal spacing rules on the GDS by the project's
own script. signoff takes a command bench only when it reads the netlist under test, so those
two rows cannot be sign-off rows and stay listed with a reason that starts with "tool:", and
`make rules` gates CI in their place. `make layout-caps` prints the wiring on RWL0 and RBL of the
extraction against the wire loads of the schematic load columns.

![rf_column layout](doc/rf_column_layout.png)

## Using it

The sign-off command `signoff` is a tool that the project needs, installed on the machine. Only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make macro` | builds the controller netlist and the stimuli, then runs the whole-macro bench at tt |
| `make layout` | draws the column (build/layout/rf_column.gds) with Magic |
| `make layout-triple` | places three drawn columns side by side for the abutment LVS and the coupling bench |
| `make rules` | LU.b and wide-metal spacing on the drawn column, failing past either rule |
| `make layout-caps` | wiring of the extracted column against the schematic wire loads |
| `make layout-png` | redraws doc/rf_column_layout.png with KLayout's Python module |
| `make flow` | runs rf_ctrl through the stock OpenROAD flow as the ctrl_flow bench does |
| `make cycle` | shortest cycle at ss, -20 C: the critical-row bench at four periods, outside CI |
| `make test` | runs the tests of the project's own measurement code and of the model (last line 'N passed, N failed') |
| `make signoff` | runs `signoff run signoff/rosmid.toml` |
| `bash .ci/run` | what CI runs: build, own checks, tests, pending list, sign-off of both configurations |

The build needs Yosys, ngspice 45, Magic, Netgen, Icarus Verilog, OpenROAD with the
OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`.
The layout plot alone needs KLayout's Python module, because Magic's plot draws only the contacts
when it runs without a display, and it is not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one SPICE subcircuit a block |
| layout | the Magic scripts of the cell, the periphery, the column and the abutted columns, and the wiring report |
| rtl | rf_ctrl in SystemVerilog |
| model | the timed real-number model, rf_core_model and rosmid_model |
| flow | the OpenROAD flow configuration and constraints of rf_ctrl |
| scripts | controller synthesis, its SPICE writer, the stimulus writer, the reduced core writer, the cycle sweep, the datasheet plots |
| tcl | measurement code: bit-cell derivation, butterfly, retention, writability, waveform read-out, GDS reader and rule measures, model bench and logic simulation helpers |
| benches | ngspice decks and command benches |
| tests | tests of the measurement code, their cases and the planted faults |
| signoff | the two configurations, the copies of the locked limits and the pending list |
| doc | datasheet, design review, design failures, crossing runs |

## Run times

Single-thread CPU of each bench. "Alone" is one run measured by itself on an idle machine with
`signoff sim -j 1` (the model bench at tt and ss in this change, the rest in the change before,
whose netlists differ only by the release tap of rf_wdelay). "In CI" is read from the first and
last file of each run folder of the sign-off run of CI, where signoff ran eight jobs at once on the
eight cores, so each run shared the machine and took about a fifth longer. The budget is that of
the architecture.

| Bench | Runs in CI | CPU each, alone | CPU in CI, from the alone figures | CPU in CI, under load | Budget |
|---|---|---|---|---|---|
| macro | 1 | 14.7 min | 14.7 min | 18.5 min | 10 |
| column (load columns) | 10 | 3.5 to 4.0 min | about 38 min | 48.8 min | 25 |
| alone, DRC, LVS and extraction (rf_column.toml) | 10 and 1 | 9 s | 1.5 min | 0.4 min | 5 and 5 |
| butterfly and retention | 2 | 9 s and 51 s | 1.0 min | 0.9 min | 1 |
| snm | 240 | 0.5 s | 2.0 min | 1.4 min | 2 |
| writability | 2 | 1.1 s | 0.1 min | 0.0 min | part of the cell benches |
| power and standby | 2 | 7.1 and 6.1 min | 13.2 min | 14.2 min | 9 |
| reset | 1 | 14.2 min | 14.2 min | 16.6 min | 6 |
| read_margin | 80 | 10 s | 13.4 min | 13.0 min | 15 |
| sag | 2 | 6.6 and 6.9 min | 13.5 min | 14.3 min | 8 |
| coupling | 15 | 29 s | 7.3 min | 9.2 min | 10 |
| model | 5 | 2.5 to 2.7 min | about 13 min | 14.4 min | 20 |
| ctrl_bench, ctrl_reset, ctrl_flow | 3 | 1 s, 1 s, 1.2 min | 1.2 min | 0.9 min | 10 |
| fault read_port_on_qb (sag) | 2 | as sag | 13.5 min | 15.5 min | 28 with the other faults |
| fault output_driver_long (model) | 5 | as model | about 13 min | 15.3 min | |
| faults ctrl_write_regs_reset (ctrl_bench) and cell_without_tie (make rules) | 2 | 1 s and 2 s | 0 | 0.0 min | |
| sum | | | about 160 min | about 183 min | 154 |

The model runs at ff, fs and sf and the fault runs were not measured alone, and the figure for
them is that of the tt and ss runs. The whole of `.ci/run` on a clean clone with an empty HOME took
36 min 13 s of wall time on 8 cores. The shell's `times` reported 177.6 min of user and 1.0 min of
system CPU for everything it ran (the synthesis, the layout, the flow, the tests and both sign-off
runs), 178.6 min in all, against the limit of 180 minutes that keeps a 2-core machine inside CI's
120-minute limit. The under-load column is read from file times and comes out a little above that
measured total. The margin is thin, so any new bench must come with a saving elsewhere. The
longest single runs are the macro bench and the reset bench.
