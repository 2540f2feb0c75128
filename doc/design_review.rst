Design review table
===================

Each finding of the first design review of "sram10t and GIRSA architecture", each case of the second review and each
finding of the review of the bit cell has one row. A row names the part that carries the fix and the test or run that covers it. Where that part is not
built yet, the row says so, and the item stays on the pending list in signoff/pending until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A shorted MTL moves no binding row. Every row runs with LW high, so only LVS sees the short.
     - high
     - The fault tail_short gets two entries: tail_short_lvs fails lvs, and tail_short_assist fails the own row
       assisted_write of finding 10. The cell is not changed to catch it. The write trip method makes no claim about
       a cell with an open tail.
     - The faults run in the sign-off of ``.ci/run`` on commit 63b1d6b, as listed in "sram10t bit cell", section
       Planted faults.
   * - 2
     - The weak read stack fault (MRS at W 0.42 um, L 1 um) still meets read_swing.
     - high
     - read_stack_weak is run once against every row, with one entry for each row it fails, or the read_swing entry
       kept as a listed miss. The periphery has its own sizing file, which the patch leaves alone.
     - Run outside CI against every row on a patched copy of commit 6626116, as listed in "sram10t
       column", section Planted fault. read_swing still met its limit with 417.5 mV. Only assisted_write failed, with
       0.70 points in 2 of 400 samples, and the entry read_stack_weak_assist names it. The pattern rows of the macro
       are not built.
   * - 3
     - While LW is low for a write, unselected cells of the column that store 0 hold it only on node capacitance.
     - medium
     - The write driver opens the tail in a self-timed pulse. The project's own row column_disturb holds the pattern test
       with WE held for 10 us at ff, 1.98 V and 125 C, with no bit lost. The refinement holds a stored 0 with its
       tail open for at least twice that time at the same corner, so the cell keeps its data even without the pulse.
     - The pull-up length study below. The column_disturb row is in signoff/sram10t.toml and pending until the macro
       is drawn.
   * - 4
     - A replica that discharges RBLR for as long as RE is high gives no sense window common to every corner.
     - medium
     - The column uses a reference that stops at a fixed level. RBLR shares its charge with a capacitor emptied
       during precharge, and a reference column of 16 cells holding 1 gives RBLR the leakage of RBL in a read of 0.
     - The bench study_reference compared both schemes on the schematic column with 24 fF of wiring a bitline at tt,
       ss, ff, sf and fs, -40 C and 125 C, as listed in "sram10t column", section Reference study. The window common
       to every corner ran from 0.28 ns to beyond 58 ns with the fixed level, and from 0.17 to 1.01 ns with the
       replica. The reference generator is drawn with the macro.
   * - 5
     - Sense amplifier offset (about 64 mV worst of 40 samples at L 0.15 um) exceeds the 50 mV bitline difference.
     - medium
     - Input pair at L of at least 0.5 um. The project's own row sa_offset holds the offset of 40 mismatch samples at
       25 mV or less.
     - The input pair is W 1.68 um and L 1 um in two fingers a side, common-centroid with dummies. sa_offset runs the
       offset bench over 40 samples at tt, ss and ff, -40 C and 125 C, on the extracted amplifier, and met the limit
       with 21.00 mV at ff and 125 C, as listed in "sram10t column", section Results. The output reset devices, not
       the input pair, carried the largest share of the offset.
   * - 6
     - The write trip prediction ignores body effect of the access device, whose source sits near 0.7 V.
     - high
     - The fit takes Vt against source-bulk voltage and output conductance, and each device is evaluated at its own
       terminal voltages.
     - ``girsa check-model`` in ``.ci/run`` on commit 63b1d6b held the write trip of the schematic within 2.1 % at
       all nine points, and the model_trip row of the sign-off run of commit 63b1d6b within 2.1 % on the extracted
       cell, as listed in "GIRSA prediction", section Results.
   * - 7
     - The fit tables are made only at the sizing's geometries and nowhere in CI.
     - high
     - The fit covers a fixed grid, ``make fit`` builds it, and prediction builds a missing table.
     - ``make fit`` runs in every build of ``.ci/run``, and tests/test_predict.py holds that the prediction fits a
       missing table once and then reads it.
   * - 8
     - Model agreement on the schematic is never checked once a layout exists.
     - medium
     - CI runs ``girsa check-model`` on the schematic netlist at the nine corner and temperature points.
     - The run of ``.ci/run`` on commit 63b1d6b passed ``girsa check-model netlists/sram10t_cell.spice``, with the
       largest error 2.8 %, for hold SNM at ff and 125 C.
   * - 9
     - The CI budget was estimated from runs that load the kit through its combined library file.
     - high
     - The budget is kept as runs times measured seconds.
     - The run of ``.ci/run`` on commit 68773f8 took 107 CPU minutes, listed in "sram10t bit cell", section Run
       time. That is about an hour on 2 cores, over the 45 minutes set here, and the pattern runs of the macro are not
       timed yet. The retention search and the assist bench take most of it. The run of commit 6626116, with the
       column's benches and a fifth fault, took 41 minutes 30 seconds on 8 cores.

