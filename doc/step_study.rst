Maximum time step of the long decks
===================================

ngspice takes the maximum step of a transient from the fourth field of its ``tran`` line. Without
one it caps every step at the print step, idle parts of each cycle included, so a deck with
``tran 20p 66n`` never steps further than 20 ps. Every long deck of rosmid now gives its maximum
step explicitly. The step is chosen by one rule: the deck's figures at the chosen step must agree
with a run of the same deck at one fifth of that step. Word and read counts must be equal, and
times, currents, energies and margins must agree within 1%. An error in per cent is the ratio of
two times that are judged themselves, so its difference is given in points.

``make step-study`` applies the rule. It is run by hand, outside CI, with at most four runs at a
time (``make -j4 step-study``). ``STEP_SETTINGS`` adds other settings of the options to the deck's
own (``deck``): ``trap`` puts method=trap on every ``.options`` line, ``gear`` method=gear and
``reltol`` reltol=2e-3. A run named with another divisor (``build/step/column-0.625-trap.txt``,
40 ps where the deck has 25 ps) is judged against the run at five times that divisor. Each run copies the project under build/step, divides every
maximum step of the deck by one or by five, keeps the print step at or below the maximum step,
runs ``signoff sim`` on the bench at the corner where its row is hardest, and records the figures
and the CPU time. The table that ends the target judges every figure and fails when one is
outside the rule.

Chosen steps
------------

.. list-table::
   :header-rows: 1

   * - Deck
     - Transient
     - Maximum step
     - Before
   * - benches/column.sp
     - 66 ns
     - 25 ps
     - 20 ps
   * - benches/macro.sp
     - 144 ns
     - 100 ps
     - 20 ps
   * - benches/reset.sp
     - 93 ns (153 ns in the study)
     - 100 ps
     - 20 ps
   * - benches/power.sp
     - 256 ns
     - 250 ps
     - 50 ps
   * - benches/standby.sp
     - 60 ns (114 ns in the study)
     - 250 ps
     - 50 ps
   * - benches/sag.tcl
     - 307 ns
     - 250 ps
     - 50 ps
   * - benches/coupling.sp
     - 19 ns
     - 50 ps
     - 20 ps
   * - benches/model.tcl, read and write blocks
     - 7 ns each
     - 10 ps
     - 10 ps
   * - benches/model.tcl, read path
     - 21.5 ns
     - 100 ps
     - 20 ps

This table gives the steps of the first study. The section "Integration method" below changed
the column decks to 40 ps under the trapezoidal rule, and lists which decks integrate by it.

Study
-----

