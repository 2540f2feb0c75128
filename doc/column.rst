sram10t column
==============

The column is the read side of one bit of the sram10t macro: 16 bit cells on shared column lines, a precharge cell
and a latch sense amplifier, all at the pitch of the bit cell. sram10t_col16 is that column. It exists because the read
row of the specification is defined on a 16-row column, and the macro repeats its periphery under each of its eight
columns. The write driver and the reference generator belong to the macro and are not part of sram10t_col16.

The sizes of the periphery are chosen by hand and kept in design/column.toml, apart from the sizing of the bit cell
that ``girsa refine`` writes, so that a change of the cell leaves the periphery as it is. ``girsa netlist`` writes the
netlists of sram10t_precharge, sram10t_sense_amp, sram10t_reference and sram10t_col16 from both files.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - BL, BLB
     - inout
     - write bitlines, precharged high
   * - RBL
     - inout
     - read bitline of the 16 cells, precharged high and discharged by a cell that stores 1
   * - RBLR
     - input
     - reference bitline, precharged high by the column and set to its reference level by the macro
   * - LW, RW
     - input
     - tail switch gates of the 16 cells, high except during a write
   * - WL0 to WL15, RWL0 to RWL15
     - input
     - write and read word lines, one pair for each row
   * - PRE_N
     - input
     - precharge of BL, BLB, RBL and RBLR, active low
   * - SAE
     - input
     - sense amplifier enable
   * - Q
     - output
     - read data, high for a stored 1 while SAE is high
   * - VDD, VSS
     - supply
     - supply and ground

Read cycle
----------

A read starts with PRE_N low, which pulls BL, BLB, RBL and RBLR to VDD. PRE_N then rises, and RWL of one row and RE
of the macro rise together. A cell that stores 1 discharges RBL through its read stack, and a cell that stores 0 leaves
it high. RE connects the reference generator to RBLR, which then settles at a fixed level below VDD. SAE rises inside
the sense window, and Q follows the sign of the difference between RBL and RBLR. When SAE falls, the sense amplifier
resets and Q returns low.

Precharge cell
--------------

sram10t_precharge holds four equal pfets, one from VDD to each of BL, BLB, RBL and RBLR, gated by PRE_N. RBL and RBLR
have identical devices. The rise of PRE_N couples through the gate overlap of these devices and leaves each line
slightly above VDD, by an amount that falls as its load grows. RBL of the extracted column starts a read 24 mV above
VDD at ss, 1.62 V and 125 C.

Sense amplifier
---------------

sram10t_sense_amp is a StrongARM latch with nfet inputs, suited to inputs near VDD. While SAE is low, four pfets hold
both latch outputs and both internal nodes XA and XB at VDD, and the tail device is off. When SAE rises, the input pair
discharges XA and XB at rates set by RBL and RBLR, and the cross-coupled latch resolves the difference. Q is the
inverse of OUTB, so Q is high when RBL lies below RBLR, that is for a stored 1. A twin inverter on OUTA loads both
outputs equally.

The input pair has two fingers a side, each W 1.68 um and L 1 um, drawn on one diffusion strip in the order dummy,
A, B, dummy, dummy, B, A, dummy, where A fingers take RBL and B fingers RBLR. The order is common-centroid, and it gives
XA and XB one dummy drain each at both ends of their fingers. The dummies are off devices with gate and source on VSS.
A first arrangement, dummy, A, B, B, A, dummy, put both dummy drains on XA, and it had a systematic offset between 50
and 100 mV on the schematic.

The latch nfets are W 1.68 um and L 0.5 um, and the four reset pfets are 1 um long, those of the outputs 0.84 um wide
and those of XA and XB 0.42 um. The sizes come from the offset studies below, on the schematic. The first ran 20
mismatch samples at tt with a script outside the project, reading Q 1.5 ns after SAE. It showed that the input pair,
the latch nfets and the reset pfets each carried a large share of the offset, while the pfets of the latch and the
output inverters did not.

.. list-table::
   :header-rows: 1
   :widths: 55 15 15

   * - Change from the first sizing (input 1 um by 0.5 um, latch 0.84 um by 0.15 um, reset 0.42 um by 0.15 um)
     - Sigma
     - Worst
   * - none
     - 27.2 mV
     - 62.3 mV
   * - latch at 1 um by 0.5 um
     - 20.0 mV
     - 44.2 mV
   * - and the reset pfets at L 1 um
     - 12.1 mV
     - 27.0 mV
   * - and the input pair and the latch nfets at W 1.68 um
     - 8.3 mV
     - 17.7 mV

