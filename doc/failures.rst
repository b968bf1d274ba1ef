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