Each deck was run at the corner below. The column bench runs at ss, -20 C, where the access time
is longest, the model bench at ss, the coupling bench at ss, -20 C with the write starting
0.25 ns before the read wordline, the power bench at tt, the standby bench at ff, 85 C and the
sag bench at fs, 85 C and at ss, -20 C. Every run below was made on 2026-12-24 with
``signoff sim`` and one ngspice thread. Up to four of them ran at once on the eight-core machine
beside up to three runs of other work, so their CPU times are those of a shared machine.

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Steps
     - Figure
     - At the step
     - At a fifth
     - Difference
     - CPU at the step
     - CPU at a fifth
   * - model, ss 
     - 10/10/100 / 2/2/20 ps
     - access_error_pct
     - 0.29128
     - 0.44725
     - -0.16 points
     - 157.0 s
     - 259.0 s
   * - 
     - 
     - access_model_ns
     - 2.802
     - 2.798
     - +0.14%
     - 
     - 
   * - 
     - 
     - access_transistor_ns
     - 2.8102
     - 2.8106
     - -0.01%
     - 
     - 
   * - 
     - 
     - strobe_margin_ns
     - 0.50415
     - 0.50354
     - +0.12%
     - 
     - 
   * - 
     - 
     - write_ns
     - 1.6072
     - 1.6055
     - +0.11%
     - 
     - 
   * - 
     - 
     - write_margin_ns
     - 0.62393
     - 0.62403
     - -0.02%
     - 
     - 
   * - 
     - 
     - read_pj
     - 2.1214
     - 2.1269
     - -0.26%
     - 
     - 
   * - 
     - 
     - write_pj
     - 1.5862
     - 1.5899
     - -0.23%
     - 
     - 
   * - 
     - 
     - wdone_first_ns
     - 1.9201
     - 1.9173
     - +0.15%
     - 
     - 
   * - 
     - 
     - wdone_last_ns
     - 4.0699
     - 4.0641
     - +0.14%
     - 
     - 
   * - 
     - 
     - release_first_ns
     - 0.49446
     - 0.49273
     - +0.35%
     - 
     - 
   * - 
     - 
     - release_last_ns
     - 3.4401
     - 3.4349
     - +0.15%
     - 
     - 
   * - 
     - 
     - rwld_first_ns
     - 0.9846
     - 0.98132
     - +0.33%
     - 
     - 
   * - 
     - 
     - rwld_last_ns
     - 3.1194
     - 3.1136
     - +0.19%
     - 
     - 
   * - 
     - 
     - rdone_first_ns
     - 2.2946
     - 2.2913
     - +0.14%
     - 
     - 
   * - 
     - 
     - rdone_last_ns
     - 4.2194
     - 4.2128
     - +0.16%
     - 
     - 
   * - column, ss temp=-20
     - 25 / 5 ps
     - words_passed
     - 4
     - 4
     - equal
     - 227.6 s
     - 845.9 s
   * - 
     - 
     - access_ns
     - 2.8217
     - 2.7982
     - +0.84%
     - 
     - 
   * - 
     - 
     - release_margin_ns
     - 0.9381
     - 0.9354
     - +0.29%
     - 
     - 
   * - reset, ff temp=-20
     - 100 / 20 ps
     - words_passed
     - 15
     - 15
     - equal
     - 743.4 s
     - 1007.2 s
   * - 
     - 
     - access_ns
     - 1.0262
     - 1.0249
     - +0.13%
     - 
     - 
   * - power, tt 
     - 250 / 50 ps
     - idd_ua
     - 52.365
     - 51.968
     - +0.76%
     - 190.5 s
     - 440.0 s
   * - standby, ff 
     - 250 / 50 ps
     - ileak_ua
     - 2.637
     - 2.637
     - +0.00%
     - 370.1 s
     - 399.4 s
   * - sag, fs 
     - 250 / 50 ps
     - words_passed
     - 2
     - 2
     - equal
     - 210.8 s
     - 427.7 s
   * - sag, ss 
     - 250 / 50 ps
     - words_passed
     - 2
     - 2
     - equal
     - 216.1 s
     - 452.6 s
   * - coupling, ss temp=-20 offset=-0.25
     - 50 / 10 ps
     - reads_passed
     - 2
     - 2
     - equal
     - 26.2 s
     - 57.3 s
   * - 
     - 
     - one_margin_ns
     - 0.50349
     - 0.50108
     - +0.48%
     - 
     - 
   * - 
     - 
     - zero_so_mv
     - 0.79785
     - 0.81846
     - -2.52%
     - 
     - 
   * - macro, tt
     - 100 / 20 ps
     - words_passed
     - 32
     - 32
     - equal
     - 702 s
     - 1074.5 s

The coupling deck's zero_so_mv, the highest sense output while a 0 is read, lies near 0.8 mV
and does not settle within 1% at any step tried: 0.799, 0.798, 0.784, 0.818 and 0.828 mV at
100, 50, 20, 10 and 4 ps. The deck as it was, at 20 ps, differed by 5.3% from its own fifth.
The differences are below 0.05 mV, against a limit of 100 mV for the same figure in the
read_margin bench. Its read count and its margin for the read of 1 pass the rule at 50 ps.

Steps that failed the rule
--------------------------

Larger steps were tried on the column bench at ss, -20 C first, because its access time and
release margin move most with the step. Each run below is compared with the run of the same
options at 20 ps. The 20 ps run itself took 247 s and gave an access time of 2.8138 ns and a
release margin of 0.9365 ns.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Options added
     - Access time
     - Release margin
     - CPU
   * - 50 ps
     - none
     - 2.8584 ns (+1.6%)
     - 0.9390 ns (+0.3%)
     - 150 s
   * - 100 ps
     - trtol=1
     - 2.8159 ns (+0.1%)
     - 0.9512 ns (+1.6%)
     - 241 s
   * - 100 ps
     - trtol=3
     - 2.8640 ns (+1.8%)
     - 0.9528 ns (+1.7%)
     - 159 s
   * - 100 ps
     - reltol=1e-4
     - 2.8082 ns (-0.2%)
     - 0.9472 ns (+1.1%)
     - 286 s

With trtol=1 the run at 20 ps gave 2.8123 and 0.9366 ns in 281 s. A tighter truncation error
brings the access time back, but the local error test then holds the step near 20 ps on every
edge, and the run costs as much as the plain 20 ps run. Of the column's 3417 time points at
20 ps almost all were taken at the cap, so the cap sets both the accuracy and the cost.

