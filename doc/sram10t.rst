sram10t bit cell
================

sram10t_cell is the storage cell of the sram10t memory. It is a cross-coupled latch with two write access devices, a
tail switch under each pull-down and a two-device read stack that shares the left tail. Its pull-downs sit on the tails
so that a write can open the tail under the node that must rise, and its read stack is decoupled from the latch, so
a read cannot disturb the stored value. Every device is an nfet_01v8 or a pfet_01v8 of the SKY130 PDK. The topology
is that of the 10T cell in "Design of Novel Low Power (NLP) SRAM Cell for Wireless Sensor Network Applications",
section 2, drawn here in a planar 130 nm process, where the paper used 14 nm FinFETs.

Devices
-------

The sizes come from design/sram10t.toml, in um, which ``girsa refine`` wrote as described in "GIRSA refinement". It
lengthens the pull-ups and widens the pull-downs and access devices slightly from the all-minimum first sizing.
GIRSA accepts widths from 0.42 to 1.68 um and lengths from 0.15 to 1 um, on the 0.005 um grid of the layout, and refuses
any other size with a one-line message. The netlist gives each size exactly as the layout draws it.

.. list-table::
   :header-rows: 1

   * - Device
     - Function
     - Drain
     - Gate
     - Source
     - Bulk
     - W
     - L
   * - MPL
     - left pull-up
     - Q
     - QB
     - VDD
     - VDD
     - 0.42
     - 0.28
   * - MNL
     - left pull-down
     - Q
     - QB
     - TL
     - VSS
     - 0.44
     - 0.15
   * - MTL
     - left tail switch and read stack tail
     - TL
     - LW
     - VSS
     - VSS
     - 0.42
     - 0.15
   * - MPR
     - right pull-up
     - QB
     - Q
     - VDD
     - VDD
     - 0.42
     - 0.28
   * - MNR
     - right pull-down
     - QB
     - Q
     - TR
     - VSS
     - 0.44
     - 0.15
   * - MTR
     - right tail switch
     - TR
     - RW
     - VSS
     - VSS
     - 0.42
     - 0.15
   * - MAL
     - left access
     - BL
     - WL
     - Q
     - VSS
     - 0.44
     - 0.15
   * - MAR
     - right access
     - BLB
     - WL
     - QB
     - VSS
     - 0.44
     - 0.15
   * - MRS
     - read device gated by Q
     - RX
     - Q
     - TL
     - VSS
     - 0.42
     - 0.15
   * - MRA
     - read access
     - RBL
     - RWL
     - RX
     - VSS
     - 0.42
     - 0.15

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Runs
     - Function
   * - BL, BLB
     - inout
     - column, met2
     - write bitlines, precharged high
   * - RBL
     - output
     - column, met2
     - read bitline, precharged high, discharged when Q is 1
   * - LW, RW
     - input
     - column, met2
     - tail switch gates, high except during a write
   * - WL
     - input
     - row, met1
     - write word line
   * - RWL
     - input
     - row, met1
     - read word line
   * - VDD, VSS
     - supply
     - row, met1
     - supplies, tied to the cell's own n-well and substrate taps

Q and QB are labelled in the layout, so a testbench can force and probe them after extraction as xdut.q and xdut.qb.

Operation
---------

.. list-table::
   :header-rows: 1

   * - Mode
     - WL
     - RWL
     - LW
     - RW
     - BL
     - BLB
     - RBL
   * - hold
     - 240
     - 0.9
     - 3.7
     - 1
     - 1
     - 1
     - 1
   * - write 1
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
   * - write 0
     - 1
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
   * - read
     - 0
     - 1
     - 1
     - 1
     - 1
     - 1
     - falls if Q is 1

LW is also the tail of the read stack, so a read of a stored 1 cannot discharge RBL while LW is low. Reads and writes of
one column therefore must not overlap, and a read may start only after the tail pulse of the last write has ended.
While a tail is open, the other cells of the column that store 0 on that side hold it only on node capacitance, so the
tail is opened in a short self-timed pulse.

Figures
-------