The second ran the offset bench with ``signoff sim signoff/sram10t.toml sa --schematic --corner ff --at temp=125``, 40
samples each, from the last sizing above.

.. list-table::
   :header-rows: 1
   :widths: 55 15

   * - Change
     - Worst
   * - none
     - 21.19 mV
   * - input pair at L 1 um
     - 20.41 mV
   * - and the latch nfets at L 1 um
     - 22.56 mV
   * - input pair at L 1 um and the XA and XB reset pfets at W 0.84 um
     - 18.85 mV
   * - input pair at L 1 um and the output reset pfets at W 0.84 um
     - 14.75 mV
   * - input pair at L 0.5 um and the output reset pfets at W 0.84 um
     - 17.09 mV

The last sizing but one is the committed one. The sizing before the second study met the limit after extraction by
only 0.3 mV, with 24.71 mV at ff and 125 C.

Reference
---------

RBLR is loaded like RBL by a reference column of 16 cells whose read word lines are tied low, and it is set to its
reference level by sram10t_reference. That block shares the charge of RBLR with a capacitor CS, a 1 um by 0.5 um nfet
whose gate is emptied to VSS while PRE_N is low. When RE rises, a pfet connects RBLR to CS, and RBLR settles at a level
set by the ratio of the two capacitances. It then stays there while RE is high and draws no static current. The share
device is a pfet, because an nfet would turn off before the charge is shared and leave a level that follows its
threshold.

The reference column leaks most when every cell holds 1, and RBLR then droops like RBL in a read of 0 among fifteen
1s. The study below holds 1 in every reference cell, and the macro has to keep them in that state.

Reference study
~~~~~~~~~~~~~~~

Two schemes were compared by simulation before the layout. In the replica-timed scheme, RBLR is discharged at about
half the cell current by two cell-sized read stacks in series for as long as RE is high, and SAE is fired by an
inverter on a replica bitline discharged by two cell-sized read stacks. In the fixed-level scheme, RBLR is set by
sram10t_reference as above. The sense window is the interval after RWL crosses half the supply in which RBL lies at
least 50 mV above RBLR in a read of 0 and at least 50 mV below it in a read of 1, which is twice the limit of the
offset. The read of 1 has the other fifteen rows at 0, and the read of 0 the other fifteen at 1.

The bench benches/study_reference.sp, written by benches/study_reference.py, simulates both schemes on the schematic
column with 24 fF added to each bitline for the wiring and the junctions of 16 rows, the capacitance of the extracted
bit cell. Its post script ``python3 -m girsa.post study_reference`` reads the waveforms and prints the window of each
scheme and the time at which the replica fires SAE. The figures below come from ``signoff sim signoff/sram10t.toml
study_reference --corner tt,ss,ff,sf,fs --at temp=-40,125 --schematic`` on commit 6626116. Every run lasted 60 ns, and
no fixed-level window had closed by then.

.. list-table::
   :header-rows: 1
   :widths: 16 10 20 20 16

   * - Corner
     - Temp.
     - Fixed level, ns
     - Replica, ns
     - Replica SAE, ns
   * - tt, 1.8 V
     - -40 C
     - 0.13 to over 58
     - 0.08 to 1.34
     - 0.17
   * - tt, 1.8 V
     - 125 C
     - 0.18 to over 58
     - 0.10 to 1.89
     - 0.18
   * - ss, 1.62 V
     - -40 C
     - 0.20 to over 58
     - 0.14 to 2.03
     - 0.28
   * - ss, 1.62 V
     - 125 C
     - 0.28 to over 58
     - 0.17 to 2.86
     - 0.28
   * - ff, 1.98 V
     - -40 C
     - 0.09 to over 58
     - 0.05 to 1.01
     - 0.12
   * - ff, 1.98 V
     - 125 C
     - 0.13 to over 58
     - 0.06 to 1.42
     - 0.13
   * - sf, 1.62 V
     - -40 C
     - 0.10 to over 58
     - 0.09 to 1.25
     - 0.19
   * - sf, 1.62 V
     - 125 C
     - 0.17 to over 58
     - 0.10 to 1.73
     - 0.19
   * - fs, 1.62 V
     - -40 C
     - 0.21 to over 58
     - 0.14 to 1.99
     - 0.23
   * - fs, 1.62 V
     - 125 C
     - 0.27 to over 58
     - 0.16 to 2.66
     - 0.23