The macro bench at tt gave 32 words and an access time of 1.6245 ns at 100 ps against 1.5977 ns
at 20 ps (+1.7%), in 702 s against 1075 s. The model bench with its read and write blocks at
50 ps moved its block figures by up to 2.7% (write margin 0.6407 against 0.6239 ns at 10 ps),
while its read path at 100 ps agreed within 0.4%, so only the read path took the larger step.
The coupling bench at 100 ps gave a margin of 0.5074 ns against 0.5021 ns at 20 ps (+1.1%).

The runs at a fifth of 20 ps, 4 ps, stopped in all three decks that were tried (column, macro
and reset) with a time step too small at vdrv, each at the start of a pin ramp between 31.95 and
33.95 ns. The column deck therefore takes 25 ps, whose fifth runs through, and the reset deck 100 ps,
whose fifth is the old 20 ps. The macro deck's run at 4 ps stopped as well. Its row,
function_typical, reads the word count alone, so its post script now prints that figure and no
access time (the access time is the column bench's row), and the deck takes 100 ps, whose fifth
is the old 20 ps: 32 words at both. Its access time at 100 ps, which no row reads, moved by 1.7%.

Figures and CPU before and after
--------------------------------

The figures of every row whose deck changed were taken again with the chosen steps at the
row's hardest corner. The rows of the decks that did not change (critical_supply,
retention_match, hold_snm, read_margin, read_zero_held, writability, column_alone and the
controller rows) keep their figures. Before is the figure of the sign-off run of CI, or where
given in brackets the run of the deck as it was on the day of the study.

.. list-table::
   :header-rows: 1

   * - Row
     - Run
     - Before
     - After
   * - function_typical
     - macro, tt
     - 32 words
     - 32 words at 100 ps (study run)
   * - function_corners
     - column, ss and ff at -20 C
     - 4 words
     - 4 words at both
   * - access_time
     - column, ss, -20 C
     - 2.81 ns (2.8138 ns)
     - 2.8217 ns
   * - release_margin
     - column, ff, -20 C
     - 0.48 ns
     - 0.4823 ns
   * - supply_current
     - power, tt
     - 52.0 uA (51.968 uA)
     - 52.365 uA
   * - standby_leakage
     - standby, ff, 85 C
     - 2.64 uA (2.637 uA)
     - 2.637 uA
   * - reset_during_write
     - reset, ff, -20 C
     - 15 words
     - 15 words
   * - sag
     - sag, fs at 85 C and ss at -20 C
     - 2 words at both, floors 0.303 and 0.224 V
     - 2 words at both, floors 0.30325 and 0.22425 V
   * - coupling
     - coupling, ss, sf and ff at -20 C, five offsets each
     - 2 reads in all 15 runs, margin at least 0.50, 0.37 and 0.18 ns
     - 2 reads in all 15 runs, margin at least 0.503, 0.380 and 0.181 ns
   * - model_agreement
     - model, ss and sf
     - 1.62% at sf (0.305% at ss)
     - 1.318% at sf (clean-clone CI run of this change), 0.291% at ss

CPU of one run of each changed bench, before and after, from the study runs above. The runs
in CI are those of the sign-off configuration, where each row reruns its bench at every corner
and temperature it names.

.. list-table::
   :header-rows: 1

   * - Bench, corner of the run
     - Runs in CI
     - CPU before
     - CPU after
   * - column, ss, -20 C
     - 10
     - 247 s
     - 228 s
   * - macro, tt
     - 1
     - 1075 s
     - 702 s
   * - reset, ff, -20 C
     - 1
     - 1007 s
     - 743 s
   * - power, tt
     - 1
     - 440 s
     - 191 s
   * - standby, ff, 85 C
     - 1
     - 399 s
     - 370 s
   * - sag, fs, 85 C
     - 1
     - 428 s
     - 211 s
   * - sag, ss, -20 C
     - 1
     - 453 s
     - 216 s
   * - coupling, ss, -20 C, offset -0.25 ns
     - 15
     - 33 s
     - 26 s
   * - model, ss
     - 5
     - 161 s
     - 157 s

The clean-clone CI run of this change, with every chosen step, gave the same figures at the rows'
hardest corners: function_typical 32 words, function_corners 4 words, access_time 2.8217 ns,
release_margin 0.4823 ns, supply_current 52.365 uA, standby_leakage 2.637 uA, reset_during_write
15 words, sag 2 words, coupling 2 reads in all 15 runs and model_agreement 1.318% at sf. Its
sign-off of signoff/rosmid.toml took 118.9 min of CPU (7085 s user and 47 s system) and 23.8 min of
wall time on eight cores. Before the study the whole of CI, which then held rosmid and rf_column
alone with the build and the tests, took 146 and 179 min of CPU in two clean-clone runs.