Each figure is measured by a testbench under benches/ and judged by the sign-off run over the corners and mismatch
samples of the specification. Every bench runs both stored values and reports the worse one.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Method
   * - hold.snm_mv
     - benches/hold.sp
     - Hold mode. Q is forced through a switch resistor and swept while QB is read, then QB is forced and Q read. The
       figure is the side of the largest square in the smaller lobe of the butterfly, found along the diagonals of
       Seevinck's rotated axes by girsa.measure. A lobe that is not closed by two crossings counts as 0.
   * - write.trip_pct
     - benches/write.sp
     - WL high and both tails on. A DC sweep starts from the held state and lowers the bitline on the side that holds 1
       from VDD to 0 in 1000 steps, while the other bitline stays at VDD. The figure is the bitline level at which Q and
       QB first cross, in percent of VDD, for the worse direction. It is 0 where the cell does not flip.
   * - write.early_flips
     - benches/write.sp
     - The number of directions, 0 or 1, in which the cell has lost its value at the first point of the sweep, before
       the bitline moves. Such a direction gives no trip, and write.trip_pct is the other direction's.
   * - retention.drv_mv
     - girsa.retention, running the circuit of benches/hold.sp
     - The supply of the hold butterfly steps down from VDD in steps of 50 mV to 20 mV, eight steps to an ngspice run,
       and stops at the first step at which a lobe is closed. Four halvings of the step above it give a resolution of
       3.125 mV. The figure is the lowest supply found with both lobes open, the upper end of the last interval.
   * - leakage.cell_pa
     - benches/leakage.sp
     - Hold mode with BL, BLB and RBL at VDD. The figure is the sum of the currents drawn from VDD and the three bitline
       sources, for the worse stored value.
   * - assist.rise_pp
     - benches/assist.sp
     - The write of the write trip bench, run once with both tails on and once with the tail under the rising node
       open, RW low for a write of 0 and LW low for a write of 1. A cell that has flipped with its tail open before
       the bitline moves has an assisted trip of 100 %. The figure is the assisted trip less the trip with both tails
       on, in points of VDD, for the worse direction. A direction whose cell flips early with both tails on gives no
       rise.
   * - model.snm_error_pct, model.trip_error_pct
     - girsa.model, running benches/hold.sp and benches/write.sp
     - GIRSA's prediction of hold SNM and write trip for the corner, temperature and supply of the run, from the sizes
       of the extracted netlist, against the two benches on that netlist. Each figure is the difference in percent of
       the simulated value. "GIRSA prediction" describes the prediction.

The search for the retention voltage does not assume that the cell holds at every supply above its answer. A cell
that loses its state over a band of supplies wider than one step is caught at the top of that band.

Each butterfly has 200 points at every supply. Coarser curves drew false lobes of a few microvolts near the edge,
where the interpolation between points leaves a gap between the two curves.

Checks on the simulator output
------------------------------

The measurements refuse output that no working run of the bench can give. Each of the following ends in a one-line
message on standard error and a non-zero exit, and no figure is printed:

* a table that is missing, empty, short of a column or holding a value that is not a number
* a supply, read from the v(vdd) column, that moves during the run or differs from the supply of the run
* two sweeps of one butterfly run at different supplies
* a forced node or a bitline that does not run from one rail to the other within 1 % of the supply, or turns back
* a stored state whose summed current flows back into the sources
* a write in which both directions have lost their value at the first point, which no bistable cell does
* a retention search with a closed lobe already at VDD, with both lobes open down to 20 mV, or with a bisection that
  does not bracket the edge
* a failed ngspice run, named by the first error in its log

Layout
------

``girsa layout`` draws the cell with klayout.db from the sizing, under the ordinary logic rules of the PDK, whose
values girsa/layout/rules.py collects. No cell, bit cell or PCell of the PDK is used. The devices sit on four
diffusion strips:

.. list-table::
   :header-rows: 1

   * - Strip
     - Devices, left to right
   * - pull-up, in the n-well
     - MPL and MPR, sharing the VDD source
   * - right write strip
     - MNR and MAR
   * - left write strip
     - MAL and MNL
   * - read strip
     - MTR, MTL, MRS and MRA, with MTL and MRS sharing TL

The gate of MRS, MNR and MPR is one straight poly line that carries Q. Q and QB cross in local interconnect below the
n-well. TL runs in local interconnect, and TR crosses it on a short met1 jumper. The cell holds its own n-well tap
beside the pull-up strip and its own substrate tap at the left edge. WL, RWL, VDD and VSS run across the full width
on met1, and BL, BLB, RBL, LW and RW run across the full height on met2, so the cell tiles by mirroring about either
edge. At the first sizing the cell is 2.895 um wide and 3.745 um high, and at the refined sizing 3.04 um wide and
3.765 um high.

The generator draws each shape as it is meant to be, with no merging or resizing after drawing. Where a gate is longer
than the poly column that joins it to its cross-coupling pad, its endcap stops short of the pad by less than the poly
spacing. This happens to the pull-down MNL below the QB pad unless MNL is the widest device of its strip, and to the
pull-up MPR above the Q pad, 25 nm away. The generator fills each such gap with poly.