Second review
-------------

Each case below held for the architecture as written. None could be run on its own block, because the macro, the
column and the sense amplifier are not drawn yet. Where a case rests on the bit cell alone, a short study bench ran it
on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - No.
     - Case
     - Rule and row
     - Evidence and state
   * - 1
     - A write holds LW low for its whole column, and LW is also the tail of the read stack, so a read that overlaps a
       write, or follows a short WE while the tail pulse still runs, reads 0 for a stored 1.
     - Reads and writes must not overlap. The datasheet gives a minimum time from the rise of WE to the rise of RWL
       that covers the tail pulse at every corner. The own row turnaround reads a row at that interval after writing
       another.
     - The bench study_read_cut, run by ``signoff sim signoff/sram10t.toml study_read_cut --schematic --corner ss
       --at temp=125``, left RBL of a stored 1 at 0.19 V 1 ns after RWL with LW high, and at 1.58 V with LW low, on
       20 fF. Not built yet: the row is pending until the macro exists.
   * - 2
     - The late end of the sense window is proven only with a checkerboard and with no offset margin, while a read 0
       among seven 1s droops most.
     - The own rows droop and sense_margin read a 0 among seven 1s and the inverse at both ends of the window, and hold
       the bitline difference at 50 mV or more, twice the sa_offset limit.
     - The bench study_droop, run by ``signoff sim signoff/sram10t.toml study_droop --schematic --corner ff --at
       temp=125``, left a floating RBL of 10 fF at 1.9795 V after 10 ns with seven 1s and at 1.9797 V with four, so the
       droop is about 0.05 mV/ns with this sizing. The case holds for a late window end of microseconds. Not built
       yet: both rows are pending.
   * - 3
     - Nothing bounds the hold current of the macro, and a static reference could draw tens of microamps.
     - A static reference is switched off while RE is low. The own row idle_current holds the hold current of
       sram10t_macro at 5 uA or less at every corner and both temperature ends.
     - The leakage bench, run by ``signoff sim signoff/sram10t.toml leakage --schematic --samples 0 --corner tt,ss,ff
       --at temp=-40,125``, gave at most 15.7 nA for one cell, at ff and 125 C, so the 64 cells draw about 1.0 uA
       there. Not built yet: the row is pending.
   * - 4
     - A latch sense amplifier resets when SAE falls, so Q is valid only while SAE is high.
     - Q holds until the next rise of SAE, through a holding latch after each sense amplifier. The own row held_q
       samples Q after SAE has fallen and the next precharge has started.
     - Not built yet: the row is pending until the macro exists.

Review of the bit cell
----------------------

The review of the drawn cell ran its shortest benches at the PDK's skewed corners and fed hand-written inputs to the
measurements and to the sizing reader.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - No row can see a shorted tail, because every row runs with both tails on.
     - high
     - The own row assisted_write holds the rise of the write trip that the open tail gives, at least 20 points of
       VDD, over 40 samples at every corner, -40 C and 125 C.
     - The sign-off run of ``.ci/run`` on commit 63b1d6b met assisted_write with 37.6 points of VDD at worst, at sf
       and 125 C, over 400 samples from 37.6 to 77.9 points. The fault tail_short_assist fails the row with a rise of
       0 in every sample.
   * - 11
     - At fs and 1.62 V the cell's write trip fell to 18.3 % of VDD, and its retention voltage reached 698.1 mV.
     - high
     - The corners sf and fs at 1.62 V are in the sign-off configuration, with the own rows crossing_fs_write and
       crossing_fs_retention at the limits of write_trip and retention, 40 samples each at -40 C and 125 C. The
       refinement sizes against both.
     - The sign-off run of ``HOME= bash .ci/run`` on a clean clone of commit f63702d missed crossing_fs_write with
       18.8 % at fs and 125 C, 3 of 80 samples below 20 %, and met crossing_fs_retention with 698.1 mV. On the
       refined cell, the run on a clean clone of commit 68773f8 met both, with 24.1 % at fs and -40 C and 488.8 mV
       at fs and 125 C.
   * - 12
     - Garbled simulation output gave plausible figures and exit 0.
     - high
     - Every measurement checks its tables against the run's supply and sweep, as listed in "sram10t bit cell",
       section Checks on the simulator output. The retention search sweeps down before it bisects, the write bench is
       a DC sweep, and sizes are written exactly as drawn.
     - The probe cases below, the write bench comparison and the retention comparison.