Preloaded array
---------------

The standby decks and the reset deck no longer write every word through the ports. A
``preload WORD DATA`` line of a vector file makes scripts/stimulus.tcl hold both storage nodes of
each cell of that word at their levels with ``.ic`` and save them. The operating point is taken
with RST_N low and the cells held, and the transient releases them. The names are those of the
extracted column, where the cell node Q of row 3 is ``xc3_q``. ngspice may only warn about an
``.ic`` on a node that does not exist, so the post script of the standby benches fails on that
warning and on a transient operating point, and counts the cells that hold their data at the end
of the window (rows standby_cells_held of both configurations). A run of the rosmid standby bench
with the paths misspelt (``xs0_q`` for ``xc0_q``) printed that warning 384 times and then stopped
with an ``.ic`` syntax error, which left both standby rows not measured.

The standby decks keep one cycle, which writes the last word of the old sequence again (word 15,
or 31 in rosmid32) and reads word 0, so the controller and the output registers end as they
did. The reset deck keeps one write of ffff to word 15 ahead of the five writes of word 5 that
carry the reset points, so the address and enable pins move at the first reset point as before,
and it reads the 15 other words as before. The maximum steps did not change. Every run below was
made with ``signoff sim`` at the row's corner, two at a time on the shared eight-core machine.

.. list-table::
   :header-rows: 1

   * - Deck, corner
     - Transient before and after
     - Figure before
     - Figure after
     - CPU before
     - CPU after
   * - standby.sp, ff, 85 C
     - 114 ns and 60 ns, 250 ps step
     - ileak_ua 2.6371
     - ileak_ua 2.6373 (halves 2.6418 and 2.6328), cells_held 256
     - 298 s
     - 142 s
   * - standby32.sp, ff, 85 C
     - 145 ns and 60 ns, 250 ps step
     - ileak_ua 5.1776
     - ileak_ua 5.2205 (halves 5.2267 and 5.2143), cells_held 512
     - 850 s
     - 735 s
   * - reset.sp, ff, -20 C
     - 153 ns and 93 ns, 100 ps step
     - words_passed 15, access_ns 1.0262
     - words_passed 15, access_ns 1.0262
     - 695 s
     - 612 s