The window common to every corner runs from 0.28 ns to beyond 58 ns with the fixed level, and from 0.17 to 1.01 ns
with the replica. The replica fires SAE inside each corner's own window, but its common window is 0.84 ns wide and
closes at ff and -40 C, where both lines reach ground. The fixed level keeps a window of tens of nanoseconds at every
corner, needs no self-timed SAE, and its late end is set by leakage, which the reference column tracks. The column
uses the fixed level.

After the layout, the same bench ran at the two corners that bound the window, on the extracted column and cells with
nothing added, as ``signoff sim signoff/sram10t.toml study_reference --corner ss,ff --at cline=0`` on commit 6626116.
The fixed-level window opened 0.29 ns after RWL at ss, 1.62 V and 125 C and 0.10 ns after it at ff, 1.98 V and -40 C,
and was still open at 58 ns at both. The replica window ran from 0.19 to 3.04 ns and from 0.06 to 1.05 ns.

Layout
------

``girsa layout`` draws the three blocks with klayout.db from design/sram10t.toml and design/column.toml, under the same
rules and with the same means as the bit cell. Each block takes its width and the x of its column lines from the bit
cell as drawn, so the periphery follows a change of the cell's sizing. The column stacks, from the bottom, the sense
amplifier, the precharge cell and rows 0 to 15. The rows are placed as in the array, with every odd row mirrored about
its lower edge, and a met2 strap beyond each side ties the VDD and VSS rails of every block.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 18

   * - Block
     - Size
     - Area
     - Wiring capacitance
   * - sram10t_precharge
     - 3.04 by 4.70 um
     - 14.29 um2
     - 5.22 fF
   * - sram10t_sense_amp
     - 3.04 by 22.20 um
     - 67.49 um2
     - 22.05 fF
   * - sram10t_col16
     - 3.90 by 87.14 um, straps included
     - 339.85 um2
     - 149.18 fF

BL, BLB and RBL continue from the cells into the precharge cell on met2, and RBL goes on into the sense amplifier.
RBLR runs on met2 at the x of the cell's LW line, from the bottom of the sense amplifier's input to 0.14 um below the
top of the precharge cell, which clears the end of LW. PRE_N, SAE, VDD and VSS run across the full width on met1, and
Q leaves the sense amplifier on met2 at its bottom edge.

The precharge cell holds two strips of pfets in one n-well. MPRBL and MPRBLR share their VDD source on the lower strip
and are mirror images, and MPBLB and MPBL sit on the upper strip. The sense amplifier is mirrored about its centre, with
XA, OUTA and Q on the left and XB, OUTB and QB on the right. Its reset devices sit in two rows, MRXA and MRXB at the
edges of the lower row and MROA and MROB against the centre of the upper one. Over the input strip, TAIL runs down the centre on met2
with XA and XB beside it as mirror images of equal length. The extraction gives the wiring capacitances below for the
two halves.

.. list-table::
   :header-rows: 1
   :widths: 25 20 25 20

   * - Node
     - Wiring
     - Twin
     - Wiring
   * - XA
     - 4.110 fF
     - XB
     - 4.113 fF
   * - OUTA
     - 2.731 fF
     - OUTB
     - 2.741 fF
   * - RBL
     - 2.412 fF
     - RBLR
     - 2.456 fF

In the column, RBL carries 23.08 fF of wiring and RBLR 3.86 fF, since RBLR passes no cells. The macro adds the
reference column to RBLR.

The output reset devices can be at most 1.135 um wide at the refined pitch, and ``girsa layout`` refuses a wider one
with a one-line message. The precharge cell keeps its n-well 0.635 um from each side, which limits its devices to
1.41 um of width at the refined pitch.

Benches
-------

Two benches measure the column's rows, and each runs on the netlist extracted from the layout.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Figure
     - Method
   * - read.swing_mv
     - benches/read.sp runs sram10t_col16 in one transient. All 16 rows are written 0 with RW low, then row 15, the
       farthest from the sense amplifier, is written 1 with LW low. PRE_N then precharges the column, and RWL of
       row 15 rises with a 100 ps ramp. The figure is the fall of RBL from its precharged level at the start of the
       ramp to 1 ns after RWL crosses half the supply.
   * - sa.offset_mv
     - ``python3 -m girsa.offset`` finds the input offset of sram10t_sense_amp by a bisection on the difference
       between RBL and RBLR, at a common mode of 0.95 VDD and of 0.85 VDD. SAE rises after the inputs have settled,
       and Q is read 40 ns later, the time that a 0.1 mV input needs to resolve at ss and -40 C with a wide margin.
       The bracket is -100 mV to +100 mV. Each round of the bisection is one ngspice run that decides the 31 points
       that five bisection steps could visit, and two rounds narrow the interval to 0.2 mV. The figure is the
       magnitude of the worse common mode, and signed_mv gives its sign, positive where RBL must lie above RBLR for
       a read of 0.