The sizings tests/cases/layout_*.toml hold the corners of the size range and seven random sizings that have such gaps.
Each was drawn by ``girsa layout`` and checked by ``signoff run signoff/sram10t.toml --only drc,lvs`` outside CI, at
commit ebc795b, and all ten passed both checks on the cell and on the array.

Array
-----

sram10t_array8x8 holds 64 instances of sram10t_cell in 8 rows of one 8-bit word each. The cell in row 0 and column 0
sits at the origin as drawn. Each odd column is mirrored about its vertical edge and each odd row about its horizontal
edge, so neighbours share their edges, their n-wells and their column lines. ``girsa layout`` draws the array with the
cell as a subcell, from the same sizing, and ``girsa netlist`` writes netlists/sram10t_array8x8.spice with one
instance line for each cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Count
     - Runs
     - Joins
   * - BL0 to BL7, BLB0 to BLB7, RBL0 to RBL7, LW0 to LW7, RW0 to RW7
     - one each a column
     - column, met2
     - the port of that name of the 8 cells in the column
   * - WL0 to WL7, RWL0 to RWL7
     - one each a row
     - row, met1
     - the port of that name of the 8 cells in the row
   * - VDD
     - one
     - met2 strap beyond the left edge
     - the VDD rail of every row, through a via at the strap
   * - VSS
     - one
     - met2 strap beyond the right edge
     - the VSS rail of every row, through a via at the strap

Row 0 is at the bottom and column 0 at the left. At the first sizing the array is 24.02 um wide, straps included, and
29.96 um high, 719.6 um2 in all. At the refined sizing it is 25.18 um wide and 30.12 um high, 758.4 um2 in all.

Results
-------

The figures below come from the sign-off run of ``HOME= bash .ci/run`` on a clean clone of commit 68773f8, on the
refined sizing. Every
figure was simulated on the netlist extracted from the layout, with wiring capacitance. The mismatch rows run 40
samples at each corner and temperature. The rows of the specification run at tt, ss and ff, at -40 C and 125 C, and
leakage at tt and 27 C only. The two crossing rows hold the cell to the same limits at fs, 1.62 V, -40 C and 125 C.
The assist row runs at all five corners, and the model rows run without mismatch at tt, ss and ff and -40, 27 and
125 C. The worst value of all runs is given.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range of all runs
     - State
   * - hold_snm
     - at least 250 mV at 1.8 V
     - 558 mV
     - ff, 125 C
     - 558 to 780 mV
     - met
   * - write_trip
     - at least 20 % of VDD
     - 28.6 %
     - ss, 1.62 V, -40 C
     - 28.6 to 63.9 %
     - met
   * - retention
     - 320
     - 7.7
     - 40.8
     - 149 to 498 mV
     - met
   * - leakage
     - 40
     - 0.5
     - 0.3
     - 13.3 to 21.3 pA
     - met
   * - cell_area
     - at most 15 um2
     - 11.45 um2
     - bounding box
     -
     - met
   * - crossing_fs_write
     - at least 20 % of VDD
     - 24.1 %
     - fs, 1.62 V, -40 C
     - 24.1 to 39.4 %
     - met
   * - crossing_fs_retention
     - at most 700 mV
     - 488.8 mV
     - fs, 1.62 V, 125 C
     - 320 to 489 mV
     - met
   * - assisted_write
     - at least 20 points of VDD
     - 31.5 points
     - sf, 1.62 V, 125 C
     - 31.5 to 70.6 points
     - met
   * - model_snm
     - at most 15 %
     - 1.4 %
     - ff, 125 C
     - 0.1 to 1.4 %
     - met
   * - model_trip
     - at most 15 %
     - 1.6 %
     - ff, 125 C
     - 0.6 to 1.6 %
     - met

The refined cell meets every row, the two crossing rows included. The all-minimum first sizing, in the sign-off run
of commit 63b1d6b, missed crossing_fs_write with 18.8 % and met crossing_fs_retention by 1.9 mV. The longer pull-ups
moved those two rows to 24.1 % and 488.8 mV, and leakage from 60.6 to 21.3 pA, for 0.6 um2 of area. Hold SNM and
write trip grew slightly, and assisted_write fell from 37.6 to 31.5 points, as the static trip that it starts from is
higher.

Run time
--------