The window of the standby decks runs from 40 to 60 ns, about 30 ns after the last clock edge,
because the supply current falls slowly after the last access (design failures, "Standby current
still falling 30 ns after the clocks stop"). The rosmid32 figure is 0.8% above the old one.

The operating point with the cells held is slow. The old rosmid32 standby deck reached its
operating point and a 0.5 ns transient in 41 s. With the cells held, dynamic gmin stepping took
between 8.6 and 10.8 min of the 735 s run, and the 60 ns transient the rest. ``.nodeset`` in place
of ``.ic`` gave the operating point in under a minute, but only 256 of the 512 cells held their
data, and ``.ic`` on the Q nodes alone was still in gmin stepping after 3.7 min, so that run was
stopped. The reset deck, whose transient fell by 40%, gained only 12%. Its operating point went
through dynamic gmin stepping as well.

Start from the initial conditions
---------------------------------

The rosmid32 standby deck and the reset deck now skip the operating point: their transient starts
from the initial conditions (``uic``), the preloaded cells at their levels and every other node at
0 V, with RST_N low until 2.4 ns. ngspice then prints "Operating point simulation skipped by
'uic'", which the post script of the standby benches takes in place of the operating point, and
it still warns about an ``.ic`` on a node that does not exist. A deck with the first 2 ns alone
ran in 47 s with ``uic``, while the same deck with ``itl1=1000`` fell back to gmin stepping and
with ``gminsteps=-1`` to source stepping, each still running after four minutes.

The nodes left at 0 V settle slowly. Both rosmid32 standby decks were run to 120 ns at ff, 85 C
with the supply current of every 10 ns window printed (``signoff sim``, drawn columns):

.. list-table::
   :header-rows: 1

   * - Window
     - From the operating point
     - From the initial conditions
   * - 40 to 50 ns
     - 5.2032 uA
     - 5.2717 uA
   * - 50 to 60 ns
     - 5.1898 uA
     - 5.2406 uA
   * - 60 to 70 ns
     - 5.1821 uA
     - 5.2201 uA
   * - 80 to 90 ns
     - 5.1739 uA
     - 5.1948 uA
   * - 90 to 100 ns
     - 5.1716 uA
     - 5.1864 uA
   * - 110 to 120 ns
     - 5.1686 uA
     - 5.1745 uA

From 40 to 60 ns the deck that starts from the initial conditions read 1.1% above the one from
the operating point, outside the rule, so its window now runs from 80 to 100 ns (100 ns of
transient), where it reads 5.1905 uA against 5.1963 uA from the operating point at 40 to 60 ns
(-0.1%) and 5.1776 uA from the bench that wrote every word (+0.25%). The rosmid standby deck keeps
its operating point, which converges in seconds: from the initial conditions it read 2.6461 uA
against 2.6373 uA in 87 s against 142 s, too small a gain to move its window. The reset deck from
the initial conditions read 15 words and an access time of 1.0263 ns against 15 words and
1.0262 ns, in 477 s against 612 s of CPU (single runs of ``signoff sim``).

Integration method
------------------

Every long deck was run by ``make step-study`` with method=trap at its own maximum step and at a
fifth of it, and with its own options at its own step for reference. The column decks were also
run under trap at 50 and 40 ps with their fifths. Each run is judged by the rule above against its
own fifth; the difference to the deck's own options (gear) at its own step is listed beside it.
The rosmid32 standby and reset decks, which start from the initial conditions, were also judged
at their own options against their fifths. Every run below was made on 2026-12-25 with
``signoff sim`` and one ngspice thread, up to eight at once on the eight-core machine, so the CPU
times are those of a loaded machine (the gear runs too). Stops are the runs that ended with
'timestep too small'.

.. list-table::
   :header-rows: 1

   * - Deck, corner, setting, step
     - Figure
     - At the step
     - At a fifth
     - Difference
     - To gear
     - CPU: step, fifth, gear
   * - column, ss -20 C, trap, 25 ps
     - access_ns
     - 2.8029
     - 2.7975
     - +0.19%
     - -0.67%
     - 226, 795, 210 s
   * - column, trap, 50 ps
     - access_ns
     - 2.8275
     - 2.7981
     - +1.05%, fails
     - +0.21%
     - 130, 402 s
   * - column, trap, 40 ps
     - access_ns; release_margin_ns; words 4 and 4
     - 2.8129; 0.9354
     - 2.7978; 0.9352
     - +0.54%; +0.02%
     - -0.31%; -0.29%
     - 160, 537 s
   * - column32, ss -20 C, trap, 25 ps
     - access_ns
     - 3.3297
     - 3.3190
     - +0.32%
     - -0.84%
     - 493, 1666, 512 s
   * - column32, trap, 50 ps
     - access_ns
     - 3.3585
     - 3.3203
     - +1.15%, fails
     - +0.01%
     - 280, 870 s
   * - column32, trap, 40 ps
     - access_ns; loop_skew_ns; words 8 and 8
     - 3.3510; 0.0099
     - 3.3196; 0.0110
     - +0.95%; -1.1 ps (not judged)
     - -0.21%; -1.2 ps
     - 357, 1063 s
   * - macro, tt, trap, 100 ps
     - words_passed
     - stopped at 0.99 ns
     - 32 (20 ps ran through)
     - stop
     - 
     - 66, 1018, 659 s
   * - macro32 bank 1, tt, trap, 100 ps
     - words_passed
     - 32
     - 32
     - equal
     - equal
     - 1316, 2059, 1737 s
   * - reset, ff -20 C, own options (gear, uic), 100 ps
     - words_passed; access_ns
     - 15; 1.0263
     - 15; 1.0242
     - equal; +0.21%
     - 
     - 543, 658 s
   * - reset, trap, 100 ps
     - words_passed; access_ns
     - 15; 1.0917
     - 15; 1.0142
     - equal; +7.64%, fails
     - equal; +6.37%
     - 342, 578 s
   * - power, tt, trap, 250 ps
     - idd_ua
     - 52.735
     - 52.194
     - +1.04%, fails
     - +0.71%
     - 187, 389, 169 s
   * - power32, tt, trap, 250 ps
     - idd_ua
     - 56.063
     - 54.914
     - +2.09%, fails
     - +2.07%
     - 354, 737, 348 s
   * - standby, ff 85 C, trap, 250 ps
     - ileak_ua; cells_held
     - 2.6168; 256
     - 2.6368; 256
     - -0.76%; equal
     - -0.78%; equal
     - 126, 179, 147 s
   * - standby32, ff 85 C, own options (gear, uic), 250 ps
     - ileak_ua; cells_held
     - 5.1905; 512
     - 5.1906; 512
     - -0.00%; equal
     - 
     - 222, 449 s
   * - standby32, trap, 250 ps
     - ileak_ua; cells_held
     - 5.1731; 512
     - 5.1897; 512
     - -0.32%; equal
     - -0.34%; equal
     - 171, 382, 222 s
   * - sag, fs 85 C, trap, 250 ps
     - words_passed; floor_v
     - 2; 0.30325
     - 2; 0.30325
     - equal; 0.00%
     - equal; 0.00%
     - 189, 393, 224 s
   * - sag, ss -20 C, trap, 250 ps
     - words_passed; floor_v
     - 2; 0.22425
     - 2; 0.22425
     - equal; 0.00%
     - equal; 0.00%
     - 198, 376, 216 s
   * - coupling, ss -20 C, offset -0.25 ns, trap, 50 ps
     - reads_passed; one_margin_ns; zero_so_mv
     - 2; 0.50376; 0.83386
     - 2; 0.50082; 0.82822
     - equal; +0.59%; +0.68%
     - equal; +0.05%; +4.51%
     - 19, 50, 23 s
   * - model, ss, trap, 10/10/100 ps
     - 15 times, energies and margins; access_error_pct
     - 0.13664%
     - 0.12022%
     - within 0.23%; +0.016 points
     - within 0.28%; -0.155 points
     - 116, 235, 162 s

The coupling deck had been studied at ss alone. Its margin is smallest at sf, so it was run
there too, at the offset that gave the smallest margin (0.5 ns), under both methods at its 50 ps
step and under trap at 25 ps:

.. list-table::
   :header-rows: 1

   * - Deck, corner, setting, step
     - Figure
     - At the step
     - At a fifth
     - Difference
     - CPU: step, fifth
   * - coupling, sf -20 C, offset 0.5 ns, gear, 50 ps
     - one_margin_ns
     - 0.38183
     - 0.37050
     - +3.06%, fails
     - 29, 47 s
   * - coupling, sf, trap, 50 ps
     - one_margin_ns
     - 0.37445
     - 0.37004
     - +1.19%, fails
     - 23, 45 s
   * - coupling, sf, trap, 25 ps
     - one_margin_ns; reads 2 and 2
     - 0.37128
     - 0.36983
     - +0.39%
     - 30, 96 s
   * - coupling, ss -20 C, offset -0.25 ns, trap, 25 ps
     - one_margin_ns; reads 2 and 2
     - 0.50136
     - 0.50067
     - +0.14%
     - 28, 97 s

The deck's 50 ps step failed the rule at sf under either method, so the coupling deck takes trap
at 25 ps, which passes at both corners; the margin at sf that CI printed before (0.380 ns, gear at
50 ps) was 3% above the converged one. Its zero_so_mv stays unsettled, as before.

The decks that kept gear were then run with reltol=2e-3 (twice ngspice's default) in place of
trap, each against its own fifth:

.. list-table::
   :header-rows: 1

   * - Deck, corner, setting, step
     - Figure
     - At the step
     - At a fifth
     - Difference
     - To gear
     - CPU: step, fifth, gear
   * - macro, tt, reltol=2e-3, 100 ps
     - words_passed
     - 32
     - 32
     - equal
     - equal
     - 597, 1003, 659 s
   * - reset, ff -20 C, reltol=2e-3, 100 ps
     - words_passed; access_ns
     - 15; 1.0155
     - 15; 1.0271
     - equal; -1.13%, fails
     - equal; -1.05%
     - 364, 584, 543 s
   * - power, tt, reltol=2e-3, 250 ps
     - idd_ua
     - 53.330
     - 52.210
     - +2.15%, fails
     - +1.84%
     - 197, 438, 169 s
   * - power32, tt, reltol=2e-3, 250 ps
     - idd_ua
     - 55.176
     - 55.097
     - +0.14%
     - +0.45%
     - 364, 773, 348 s

The rosmid macro deck takes reltol=2e-3. The power32 deck passed but gained nothing, so it keeps
its options, as do the reset and power decks. No trtol setting was run.

The read margin deck, 80 short runs in CI, was added to the study last. Its transient had no
maximum step, so its print step of 30 ps capped it; the deck now writes that cap out. The study
runs it at sf, -20 C on its nominal devices (``--samples 0``), where its rows take the worst of
40 seeds:

.. list-table::
   :header-rows: 1

   * - Deck, corner, setting, step
     - Figure
     - At the step
     - At a fifth
     - Difference
     - To gear
     - CPU: step, fifth, gear
   * - read_margin, sf -20 C, own options (gear), 30 ps
     - strobe_margin_ns; zero_so_mv
     - 0.38017; 0.20632
     - 0.37463; 0.22397
     - +1.48%, fails; -7.88%
     - 
     - 9.7, 16.8 s
   * - read_margin, trap, 30 ps
     - strobe_margin_ns; zero_so_mv
     - 0.37704; 0.22638
     - 0.37442; 0.22353
     - +0.70%; +1.27%
     - -0.82%; +9.7%
     - 9.2, 17.2, 9.7 s

The deck as it was failed the rule on its own margin. Under trap its margin passes, and the deck
takes trap. Its zero_so_mv, the highest sense output while a 0 is read, near 0.2 mV against a
limit of 100 mV, does not settle within 1% under either method, as in the coupling deck. The 80
runs of both rows under trap (``signoff sim``, eight at a time) gave a worst margin of
0.2787 ns at sf, -20 C (0.282 ns under gear in the last CI run) and a worst held 0 of 0.283 mV,
with no stop.

No run stopped except the rosmid macro deck under trap at its own step, with 'timestep too small'
at the output of the RST_N pin driver (``xdrv_rst_n.net1``) at 0.99 ns, as the tool notes warn for
SG13G2's MOS models. The coupling deck's zero_so_mv, which did not settle within 1% at any step in
the first study, differs from gear by 0.04 mV.

Adopted: method=trap on the column decks at a 40 ps maximum step, on the coupling deck at 25 ps,
and at their own steps on the rosmid32 macro, model, sag, read margin and both standby decks; reltol=2e-3 under gear on the rosmid
macro deck, where trap stopped. The reset, power and power32 decks keep gear and their tolerances,
because under trap a figure moved by more than 1% from its fifth. The rosmid32 macro deck ran bank 1 in the study; its bank 0 run under trap
gave 32 words with no stop. Because the tool notes record stops at some corners, every adopted deck
was run under trap at every corner and temperature of its rows before CI: the column bench at its
ten runs (4 words in each, access time 1.0723 to 2.8129 ns, release margin from 0.4821 ns), the
rosmid32 column bench at its six (in "Figures and CPU after the integration method" below), the
model bench at the five corners (model_agreement 0.137 to 1.477%) and the coupling bench at its 15
runs, at 50 ps (2 reads in each, margins from 0.501, 0.374 and 0.182 ns at ss, sf and ff) and again
at 25 ps (2 reads in each). None stopped.

Figures and CPU after the integration method
--------------------------------------------

Every row's figure before this change (the clean-clone CI run that this document's first study
closed with, or where it is given in brackets a run of ``signoff sim`` on the day of the study)
and after it (the clean-clone CI run of this change on 2026-12-25), at the row's worst corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
     - Change
   * - rosmid function_typical, function_corners, reset_during_write, sag
     - 32, 4, 15 and 2 words
     - 32, 4, 15 and 2 words (sag floors 0.30325 and 0.22425 V, unchanged)
     - equal
   * - rosmid access_time (column, ss, -20 C)
     - 2.8217 ns
     - 2.8129 ns
     - -0.31%
   * - rosmid release_margin (ff, -20 C)
     - 0.4823 ns
     - 0.4821 ns
     - -0.04%
   * - rosmid supply_current (power deck unchanged)
     - 52.365 uA
     - 52.365 uA
     - equal
   * - rosmid standby_leakage (ff, 85 C)
     - 2.637 uA
     - 2.6168 uA, 256 cells held
     - -0.77%
   * - rosmid model_agreement (sf)
     - 1.318%
     - 1.477%
     - +0.16 points
   * - rosmid read_margin (sf, -20 C, worst of 40 seeds)
     - 0.282 ns
     - 0.2787 ns
     - -1.2%
   * - rosmid read_zero_held
     - 0.26 mV
     - 0.283 mV
     - +0.02 mV
   * - rosmid coupling (2 reads in all 15 runs), smallest margin at ss, sf and ff
     - 0.503, 0.380 and 0.181 ns
     - 0.497, 0.371 and 0.183 ns
     - -1.2%, -2.4% and +0.9%
   * - rosmid32 function_typical, function_corners, function_fast_cold
     - 32, 32, 8 and 8 words
     - 32, 32, 8 and 8 words
     - equal
   * - rosmid32 access_time (ss, -20 C)
     - 3.441 ns, and 3.358 ns with bank 1's loops beside it (``signoff sim``, gear at 25 ps)
     - 3.351 ns
     - -0.21% against the second
   * - rosmid32 supply_current (power deck unchanged)
     - 56.2 uA, with four repeaters of bank 1's returns on the measured supply
     - 54.928 uA
     - -2.3%, from the circuit
   * - rosmid32 standby_leakage (ff, 85 C)
     - 5.1776 uA, and 5.1963 uA from the preloaded array and the operating point (``signoff sim``)
     - 5.1731 uA, 512 cells held
     - -0.09% and -0.45%
   * - rosmid32 bank_loop_skew
     - 0.0105 ns at ss (``signoff sim``, gear at 25 ps)
     - 0.0147 ns at ff, 0.0099 ns at ss
     - new row

Three rows moved by more than 1%. Each moved toward its deck's run at a fifth of the step: the
read margin and the coupling margins had come from decks whose steps failed this document's rule
at those corners (gear at 30 ps on the read margin deck, +1.48% against its fifth, and gear at
50 ps on the coupling deck at sf, +3.06%), and the new decks pass it. The rosmid32 supply current
moved with the circuit, not the simulator: its power deck did not change, while rf_banks now
holds two buffers on the measured supply where it held four repeaters (design review B9), and
rosmid32's slacks moved with the logic split into rf_pulse (setup 0.040 to 0.033 ns, hold 0.074 to
0.069 ns). The other controller, flow, cell and layout rows ran unchanged decks and kept their
figures.

