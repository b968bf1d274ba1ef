# Rosmid

Rosmid is a 16-word by 16-bit two-port register file hard macro on IHP SG13G2, built from sg13_lv
devices. One port writes and the other reads, each on its own clock. It buffers samples in a
battery-powered wearable biosignal chip, so it must read in under 4 ns at the worst corner and keep
its data down to 0.90 V. The array is made of 8T cells with a decoupled single-ended read port. The
cell is sized by the butterfly-curve critical-voltage method with 2.5 sigma offsets on its six latch
and write devices, following "Stability Parameters of Register File Bit Cell with Low Power
Consumption Priority" (section II).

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

Every figure below comes from the schematic netlists (no block is drawn yet), simulated by
`signoff sim signoff/rosmid.toml BENCH` on the first-cut circuits, with estimated wire loads and
the controller as kit cells. The sign-off run of CI repeats them.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typical | 32 words | 32 words | macro, tt, 1.2 V, 25 C, schematic |
| function_corners | 4 words | 4 words at every corner and both temperatures | column, tt ss ff fs sf at -20 and 85 C, schematic |
| access_time | at most 4.0 ns | 2.63 ns (ss, 1.08 V, -20 C) | column, every corner, schematic |
| critical_supply | at most 0.90 V | 0.253 V | butterfly, fs, 1.08 V, 85 C, schematic |
| retention_match | at most 30 mV | 3.3 mV (retention holds down to 0.25 V) | retention, fs, 85 C, schematic |
| hold_snm | at least 120 mV | 391 mV (worst of 240 samples, fs, 85 C) | snm, ss fs sf at -20 and 85 C, 40 seeds, schematic |
| supply_current | at most 70 uA | 45.4 uA | power, tt, 1.2 V, 20 MHz, schematic |
| standby_leakage (stretch) | at most 1 uA | 2.60 uA, missed | standby, ff, 1.32 V, 85 C, schematic |
| release_margin (own row) | above 0 ns | 0.48 ns (ff, -20 C) | column, every corner, schematic |
| reset_during_write (own row) | 15 words | 15 words | reset, ff, 1.32 V, -20 C, schematic |

The model, the controller's bench, reset test and flow, the drawn column and the project's sag,
read-margin and coupling rows are not built yet. They are listed in
signoff/pending, which CI prints.

## Using it

The sign-off command `signoff` is a tool that the project needs, installed on the machine. Only its
last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

| Command | What it does |
|---|---|
| `make macro` | builds the controller netlist and the stimuli, then runs the whole-macro bench at tt and prints its figures |
| `make test` | runs the tests of the project's own measurement code (last line 'N passed, N failed') |
| `make signoff` | runs `signoff run signoff/rosmid.toml` |
| `bash .ci/run` | what CI runs: build, tests, pending list, sign-off |

The build needs Yosys, ngspice 45, tclsh and the IHP SG13G2 kit under `$PDK_ROOT`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice | one SPICE subcircuit a block |
| rtl | rf_ctrl in SystemVerilog |
| scripts | controller synthesis, its SPICE writer, the stimulus writer |
| tcl | measurement code: bit-cell derivation, butterfly, retention, waveform read-out |
| benches | ngspice decks and command benches |
| tests | tests of the measurement code, their cases and the planted faults |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | datasheet, design review, design failures |

## Run times

Single-thread CPU time of one run of each bench, measured on this machine with the first-cut
netlists.

| Bench | Runs in CI | CPU each |
|---|---|---|
| macro | 1 | 16.4 min |
| column | 10 | 5.7 min at ss |
| power | 1 | 10.7 min |
| standby | 1 | 7.7 min |
| reset | 1 | 15.1 min |
| butterfly | 1 | 9 s |
| retention | 1 | 51 s |
| snm | 240 | 0.5 s |
| fault read_port_on_qb (column) | 10 | as column |

Two whole runs of `bash .ci/run` on a clean clone took 35 and 37 minutes of wall time on 8 cores, over
the 30-minute aim. About 23 minutes go to the benches, where the macro and reset runs are the longest, and
12 to 13 minutes to the planted fault, which reruns the column bench at every corner.