The same run of commit 68773f8, on 8 cores shared by the whole run, gives the seconds of each simulation as the time between the first
and the last file that it wrote. The retention search runs ngspice 7 to 10 times for each sample, and the assist bench
runs four DC sweeps, so these two take most of the time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds each, mean
     - CPU minutes
   * - hold
     - 240
     - 1.1
     - 4.5
   * - write
     - 320
     - 1.3
     - 7.0
   * - retention
     - 320
     - 8.9
     - 47.3
   * - leakage
     - 40
     - 0.5
     - 0.4
   * - assist
     - 400
     - 3.8
     - 25.0
   * - model
     - 9
     - 5.2
     - 0.8

The planted faults took 9.0 minutes of wall time. tail_short_assist runs the assist row again and set that time. The
whole of ``.ci/run`` took 21 minutes 3 seconds and 107 CPU minutes. On 2 cores it would take about an hour, which is
over the 45 minutes that the first design review set for 2 cores. That figure is an estimate, as no run on 2 cores was
made.

The run of ``HOME= bash .ci/run`` on a clean clone of commit 6626116 added the column's benches and a fifth fault. The
offset bench ran 240 times at 8.0 s each, 32.0 CPU minutes, and the read bench 40 times at 2.9 s each, 1.9 CPU
minutes. The five faults took 24 minutes of wall time. Each ran its copy on one core, and read_stack_weak_assist and
tail_short_assist, which both run the assist row again, took 24 and 17 minutes. The whole of ``.ci/run`` took 41
minutes 30 seconds, which leaves 18 minutes of the hour on 8 cores and is far over the budget for 2 cores.

The assist bench needs its 1000 points. Run at 250 points by ``signoff sim signoff/sram10t.toml assist --at
points=250`` at commit 63b1d6b, it moved sample 14 at sf and -40 C by 2.9 points, as the coarse sweep passed the fold
of one direction and flipped 3 % of VDD late. At 1000, 2000 and 4000 points that sample gave 46.87, 46.88 and 46.88
points.

Planted faults
--------------

Each fault is a patch under tests/faults/ that the sign-off applies to a copy of the project, which then must fail the
check named. The cell itself is never changed to catch a fault.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch does
     - Must fail
     - Result in the run of commit 68773f8
   * - pullup_wide
     - MPR four times wider in the sizing, rebuilt into the netlists and the layout
     - write_trip
     - caught, 18.36 % of VDD at ss, 125 C, with 1 of 240 samples below 20 %
   * - pullup_wide_crossing
     - the same patch
     - crossing_fs_write
     - caught, 13.06 % of VDD at fs, 125 C, with 3 of 80 samples below 20 %
   * - tail_short_lvs
     - met1 from the VSS contact across MTL to its drain, so that TL is tied to VSS
     - lvs
     - caught, LVS finds no TL in the cell, and each LW port of the array short of 7 nfet gates
   * - tail_short_assist
     - the same patch
     - assisted_write
     - caught, a rise of 0 points in every sample, as the open tail no longer opens anything
   * - read_stack_weak_assist
     - MRS at W 0.42 um and L 1 um in the sizing, rebuilt into the netlists and the layouts
     - assisted_write
     - added with the column and caught in the run of commit 6626116, 0.70 points at sf, 125 C, with 2 of 400 samples
       below 20

The weak read stack was run against every row once, and assisted_write was the only row it failed, as "sram10t
column" lists in its section Planted fault.

On the all-minimum first sizing, in the run of commit 63b1d6b, pullup_wide gave 5.97 % with 55 of 240 samples below
20 %. The longer pull-up of the refined cell leaves the wide fault only just past the write_trip limit, so the entry
pullup_wide_crossing holds it at the fs crossing as well, where a cell is hardest to write.

Known limits
------------

With WL high and both bitlines at VDD, the latch leans on the pull-down and tail in series against the access
device. In the schematic run ``signoff sim signoff/sram10t.toml write --schematic --corner ff,ss --at temp=125`` at
commit f63702d, samples 18 and 30 of 40 at ff and 125 C lost their stored 1 in that condition before BL moved. The
write bench counts each such direction in write.early_flips and takes the trip of the other direction. No row holds
the cell in this condition. In the macro, WL rises together with WE, which drives both bitlines of every column, so
the cell then holds no data that the write does not replace.

In 8 of the 400 assist runs and 1 of the 320 write runs of the sign-off run of commit 68773f8, all at -40 C, ngspice
reached an operating point of one sweep only through its transient fallback, and the sign-off notes it. These are
samples 1, 17 and 25 at sf, 6, 9, 13 and 21 at ss, and 35 at tt in the assist row, and sample 35 at tt in write_trip.
The figures of those runs lie inside the range of the other samples of their corner. The all-minimum cell, in the run
of commit 63b1d6b, needed the fallback in 3 assist runs.

Antenna rules are not checked.