The CPU of each bench before and after is in the README's run-time table, from the same CI runs.

Model bench of rosmid32
-----------------------

The model bench of rosmid32 came after the studies above. Its block decks (the read and write
blocks of rosmid's model bench, now in benches/model_blocks.tcl, and the select block of
rosmid32, 6.3 ns) keep the options and the 10 ps step of rosmid's blocks. Its read path is the
rosmid32 critical-row-and-column netlist, the column bench's, so it takes that deck's trapezoidal
rule at 40 ps with the default tolerances, not the reltol=1e-4 of rosmid's read path, which ran
it in 213 s at tt against 140 s. The study ran the whole bench at ss, -20 C at its own steps and at
a fifth of them (``tclsh scripts/step_study.tcl run model32 1`` and ``5``, one thread each, on this
machine with other runs beside them):

.. list-table::
   :header-rows: 1

   * - Figure
     - 40 ps (blocks 10 ps)
     - 8 ps (blocks 2 ps)
     - Difference
   * - words_passed
     - 3
     - 3
     - equal
   * - change_transistor_ns
     - 3.6612
     - 3.6268
     - +0.95%
   * - within_transistor_ns
     - 3.1979
     - 3.1801
     - +0.56%
   * - change_model_ns; within_model_ns
     - 3.530; 3.094
     - 3.528; 3.092
     - +0.06%; +0.06%
   * - select_ns; outmux_ns
     - 1.2369; 0.29306
     - 1.2362; 0.29305
     - +0.06%; 0.00%
   * - read_pj; write_pj
     - 2.6504; 2.1238
     - 2.6513; 2.1131
     - -0.03%; +0.51%
   * - access_error_pct
     - 3.584
     - 2.771
     - +0.81 points, not judged

Every judged figure is within the 1% rule, the transistor access of the read that changes bank at
0.95%, closest to it. The runs took 188 s and 633 s of CPU. The study ran the bench's cycles at
6.0 ns; CI runs them at 5.5 ns with the same steps.

Decks of the sleep mode
-----------------------

The sleep mode put headers, decoupling and the sequencer into every macro deck, and the awake
decks now start their transient from initial conditions (``uic``) instead of an operating point
(design failures, "Operating point of the awake benches failed at ss"). The study was not run
again on the changed decks. The rosmid macro deck stopped twice with 'timestep too small' under
gear at reltol=2e-3 and runs gear at the default reltol, the study's reference setting. The new
decks take the options and the maximum step of the deck they derive from, and no study was run
on them: the entry deck those of the column decks (trapezoidal rule, 40 ps), the wake decks the
trapezoidal rule with the 100 ps of the macro decks, whose word counts the study found unchanged
at a fifth of it, the sleep standby decks those of the old standby decks (trapezoidal rule,
250 ps), and the sag bench asleep those of the sag bench. The rows on the wake decks judge a word count, a wake time
of about 51 ns against 58 ns and a wordline level of a few mV against 100 mV.
