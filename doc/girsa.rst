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
whose word line is high while its bitlines stay at VDD, as in the columns that a write does not select.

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
     - WL high and both tails on. The bitline on the side that holds 1 is bisected to 0.012 % of VDD for the lowest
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
