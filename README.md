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
@ROWS@

The model, the controller's bench, reset test and flow are not built yet. They are listed in
signoff/pending, which CI prints, with the two rule rows that signoff cannot run (see below) and
the standby stretch.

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
| `make test` | runs the tests of the project's own measurement code (last line 'N passed, N failed') |
| `make signoff` | runs `signoff run signoff/rosmid.toml` |
| `bash .ci/run` | what CI runs: build, own checks, tests, pending list, sign-off of both configurations |

The build needs Yosys, ngspice 45, Magic, Netgen, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`.
The layout plot alone needs KLayout's Python module, because Magic's plot draws only the contacts
when it runs without a display, and it is not part of CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one SPICE subcircuit a block |
| layout | the Magic scripts of the cell, the periphery, the column and the abutted columns, and the wiring report |
| rtl | rf_ctrl in SystemVerilog |
| scripts | controller synthesis, its SPICE writer, the stimulus writer, the reduced core writer |
| tcl | measurement code: bit-cell derivation, butterfly, retention, writability, waveform read-out, GDS reader and rule measures |
| benches | ngspice decks and command benches |
| tests | tests of the measurement code, their cases and the planted faults |
| signoff | the two configurations, the copies of the locked limits and the pending list |
| doc | datasheet, design review, design failures, crossing runs |

## Run times

@RUNTIMES@
