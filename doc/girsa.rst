GIRSA prediction
================

GIRSA predicts the figures of sram10t_cell from fitted device models, with no ngspice run, so that a sizing can be
judged in milliseconds to seconds. The fit runs ngspice once for every corner, and ``girsa check-model`` and the model
bench of the sign-off hold the prediction against ngspice.

Device model
------------

Each device is described by nine parameters, fitted for every kind, width, length, corner and temperature of the fit
grid. For an n-type device with its drain at or above its source, and with Ut the thermal voltage:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
   * - threshold
     - Vt = vt0 + gamma (sqrt(phi + Vsb) - sqrt(phi)) - eta Vds
   * - slope factor
     - m = n (1 + gamma / (2 sqrt(phi + Vsb))) / (1 + gamma / (2 sqrt(phi)))
   * - overdrive
     - Vov = 2 m Ut ln(1 + exp((Vgs - Vt) / (2 m Ut)))
   * - saturation current
     - Isat = k (W / L) Vov ^ alpha
   * - knee
     - Vk = kv Vov ^ (alpha / 2) + 2 Ut
   * - drain current
     - Id = Isat x (2 - x) (1 + lam Vds), with x = min(Vds / Vk, 1)

Above threshold this is the alpha-power law of Sakurai and Newton with body effect, drain-induced barrier lowering and
output conductance. Below threshold the smoothed overdrive gives a current that falls by a decade for every
ln(10) 2 m Ut / alpha of gate voltage, and the slope steepens under reverse body bias as the depletion charge does. A
p-type device uses the same expression with every voltage negated. Between grid points the parameters are
interpolated linearly in 1/W and 1/L.

Device fit
----------

``girsa fit``, run by ``make fit`` in every build, writes build/fit/CORNER.json for each corner of the sign-off
configuration. It fits nfet_01v8 and pfet_01v8 at -40, 27 and 125 C over widths of 0.42, 0.84 and 1.68 um and lengths
of 0.15, 0.25, 0.5 and 1 um. The models are included the way the sign-off's decks include them, file by file. One
ngspice deck for each corner, temperature and kind holds every geometry at source-bulk biases of 0, 0.3, 0.6 and
0.9 V, and sweeps the gate at 50 mV of drain voltage and a grid of 37 by 37 gate and drain voltages up to the corner's
supply. ``make fit`` refits when a table is missing, when the fit or the model changes, or when a corner's settings
change, and the prediction fits a missing table itself.

The parameters start from direct extractions, in this order:

* vt0 at each body bias by maximum-transconductance extrapolation, less half the drain voltage, and gamma and phi
  from those thresholds
* eta from the gate shift at a fixed subthreshold current between 50 mV and the full supply
* alpha and k from the log-log slope of the saturation current in strong inversion
* lam from the output conductance that DIBL leaves unexplained
* kv from the linear current at full gate voltage
* n from the steepest subthreshold slope

A least-squares refinement of at most 300 evaluations then fits all nine parameters to the relative error of the
drain current, (model - simulation) / (simulation + 1 nA). Running out of evaluations is an error. Below about 10 pA
the simulated current is set by the simulator's minimum conductance rather than by the device, so the tables do not
describe leakage at zero gate voltage.

First sizing
------------

``girsa start`` applies the read-stability and write-ability bounds of Kang and Leblebici, CMOS Digital Integrated
Circuits, section on SRAM, which appear as equations (1) and (2) of "Simulation of 8T SRAM Array for Low Power Sensor
Application", section 2.1. The printed equations there lack the factor Vtn of the original, which GIRSA keeps:

.. list-table::
   :header-rows: 1

   * - Bound
     - Expression
   * - read
     - (W/L)access / (W/L)pull-down <= 2 Vtn (VDD - 1.5 Vtn) / (VDD - 2 Vtn) ^ 2
   * - write
     - (W/L)pull-up / (W/L)access <= (mu_n / mu_p) 2 Vtn (VDD - 1.5 Vtn) / (VDD + Vtp) ^ 2

Each pull-down and its tail switch act in series as one device of 1 / (L/W of the pull-down + L/W of the tail). Vtn,
Vtp and the mobility ratio are those of minimum devices in the fit table of the chosen corner and temperature, tt and
27 C unless given. The access devices, pull-ups and read stack stay at the minimum size, and the pull-downs and tails
share the smallest width on the layout grid that meets the read bound. In this cell the read bound protects a cell
whose word line is high while its bitlines stay at VDD, as in the columns that a write does not select. For the 6T
reference cell, ``girsa start --cell sram6t_cell`` applies the same bounds to pull-downs without tails. ``girsa
refine`` starts from this sizing, as described in "GIRSA refinement".

Prediction
----------

``girsa predict`` reads a sizing, or the sizes of a netlist found by each device's terminals, and prints the figures
of the cell at one corner, temperature and supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Method
   * - hold.snm_mv
     - Each half of the latch is solved for its output at 201 input levels by a bisection on the current balance at
       the output, inside which a second bisection balances the pull-down against its tail switch. WL is low and the
       access device leaks to its bitline at VDD. The butterfly of the two curves is measured as the hold bench
       measures it.
   * - write.trip_pct
     - WL high and both tails on. The bitline on the side that holds 1 is bisected to 0.01 % of VDD for the lowest
       level at which the lobe of the stored value is still open. A cell that has lost its value with both bitlines
       at VDD is an error.
   * - retention.drv_mv
     - The supply steps down and is bisected as in the retention search, with the hold butterfly of the prediction.
   * - leakage.cell_pa
     - The current drawn from VDD and the three bitlines in the held state, read stack included, for the worse stored
       value.

