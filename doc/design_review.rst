Design review table
===================

Each finding of the first design review of "sram10t and GIRSA architecture", and each case of the second review,
has one row. A row names the part that carries the fix and the test or run that covers it. Where that part is not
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
     - The fault gets two entries: tail_short fails lvs, and tail_short_trip names write_trip and stays a listed miss.
       The cell is not changed to catch it. The write trip method makes no claim about a cell with an open tail.
     - Not built yet. The faults come with the planted fault patches.
   * - 2
     - The weak read stack fault (MRS at W 0.42 um, L 1 um) still meets read_swing.
     - high
     - read_stack_weak is run once against every row, with one entry for each row it fails, or the read_swing entry
       kept as a listed miss. Replica devices have their own sizing entries.
     - Not built yet. It needs sram10t_col16 and the macro.
   * - 3
     - While LW is low for a write, unselected cells of the column that store 0 hold it only on node capacitance.
     - medium
     - The write driver opens the tail in a self-timed pulse. The project's own row column_disturb holds the pattern test
       with WE held for 10 us at ff, 1.98 V and 125 C, with no bit lost.
     - The column_disturb row is in signoff/sram10t.toml and pending until the macro is drawn. The pull-up length study
       comes with the refinement.
   * - 4
     - A replica that discharges RBLR for as long as RE is high gives no sense window common to every corner.
     - medium
     - The column study chooses between a replica-timed SAE and a reference that stops at a fixed level.
     - Not built yet. It comes with the column.
   * - 5
     - Sense amplifier offset (about 64 mV worst of 40 samples at L 0.15 um) exceeds the 50 mV bitline difference.
     - medium
     - Input pair at L of at least 0.5 um. The project's own row sa_offset holds the offset of 40 mismatch samples at
       25 mV or less.
     - The sa_offset row is in signoff/sram10t.toml and pending until the sense amplifier is drawn.
   * - 6
     - The write trip prediction ignores body effect of the access device, whose source sits near 0.7 V.
     - high
     - The fit takes Vt against source-bulk voltage and output conductance, and each device is evaluated at its own
       terminal voltages.
     - Not built yet. It comes with the device fit and the prediction.
   * - 7
     - The fit tables are made only at the sizing's geometries and nowhere in CI.
     - high
     - The fit covers a fixed grid, ``make fit`` builds it, and prediction builds a missing table.
     - Not built yet. It comes with the device fit.
   * - 8
     - Model agreement on the schematic is never checked once a layout exists.
     - medium
     - CI runs ``girsa check-model`` on the schematic netlist at the nine corner and temperature points.
     - Not built yet. It comes with the prediction.
   * - 9
     - The CI budget was estimated from runs that load the kit through its combined library file.
     - high
     - The budget is kept as runs times measured seconds.
     - The sign-off run of ``.ci/run`` on commit 5c296cf measured the four cell rows at 28 CPU minutes, listed in
       "sram10t bit cell", section Run time. The pattern runs of the macro are not timed yet.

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