Probe cases
~~~~~~~~~~~

Each input of the probe is now a case under tests/cases/ or a test that builds its input. The messages below are those
of the commands run on the cases at commit f63702d.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Input
     - Result now
     - Test
   * - hold, one sweep stopped at half the supply
     - exit 1, "right.txt: v(xdut.q) runs from 0 to 0.9 V, not from 0 to 1.8 V"
     - hold_half_sweep in tests/test_post.py
   * - hold, one sweep run at half the supply
     - exit 1, "right.txt ran at 0.9 V and left.txt at 1.8 V", or "right.txt: ran at 0.9 V, not at the bench's
       1.8 V" when the run's supply is given
     - hold_half_supply in tests/test_post.py
   * - leakage, every source current of the wrong sign
     - exit 1, "leak0.txt: the cell gives 24.5 pA back to its sources, so a current has the wrong sign"
     - leakage_wrong_sign in tests/test_post.py
   * - leakage, one state of the wrong sign
     - exit 1, the same message for leak1.txt
     - leakage_one_wrong_sign in tests/test_post.py
   * - write, both directions flipping before their bitline moves
     - exit 1, "both directions lost their value before the bitline moved, which no bistable cell does"
     - write_both_early in tests/test_post.py, and write_one_early for one direction, which gives early_flips = 1
       and the other direction's trip
   * - retention, a cell that loses its state between 0.5 and 0.9 V
     - 901.25 mV, the top of the band, in 6 ngspice runs
     - retention_window_cell.spice in tests/test_retention.py
   * - netlist, a width of 1000.005 um
     - exit 2, "MRS w = 1000.005 um is above 1.68 um, the largest size GIRSA accepts". Sizes within the range, such
       as 0.835 um, are printed as drawn.
     - sizing_too_wide and sizing_off_round in tests/test_netlist.py
   * - sizing, w = true
     - exit 2, "MRS w must be a number in um"
     - sizing_boolean_width
   * - sizing, a NaN or infinite size, a device entry that is not a table, a folder or a binary file
     - exit 2, "MRS w is nan, not a finite number", "MRS l is inf, not a finite number", "MRS needs a table of w and
       l in um", "device must be a table of the cell's devices", "a folder, not a sizing file", "not a text file"
     - sizing_nan_width, sizing_infinite_length, sizing_entry_not_table, sizing_device_not_table and sizing_binary
       in tests/test_netlist.py and tests/test_commands.py
   * - layout and netlist, an --out that is a file, or a folder at the output file's name
     - exit 2, "cannot write PATH/sram10t_cell.spice: Not a directory" or "Is a directory", and the same for the GDS
     - tests/test_commands.py

Write bench
~~~~~~~~~~~

The former write bench lowered the bitline in a 200 ns ramp. On the sizing of tests/cases/long_devices.toml, with every
length at 1 um, the bench of commit f3ff095 was run on the schematic at ss, 1.62 V and -40 C with its ramp set to 200 ns,
400 ns, 800 ns and 2 us, and its transient lengthened to match. The write trip on BL read 41.13, 42.57, 43.61 and 44.51 %. Doubling the ramp moved it by 1.44
points, far more than the 0.5 % that a static figure allows. The bench is now a DC sweep from the held state. On the
same sizing it reads 45.62 % in both directions, and tests/test_write_static.py holds it against bitline steps 1 % of
VDD either side of the trip, each held for 3 us. The cell keeps its value above and flips below in both directions.

Retention search
~~~~~~~~~~~~~~~~