The read stack is left out of the transfer curves, as its current is negligible there. Retention and leakage are
printed for guidance and are not held against ngspice.

Model check
-----------

``girsa check-model NETLIST`` predicts hold SNM and write trip for the netlist at tt, ss and ff, each at -40, 27 and
125 C and the corner's supply, runs the hold and write benches on the same netlist, and fails if a prediction differs
from its simulation by more than 15 % of the simulated value. CI runs it on netlists/sram10t_cell.spice. The model
bench of the sign-off, ``python3 -m girsa.model``, does the same for one corner and temperature on the extracted
netlist and prints model.snm_error_pct and model.trip_error_pct.

Results
-------

The figures below come from the run of ``HOME= bash .ci/run`` on a clean clone of commit 63b1d6b.

The fit's error is the rms of the relative current error over the grid points above 1 nA of one geometry. The cell's
own size, W 0.42 um and L 0.15 um, is among the hardest to fit, as the short nfet near threshold bends more than the
nine parameters can follow.

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet 0.42/0.15 at -40, 27, 125 C
     - pfet 0.42/0.15 at -40, 27, 125 C
     - Median of all geometries, nfet and pfet
   * - tt
     - 13.1, 9.9, 7.8 %
     - 7.2, 6.4, 5.1 %
     - 4.3 and 4.7 %
   * - ss
     - 13.3, 10.5, 7.6 %
     - 8.6, 7.3, 5.8 %
     - 4.0 and 4.5 %
   * - ff
     - 14.4, 11.5, 9.7 %
     - 6.8, 6.3, 4.9 %
     - 4.9 and 4.8 %
   * - sf
     - 12.5, 9.3, 7.3 %
     - 7.5, 6.4, 5.8 %
     - 4.0 and 4.8 %
   * - fs
     - 13.1, 9.6, 7.6 %
     - 7.0, 6.4, 4.7 %
     - 4.1 and 4.6 %

``girsa check-model netlists/sram10t_cell.spice`` gave, on the committed all-minimum cell:

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature
     - SNM predicted
     - SNM simulated
     - Error
     - Trip predicted
     - Trip simulated
     - Error
   * - tt
     - -40 C
     - 745.9 mV
     - 754.1 mV
     - 1.1 %
     - 41.01 %
     - 41.56 %
     - 1.3 %
   * - tt
     - 27 C
     - 712.7 mV
     - 723.5 mV
     - 1.5 %
     - 40.68 %
     - 41.36 %
     - 1.7 %
   * - tt
     - 125 C
     - 653.1 mV
     - 668.2 mV
     - 2.3 %
     - 40.37 %
     - 41.17 %
     - 1.9 %
   * - ss
     - -40 C
     - 709.7 mV
     - 713.9 mV
     - 0.6 %
     - 34.95 %
     - 35.26 %
     - 0.9 %
   * - ss
     - 27 C
     - 697.2 mV
     - 705.4 mV
     - 1.2 %
     - 34.60 %
     - 35.06 %
     - 1.3 %
   * - ss
     - 125 C
     - 646.5 mV
     - 656.8 mV
     - 1.6 %
     - 33.87 %
     - 34.46 %
     - 1.7 %
   * - ff
     - -40 C
     - 742.7 mV
     - 753.4 mV
     - 1.4 %
     - 46.41 %
     - 47.06 %
     - 1.4 %
   * - ff
     - 27 C
     - 699.7 mV
     - 714.3 mV
     - 2.0 %
     - 46.82 %
     - 47.56 %
     - 1.6 %
   * - ff
     - 125 C
     - 638.6 mV
     - 657.3 mV
     - 2.8 %
     - 48.04 %
     - 49.06 %
     - 2.1 %

The prediction runs lower than the simulation at every point, by 0.6 to 2.8 %. On the extracted cell, the sign-off
rows model_snm and model_trip of the same run gave the same errors at the same points, at most 2.8 % and 2.1 %, both
at ff and 125 C, since the wiring capacitance of the extraction does not move a DC figure.

The write trip search now uses the bisection that the retention search uses and reports the upper end of its last
interval, where it reported the middle before. ``girsa check-model netlists/sram10t_cell.spice``, run outside CI at
commit 9db3f8c, gave predicted trips 0.01 points higher at tt and -40 C, tt and 125 C, and ss and -40 C, and a trip
error of 0.8 % at ss and -40 C. Every other figure of the table was unchanged.

The same check on the sizing tests/cases/layout_random_53.toml, with unequal devices between the grid points, ran
outside CI at commit 63b1d6b and stayed within 0.0 to 1.4 % for hold SNM and 0.4 to 2.9 % for write trip.

On the refined cell, ``girsa check-model netlists/sram10t_cell.spice`` in the run of ``HOME= bash .ci/run`` on a clean
clone of commit 68773f8 stayed within 0.1 to 1.4 % for hold SNM and 0.6 to 1.6 % for write trip, both largest at ff
and 125 C. The rows model_snm and model_trip of its sign-off gave at most 1.4 % and 1.6 % on the extracted cell.