The offset bench fails, with a one-line message and no figure, where its bracket does not bracket, where a round
changes its decision more than once, where Q lies between 20 % and 80 % of VDD at the read, and where a table is
missing or garbled. It simulates at a reltol of 1e-6, since the default of 1e-3 moved an offset by up to 0.4 mV and
left the decisions at ss and -40 C out of order.

Results
-------

The figures below come from the sign-off run of ``HOME= bash .ci/run`` on a clean clone of commit 6626116, on the
netlists extracted from the layout. The read row runs 40 mismatch samples at ss, 1.62 V and 125 C, and sa_offset 40 samples at
tt, ss and ff, -40 C and 125 C. drc, lvs and pex pass for all three blocks.

.. list-table::
   :header-rows: 1
   :widths: 18 20 40

   * - Row
     - Limit
     - Worst figure
   * - read_swing
     - at least 100 mV
     - 790.8 mV, sample 1 of ss at 125 C, with 980.7 mV without mismatch
   * - sa_offset
     - at most 25 mV
     - 21.00 mV, sample 2 of ff at 125 C

.. list-table::
   :header-rows: 1
   :widths: 20 12 18 18 18

   * - Corner
     - Temp.
     - Worst offset
     - Mean, signed
     - Sigma
   * - tt
     - -40 C
     - 18.07 mV
     - -0.44 mV
     - 6.60 mV
   * - tt
     - 125 C
     - 19.43 mV
     - -0.43 mV
     - 7.17 mV
   * - ss
     - -40 C
     - 16.50 mV
     - -0.32 mV
     - 6.09 mV
   * - ss
     - 125 C
     - 18.07 mV
     - -0.30 mV
     - 6.65 mV
   * - ff
     - -40 C
     - 19.43 mV
     - -0.57 mV
     - 7.05 mV
   * - ff
     - 125 C
     - 21.00 mV
     - -0.57 mV
     - 7.74 mV

The worst sample at each point came from the common mode of 0.95 VDD. The worst offset lies 2.7 sigma from the mean,
so the limit holds the 40 samples of each point and says little of the yield of a larger draw.

Each figure was also found by a second method. The read swing without mismatch, 980.7 mV, compares with 1035.4 mV for
the same read on the schematic column with 24 fF added to RBL in the reference study at ss and 125 C. The offset bench
gave +20.02 mV and -20.02 mV for the schematic amplifier without mismatch at tt with an ideal 20 mV source in series
with RBL in each direction, in tests/test_offset.py. The opening of the fixed-level window, taken from the waveforms by
``girsa.window``, was 0.2825 ns at ss and 125 C and 0.0925 ns at ff and -40 C, where ngspice's own measure of the read
of 1 crossing 50 mV gave 0.2802 ns and 0.0906 ns.

Planted fault
-------------

The fault read_stack_weak draws MRS of the bit cell at W 0.42 um and L 1 um in the sizing, and leaves design/column.toml
as it is. It was run once against every row, outside CI, as ``signoff run signoff/sram10t.toml --only
drc,lvs,pex,spec,rebuilt`` on a copy of commit 6626116 with the patch applied and its netlists and layouts rebuilt.
drc, lvs, pex and rebuilt passed. The weak stack widens the cell to 3.495 um, and the periphery with it.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Row
     - With the fault
     - Without
   * - assisted_write
     - 0.70 points at sf and 125 C, 2 of 400 samples under 20
     - 31.48 points
   * - read_swing
     - 417.5 mV
     - 790.8 mV
   * - cell_area
     - 13.16 um2
     - 11.45 um2
   * - sa_offset
     - 18.85 mV, with the sense amplifier drawn at the wider pitch
     - 21.00 mV
   * - every other row that runs
     - met
     - met

Only assisted_write fails. The longer read device adds gate and junction capacitance to Q and TL, which is the likely
cause, though no run isolated it. The entry read_stack_weak_assist names that row. The read row sees a weaker
stack, but a 16-row column still falls four times its limit. The pattern rows of the macro, which are not built, may
see it as well.