The former search bisected between VDD and 20 mV and so assumed that the cell holds at every supply above its
answer. The new search steps down and bisects only inside the step where a lobe first closes. The former search was
run with ``signoff sim signoff/sram10t.toml retention -j 8`` at commit f3ff095 with the present sign-off
configuration, and the new one in the sign-off run of
``.ci/run`` on a clean clone of commit f63702d, both on the extracted cell over the 320 samples of the rows retention
and crossing_fs_retention. The two figures of each sample differ by -3.36 to 2.97 mV, within the resolution of either
search. Both give a worst of 520 mV at ss and 125 C and 698.125 mV at fs and 125 C, both for sample 15. The new
search takes 7 to 10 ngspice runs for each sample in place of 11, but steps through more supplies. Timed from the
files that each sample wrote, it spent 42.8 CPU minutes on the 320 samples, against 24.6 for the former search in its
own run.

A first version of the search drew each butterfly with 50 points. In the same 320 samples it gave figures up to
10.6 mV below the former search. For sample 8 at tt and 125 C it found both lobes open at 287.5 mV, where the former
search had found 291.2 mV closed. Single butterflies of that sample at 287.5 mV showed lobes of 0.03 mV and of less
than 0.01 mV with 50 points, and a closed lobe with 200 and with 1000 points, so the coarse curves drew a false lobe. The search now uses 200 points.

Pull-up length study
--------------------

Finding 3 is studied on the cell. The study varies the length of both pull-ups of the all-minimum cell of
tests/cases/layout_minimum.toml, with every other device at W 0.42 um and L 0.15 um. For each length the bench
benches/open_tail.sp holds a stored 0 with LW low, WL low and the bitlines at VDD, at ff, 1.98 V and 125 C, on the
schematic with the wiring capacitance estimated from the extraction of the all-minimum cell. It gives the time at
which Q and QB cross, and the time at which Q has risen 100 mV. The write bench gives the write trip at fs and 1.62 V,
where the cell is hardest to write, and the generator gives the area. The table comes from ``.venv/bin/python -m
girsa.open_tail --sizing tests/cases/layout_minimum.toml --out DIR -j 2``, run outside CI at commit 68773f8.

.. list-table::
   :header-rows: 1

   * - Pull-up L (um)
     - Flip (ns)
     - Q up 100 mV (ns)
     - Write trip, -40 C
     - Write trip, 125 C
     - Area (um2)
   * - 0.15
     - 218.6
     - 26.0
     - 28.76 %
     - 28.37 %
     - 10.842
   * - 0.25
     - 8075
     - 1097
     - 33.26 %
     - 33.77 %
     - 11.216
   * - 0.35
     - more than 50000
     - 11015
     - 34.66 %
     - 35.96 %
     - 11.778
   * - 0.5
     - more than 50000
     - 30491
     - 36.06 %
     - 38.26 %
     - 12.621
   * - 0.75
     - more than 50000
     - 36114
     - 37.56 %
     - 40.56 %
     - 14.025
   * - 1
     - more than 50000
     - 40547
     - 38.46 %
     - 41.96 %
     - 15.579

A time given as more than 50000 ns is the stop of the run, where the cell had not flipped. Almost all of the current
that charges Q is the off current of MPL, 15.4 nA at L 0.15 um and 0.36 nA at L 0.25 um, against about 74 pA through
MAL at every length. The longer pull-up also raises the write trip, as it fights the access device less, and it costs
area. tests/test_open_tail.py holds the 100 mV time of the all-minimum cell, 25.95 ns, against the charge of Q over
its leakage. That leakage is 15.5 nA into a source that holds Q at 0, and the capacitance of Q is 3.93 fF from a
small-signal run, which gives 25.3 ns.

The study decides that the refinement constrains the length. Its own row open_tail holds the flip time at ff,
1.98 V and 125 C at 20 us or more, twice the 10 us for which column_disturb holds WE. The refined cell has pull-ups of
L 0.28 um, and the refinement's check at every point gave it a flip time of 20.4 us, as listed in "GIRSA refinement",
section Results. The margin is nominal and does not cover mismatch. Over 40 mismatch samples of the committed
schematic at ff, 1.98 V and 125 C, run outside CI at commit 68773f8, the flip came after 8.5 us at the earliest, after
24.4 us in the median sample, and before 20 us in 17 samples. No sign-off row holds this time, so the column depends on
the tail pulse of the write driver, which column_disturb will hold.
