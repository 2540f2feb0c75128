GIRSA refinement
================

``girsa refine`` searches the widths and lengths of a cell for the smallest one that meets every cell row of the
specification with a margin. It starts from a sizing file, normally the first sizing that ``girsa start`` writes to
build/start.toml, and writes the committed sizing, design/sram10t.toml. The first line of that file gives the command
that wrote it, and its table ``margin`` gives, for each row, the margin that the search kept and the worst nominal
figure of the chosen sizing with its corner, temperature and supply.

The same command sizes the 6T reference cell sram6t_cell from a first sizing of ``girsa start --cell sram6t_cell``
and writes design/sram6t.toml, the default output for that cell.

Search space
------------

The devices are varied in symmetric pairs, each pair at one width and one length:

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - pull-up
     - MPL, MPR
   * - pull-down
     - MNL, MNR
   * - tail
     - MTL, MTR, in sram10t_cell only
   * - access
     - MAL, MAR

The read stack MRS and MRA keeps the sizes of the start. No cell row depends on it except the area, and the read row
belongs to the column. Every size is a whole number of 0.005 um steps between the limits that GIRSA accepts, 0.42 to
1.68 um of width and 0.15 to 1 um of length.

The search is the differential evolution of SciPy with integer variables, a fixed seed, and a fixed number of
generations. Its first population has as many members for each varied size as --population gives, spread normally
around the start with a standard deviation of a tenth of each size's range, and it holds the start itself. A pattern
search on the grid closes the search. From the best trial that meets every row, each round tries every size one step
up and one step down, moves to the best of these trials where it scores lower, and halves the step where none does.
The step starts at 8 grid steps, 40 nm, and the pattern search ends after --rounds rounds or when the step falls
below one grid step. The defaults are seed 1, a population of 3, 6 generations and 10 rounds, which make at most 168
trials of the evolution and 160 of the pattern search for the 10T cell.

Rows and margins
----------------

The rows are read from signoff/sram10t.toml and the limits that it includes: every row of sram10t_cell whose figure a
cell bench measures, with the corners, temperatures and supplies at which sign-off holds it. Trials are simulated
without mismatch, so the search keeps a margin between each nominal figure and its limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Margin kept
   * - hold_snm
     - at least 250 mV
     - 100 mV
   * - write_trip, crossing_fs_write
     - at least 20 % of VDD
     - 10 points of VDD
   * - retention, crossing_fs_retention
     - at most 700 mV
     - 160 mV
   * - leakage
     - at most 200 pA
     - 100 pA
   * - assisted_write, in sram10t_cell only
     - at least 20 points of VDD
     - 15 points of VDD
   * - open_tail, in sram10t_cell only
     - at least 10 us
     - 10 us
   * - read_stability, in sram6t_cell only
     - above 0 mV
     - 60 mV
   * - cell_area, in sram10t_cell only
     - at most 15 um2
     - none

The margins are about three standard deviations of the 40 mismatch samples of the all-minimum cell in the extracted
sign-off run of ``.ci/run`` on commit 63b1d6b, where the samples of one corner and temperature spread with a standard
deviation of up to 27 mV of hold SNM, 3.7 points of write trip, 43 mV of retention voltage and 4.2 points of assisted
write. Leakage keeps a factor of two, as the worst of its samples was 1.9 times their mean.

open_tail is the refinement's own row. It is the time for which an unselected cell holds a stored 0 while its left
tail is open, from the bench benches/open_tail.sp at ff, 1.98 V and 125 C, the corner where that 0 is lost fastest. Its
limit is the 10 us for which the row column_disturb holds WE, so that a column keeps its data with a tail held open
even without the tail pulse of the write driver. The bench stops at 50 us, and a cell that has not flipped by then is
given 50 us. read_stability is the read static noise margin of the 6T cell, the smaller lobe of the butterfly with WL
high and both bitlines held at VDD, from benches/sram6t_cell/read.sp at tt, ss, ff, sf and fs at -40 C and 125 C.

Trials
------

A trial writes its netlist into a run folder of its own under build/runs/refine and runs the cell's benches there
with batch ngspice, one thread for each run, in a pool of -j workers. The hold, write, leakage and assist benches are
DC runs, so wiring capacitance does not enter them. The open-tail bench is a transient and carries an estimate of the
wiring capacitance of Q, QB, TL and TR, taken from the extraction of the all-minimum cell. A trial's retention search
begins its descent at 0.9 V. The area of a sram10t_cell trial is the bounding box of the layout that the generator
draws for it, as sign-off measures it. The 6T cell has no generator yet, so its search minimises the sum of its gate
areas and it has no area row.

Each row of a trial runs only at the points where the search has found it worst so far. The start is measured at every
point of every row first, and each row begins at its worst point there. After each generation the best member of the
population is measured at every point, and each row's worst point there is added to that row's points.

A trial that meets every row with its margin scores its area. A trial that misses scores 1000 plus the sum of its
shortfalls, each in units of its row's margin, so that any trial that meets every row beats any that does not, and a
small miss beats a large one. A trial whose ngspice run fails, whose output cannot be read, whose layout the generator
refuses or that lacks a figure scores 1e6 and never counts as meeting a row.

After the last generation the trials that met every row are taken in order of score, at most six of them, and each is
measured at every point. The first that meets every row at every point is written. When none does, the command fails
with a message and writes nothing.

A progress line after each generation gives the trials and ngspice runs so far, and the best area with the row that
has the least margin left, or the row that the closest trial misses.

Results
-------

The committed sizings come from two runs outside CI on 8 cores, ``girsa refine --compare --start build/start.toml -j 6``
for sram10t_cell and ``girsa refine --start build/start6t.toml -j 2`` for sram6t_cell, both with the default budget,
on the code that became commit 68773f8. Both started from the all-minimum first sizing of ``girsa start``.

The figures below are the nominal worst of each row over its points, from the check of every point at the start and
at the end of the search. Sign-off holds the same rows on the extracted cell with mismatch, as listed in "sram10t bit
cell", section Results.

.. list-table::
   :header-rows: 1

   * - Row
     - First sizing
     - Refined sizing
     - Limit and margin kept
   * - hold_snm
     - 625 mV, ff 125 C
     - 649 mV, ff 125 C
     - 250 + 100 mV
   * - write_trip
     - 34.5 %, ss 125 C
     - 38.8 %, ss -40 C
     - 20 + 10 points
   * - retention
     - 359 mV, ss -40 C
     - 453 mV, ss -40 C
     - 700 - 160 mV
   * - leakage
     - 25.5 pA
     - 13.4 pA
     - 200 - 100 pA
   * - crossing_fs_write
     - 28.4 %, fs 125 C, misses its margin
     - 34.5 %, fs -40 C
     - 20 + 10 points
   * - crossing_fs_retention
     - 550 mV, fs 125 C, misses its margin
     - 375 mV, fs 125 C
     - 700 - 160 mV
   * - assisted_write
     - 50.9 points, ff 125 C
     - 44.1 points, ff 125 C
     - 20 + 15 points
   * - open_tail
     - 219 ns, misses its limit
     - 20.4 us
     - 10 + 10 us
   * - cell_area
     - 10.84 um2
     - 11.45 um2
     - 15 um2

The refined sram10t_cell has pull-ups of W 0.42 um and L 0.28 um, pull-downs and access devices of W 0.44 um and
L 0.15 um, and tails and read stack at W 0.42 um and L 0.15 um. The longer pull-up is what mends the fs crossing and
the open tail, as the study of the pull-up length in "Design review table" shows. open_tail is the row with the least
margin left, 0.39 us.

The search stopped on a plateau of the area. With the pull-downs and the access devices at W 0.42 um the cell is
11.385 um2, and a run outside CI at commit 68773f8 found that sizing within its margins for open_tail, write_trip and
crossing_fs_write at every point of those rows. Narrowing either pair alone leaves the bounding box as it is, so the
pattern search, which moves one pair at a time and takes only a move that lowers the area, does not reach it. The
other rows of that sizing were not run.

The refined sram6t_cell has pull-ups of W 0.42 um and L 0.175 um, pull-downs of W 0.42 um and L 0.15 um, and access
devices of W 0.445 um and L 0.15 um, with a gate area of 0.4065 um2. Its read stability is 180 mV at worst, at sf
and 125 C, and crossing_fs_write is the row with the least margin left, 30.2 % against the 30 % kept.

Start against a random sizing
-----------------------------

The 10T run above made the same search twice with the same seed and budget, once from the first sizing and once from a
random sizing of seed 1, whose area was 33.01 um2.

.. list-table::
   :header-rows: 1

   * - Start
     - Trials
     - ngspice runs
     - Runs to the first trial that meets every row
     - Runs to the best trial
     - Best area
   * - first sizing
     - 233
     - 5011
     - 246
     - 4457
     - 11.45 um2
   * - random sizing
     - 169
     - 3940
     - none
     - none
     - none

From the random sizing no trial met every row within the budget. The closest missed only the area, by 0.70 um2, and
the pattern search did not run, as it starts from a trial that meets every row. The search from the first sizing met
every row within its first population and spent the rest of its runs on 0.33 um2 of area.
