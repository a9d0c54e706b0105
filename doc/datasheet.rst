RC-to-digital converter macro
=============================

Description
-----------

The macro converts one of three capacitive sensors (5 to 50 pF) or three
resistive sensors (8.2 to 64 kOhm) to the period of a swing-boosted
relaxation oscillator, in IHP SG13G2. A reciprocal counter in the logic
measures that period against a 50 MHz clock over a 100 us window, and a
sequencer around it powers the macro up for each conversion and reports a
status for a bad sensor. The period is linear in the sensor within 0.5% of
reading over each range. Between conversions the macro sleeps with every
branch parked low.

.. code-block:: text

    pins                 per branch (x6)                               shared
    cdrvK --+------------------------------ D <-[drive_pair]<- en_K, cmp
            | Csensor   Cboost 5p (capacitive branches)           |
    csnsK --+-- boosted node --[clamp]--[sense]-> cmp_K --> [mux6] -> cmp --+
            +--[rztc 20k]-- E <-[drive_pair]          ^          ^           |
    rdrvK --- E (resistive: sensor R from E to node,  vref     pick[5:0]   [outbuf] -> osc_out
    rsnsK --- node; Cint 2 x 5p from D to node)      [gate] <- pd, sel[2:0]

    host <-> [rcdc_logic: sequencer, counter] -> pd, sel[2:0];  osc_out -> counter

Each branch owns its boosted node, its comparator and its drive pair. When
the node is above the trip point the picked branch drives D high and E low.
The step on D couples through the timing capacitor and lifts the node, which
then decays through the timing resistor until it crosses the trip point and
the drivers swap. The period is close to

.. code-block:: text

    T = R C_total [ln(1 + a/x) + ln(1 + a/(1 - x))] + t_falling + t_rising
    a = C_couple / C_total,  x = 0.8

where C_couple is the capacitance that D drives onto the node and C_total
adds the pad, the neighbouring pin and the node's own capacitance. On a
capacitive branch R is the 20 kOhm timing resistor and the sensor sits in
both capacitances. On a resistive branch the sensor is R and a 10 pF Cint
couples D to the node.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 18 62

   * - Pin
     - Direction
     - Description
   * - avdd, avss
     - supply
     - analog supply
   * - dvdd
     - supply
     - supply of the output buffer, the logic's supply
   * - pd
     - input, DVDD
     - high for power-down
   * - sel2, sel1, sel0
     - input, DVDD
     - 0 to 2 pick C0 to C2, 3 to 5 pick R0 to R2, 6 and 7 pick nothing.
       Change only while pd is high.
   * - osc_out
     - output, DVDD
     - rises when the node rises through the trip point, low in power-down
   * - cdrv0 to cdrv2, csns0 to csns2
     - analog
     - capacitive sensor between its drive and sense pins
   * - rdrv0 to rdrv2, rsns0 to rsns2
     - analog
     - resistive sensor between its drive and sense pins

The sensor pins are ordered cdrv0 csns0 cdrv1 csns1 cdrv2 csns2 rdrv0 rsns0
rdrv1 rsns1 rdrv2 rsns2 avss, so that every sense pin sits between its own
drive pin and a drive pin that a parked driver holds low.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Parameter
     - Min
     - Max
     - Unit
   * - AVDD, DVDD
     - 1.08
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 125
     - C
   * - Capacitive sensor
     - 5
     - 50
     - pF
   * - Resistive sensor
     - 8.2
     - 64
     - kOhm
   * - Pad and trace capacitance a pin, to ground
     -
     - 4
     - pF
   * - Capacitance between neighbouring pins
     -
     - 0.2
     - pF
   * - Conversion clock
     -
     - 50
     - MHz

The benches hold 2 pF of pad and trace on every pin and 0.2 pF between
neighbours. The largest pad capacitance comes from the datasheet runs
described below.

Electrical characteristics
--------------------------

Each figure is from ``signoff run signoff/rcdc.toml`` within ``.ci/run`` on
a clean clone of commit 649baf3, on 2026-12-24, unless another run is named.
signoff labels a whole-circuit row "met on the schematic", since the core
is not drawn whole yet. "Leaves extracted" marks such a run, in which the
six drawn leaves are simulated from their reduced extraction, while the
clamp, gate, bias and output buffer are schematics and the wires between
leaves are estimated loads. "Schematic" marks a run
on schematics alone, "extracted" a drawn leaf's own row, and "model" a run
of the real-number model.

.. list-table::
   :header-rows: 1
   :widths: 32 12 14 14 14 14

   * - Characteristic
     - Limit
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_125C
     - Kind
   * - Capacitive linearity, worst residual of reading, 5 to 50 pF
     - 0.5%
     - 0.166%
     - 0.165%
     - 0.188%
     - schematic, leaves extracted
   * - The same, six mismatch samples
     - 0.5%
     - 0.164 to 0.173%
     -
     -
     - schematic, leaves extracted
   * - Resistive linearity, worst residual of reading, 8.2 to 64 kOhm
     - 0.5%
     - 0.265%
     - 0.315%
     - 0.218%
     - schematic, leaves extracted
   * - Crosstalk, period shift at 10 pF as both other capacitive branches
       go from open to 50 pF
     - 0.3%
     - 0.0004%
     - 0.0005%
     - 0.0003%
     - schematic, leaves extracted
   * - Conversion count error at 10 pF, 100 us
     - 1 count
     - 0 (111 periods, 4895 clocks)
     - 0 (95 periods, 4883 clocks)
     - 0 (129 periods, 4898 clocks)
     - schematic, leaves extracted
   * - Six-branch sequence, worst count error
     - 1 count
     - 0
     -
     -
     - schematic, leaves extracted
   * - Model against transistors, period at 10 pF
     - 0.5%
     - 0.023%
     - 0.019%
     - 0.002%
     - model, and schematic with leaves extracted
   * - Capacitive gain drift, larger half-range slope
     - 100 ppm/C (stretch)
     - 53.9 ppm/C
     -
     -
     - schematic, leaves extracted

Transfer function
-----------------

The period is a straight line in the sensor, with an offset that a later
production trim removes. The table gives the least-squares line of
cap_linearity and res_linearity at each corner (schematic with the leaves
extracted, same CI run).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Branch C1 and R1
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_125C
   * - Capacitive gain, ns/pF
     - 52.43
     - 58.43
     - 47.07
   * - Capacitive offset, ns
     - 357.6
     - 443.5
     - 288.5
   * - Resistive gain, ns/kOhm
     - 28.63
     - 31.31
     - 25.98
   * - Resistive offset, ns
     - 32.6
     - 51.6
     - 21.1

Every branch was measured at two points at typical (``make char-branches``,
schematic, two periods from e2). The capacitive branches give 52.390 ns/pF
with offsets of 348.0, 348.2 and 348.2 ns for C0, C1 and C2, and the
resistive branches 28.542 ns/kOhm with offsets of 23.8, 23.8 and 23.9 ns
for R0, R1 and R2. These runs are on schematics and two points, and their
offsets sit about 9 ns below the least-squares ones above. What
they show is that the three branches of a kind match within 0.4 ns of
offset and 0.001% of gain.

.. image:: figures/cap_linearity.png
   :alt: Period and residual against C1 at the three corners

.. image:: figures/res_linearity.png
   :alt: Period and residual against R1 at the three corners

Sensitivities
-------------

.. list-table::
   :header-rows: 1
   :widths: 52 20 28

   * - Sensitivity
     - Value
     - Run
   * - Period against AVDD at 10 pF, typical, DVDD at 1.2 V
     - -2.16%/V (-2.62%/V below 1.2 V, -1.69%/V above)
     - ``make char-supply_leak``, schematic
   * - Period against AVDD and DVDD moved together at 10 pF, typical
     - -2.15%/V (-2.62%/V below 1.2 V, -1.69%/V above)
     - ``make char-supply_leak``, schematic
   * - vref ratio as DVDD goes from 1.32 to 1.08 V, AVDD at 1.32 V,
       ss, -40 C
     - under 1e-6
     - ``char/gate.sp`` at ss_1p32V_m40C, schematic
   * - Period shift from a 10 MOhm leak across a 10 pF sensor
     - +0.19%
     - ``make char-supply_leak``, schematic
   * - Period shift from a 1 MOhm leak across a 10 pF sensor
     - +1.97%
     - ``make char-supply_leak``, schematic
   * - Capacitive residual with 4 pF of pad and trace a pin
     - 0.40% (tt), 0.44% (ff)
     - ``make char-pad_cap``, schematic
   * - Capacitive residual with 6 pF of pad and trace a pin
     - 0.71% (tt)
     - ``make char-pad_cap``, schematic
   * - Capacitive gain drift, -40 to 27 C
     - -33.7 ppm/C
     - gain_drift, schematic with the leaves extracted
   * - Capacitive gain drift, 27 to 125 C
     - +53.9 ppm/C
     - gain_drift, schematic with the leaves extracted
   * - Timing resistor drift, larger half-range slope, typical
     - 43.4 ppm/C
     - rztc_drift of the leaf's configuration, extracted
   * - The same with the resistors at their wcs and bcs corners
     - 60.8 and 64.8 ppm/C
     - ``make crossings``, schematic

The make targets above ran outside CI on the schematics of commit 5550fd3
and 0668397 (the crossings), and the supply and gate runs on those of
commit 9a1ed36 and afcd6dd, as the design notes record. The trip point is
a ratio of AVDD, so AVDD moves the period only through the loop delay, the
drivers and the on-resistance of the divider's power-down switch, whose
gate swings to AVDD. DVDD supplies only the output buffer and the inputs'
first inverters, so moving it with AVDD changes the slope by 0.005%/V, and
a hub chip that ties the two supplies sees the same sensitivity. A leak across a capacitive sensor
joins the node to D, which always sits on the far side of the trip point
from E, so it works against the timing resistor and lengthens both halves. The capacitive linearity holds with up to
4 pF of pad and trace on every pin, and misses at 6 pF. The resistive
branch's a is fixed, so pad capacitance adds to its offset and gain only.
The rhigh section of the timing resistor moves by 25% at the resistor
corners against 10% for rppd, so the resistor's own drift is held at
typical only. The oscillator's gain drift above includes the resistor's.

Power and sleep
---------------

.. list-table::
   :header-rows: 1
   :widths: 50 16 16 18

   * - Characteristic
     - Limit
     - Figure
     - Condition
   * - AVDD current, converting 10 pF
     - 200 uA
     - 73.7 uA
     - tt_1p20V_27C
   * - AVDD current in power-down
     - 2 uA
     - 0.542 uA
     - ff_1p32V_125C

Both figures are from the CI run above, schematic with the leaves extracted. In power-down every
enable is low, the comparators, the reference and the
drivers' header are off, and both ends of every branch sit low, so each node
settles to ground within 10 us.

Wake-up
-------

On release E rises at once, which is the first transition, and the node
crosses the trip point after about 0.7 of a settled period. From that first
rising edge of osc_out (e1) the loop is in its steady state. The counter
discards e1 to e2 and counts from e2.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 16 16

   * - Release (5 pF, 50 pF, 8.2 kOhm)
     - Limit
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_125C
   * - First counted period against the settled one
     - 0.5%
     - 0.0007, 0.0001, 0.0178%
     - 0.0013, 0.0000, 0.0254%
     - 0.0008, 0.0000, 0.0003%
   * - First edge after release, in settled periods
     - 1
     - 0.70, 0.64, 0.74
     - 0.72, 0.64, 0.78
     - 0.70, 0.64, 0.74

The figures are from the CI run above, schematic with the leaves extracted. The counter counts from
the second rising edge after release, so the reference must be within
0.01% of its final value by then. With the six sense cells as its load it
gets there 182 to 246 ns after release at the three corners and the four
supply and temperature crossings, while the second rising edge at
8.2 kOhm, the soonest, comes 400 to 526 ns after release. The least margin
is 190 ns, at ff_1p32V_125C (``make char-gate`` and ``char/second_edge.sp``
on commit afcd6dd, schematic). The comparators' self-biased bias is
within 5% of its current at most 279, 389 and 181 ns after a release or a
supply ramp at tt, ss and ff, and no case fails to start (bias_startup,
``signoff sim`` on the same commit, schematic).

Clamp
-----

Each boosted node has six hv pmos up to AVDD and three npn13G2 down to
AVSS. Each pmos has its gate and drain on its own n-well and leaks nothing
to the substrate. Each npn has its base on its collector, and the node sees
only the emitter of the last one, so nothing on the node touches the
substrate.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Rating at ff_1p32V_125C, a slow DC sweep of the clamp alone
       (``signoff run signoff/rcdc_clamp.toml`` in the CI run above,
       extracted)
     - Budget
     - Figure
   * - Node swing swept
     -
     - -0.25 to 2.4 V
   * - Largest forward voltage of any junction
     - 0.22 V
     - 0.209 V
   * - Forward voltage of each upper pmos at 2.4 V
     -
     - 0.180 V
   * - Node current at the bottom of the swing
     - 1 nA
     - 0.20 nA
   * - Node current at the top of the swing
     - 1 nA
     - 0.79 nA
   * - Clamp capacitance on the node
     - 60 fF
     - 3.08 fF
   * - Period shift at 64 kOhm from the clamps
       (``make char-clamp_effect`` on commit 069e295, schematic)
     - 0.1%
     - +0.0047%

In operation the node-side pmos of the upper stack exceeds the 0.22 V
budget at every corner, because the inner n-wells, held by their
capacitance to the substrate, lag the node's steps, so each step falls on
that pmos's junction. The swept and forced figures here hold only for a
node that moves slowly.

The node swings from about -0.21 to 2.32 V at an AVDD of 1.32 V. The clamp
holds the node within this swing and is not ESD protection, so the sensor
pins need the pad ring's own. At typical and slow corners the npn carries
femtoamperes and less, below what the simulator resolves in a sweep, so the
signed-off row gives no figure there. A DC check that forces the lower
stack's inner nodes and balances the devices' own currents
(``make char-clamp_lower`` on commit 3e72367, schematic) gives 0.171 V at
tt_1p20V_27C and 0.125 V at ss_1p08V_m40C on the node-side npn, and the DC
sweep of ``make char-clamp`` gives each upper pmos 0.162 and 0.145 V there.
At the top of the swing the last npn's emitter-base junction stands 2.4 V
in reverse, beyond the 1.6 V of the kit model's operating range.

Model
-----

The real-number model (``rtl/model/rcdc_model.sv``) has the macro's
digital interface, ``pd``, ``sel[2:0]`` and ``osc_out``, and runs in Icarus
and Verilator. Each half period is the node's exponential towards the
driven end of its resistor, the loop delay after the trip point, and the
swap in which D's step moves the node by a·AVDD. The loop delay of each
half is interpolated in the log of the node's slope between two
characterised points.

The parameters come at run time from a text file of ``name value`` lines in
SI units, named by ``+model_params=PATH``. The model bench writes one for
each corner from block simulations of that corner (the trip ratio, the
loop delays at two slopes, the driver resistances, the timing resistor,
C_couple and C_total of a capacitive and a resistive branch, and the node's
leakage), and ``make model-params`` writes the typical one,
``rtl/model/tt_1p20V_27C.params``, which the logic bench reads. The sensors
are set by ``+sensor0=`` to ``+sensor5=`` (C0 to C2 in farads, R0 to R2 in
ohms) or by the task ``set_sensor(index, value)``.

.. code-block:: text

    iverilog -g2012 -o bench.vvp rtl/model/rcdc_model.sv my_bench.sv
    vvp bench.vvp +model_params=rtl/model/tt_1p20V_27C.params +sensor1=10e-12

The model agrees with the transistors within 0.058% at 10 pF at the three
corners. Away from 10 pF, at typical, it reads 50 pF within -0.010% and
64 kOhm within +0.048%, but 8.2 kOhm 0.43% short (the model bench's
reference deck run outside CI on commit 71c10d8), because the loop delay
flattens above the slopes it is characterised at. Its first edge after
release comes about 15 ns early, because the gate's level shifters are not
modelled, and the counter discards that edge. A shorted resistive sensor
oscillates in the model at about 16 ns, where the circuit stops.

The resolution at 10 pF in 100 us is estimated at 1.60 fF rms
(stretch limit 2 fF) from the model with the counter's quantization and a
trip point noise from ``.noise`` of the comparator, vref and the timing
resistor, drawn afresh each half period. Quantization alone is about
1.4 fF. This is an estimate, since ngspice has no periodic noise analysis.

Logic
-----

rcdc_logic holds the reciprocal counter and the sequencer. The host
requests a conversion with a branch code, and the sequencer sets sel while pd
is high, releases pd for one window of window_cycles clocks (5000 for the
100 us conversion, the default use), raises it again at done, and holds at
least 10 us of sleep before the next release. The counter discards the
first period after release and counts whole periods and clocks from the
second edge.

The host raises request and holds it until busy rises. Every request is
taken, power_down or not, so ready falls on the next clock and the old
result is gone. A request under power_down reads ABORTED without a release.
Status reads NO_CONVERSION while busy. A request still high when ready
rises starts the next conversion at once, so ready then lasts one clock.
The least window is 500 cycles (10 us), which holds the third edge of the
slowest valid sensor (50 pF at ss) by cycle 447. A shorter window reads
NO_CONVERSION without a release.

.. list-table::
   :header-rows: 1
   :widths: 28 14 58

   * - Port of rcdc_logic
     - Direction
     - Description
   * - clk, rst_n
     - input
     - 50 MHz conversion clock, asynchronous reset active low
   * - request, branch[2:0]
     - input
     - start a conversion of the sel code branch when idle, held until
       busy rises
   * - power_down
     - input
     - the host's power-down, which ends a window early and makes a
       request read ABORTED
   * - window_cycles[12:0]
     - input
     - window length in clocks, at least 500, and 5000 for 100 us
   * - busy, ready
     - output
     - converting, and a result held until the clock after the next
       request
   * - status[2:0]
     - output
     - the result's status, below, and NO_CONVERSION while busy
   * - n_periods[15:0], n_clocks[15:0]
     - output
     - the counts, zero unless status is OK
   * - osc_out
     - input
     - from the macro
   * - pd, sel[2:0]
     - output
     - to the macro

.. list-table::
   :header-rows: 1
   :widths: 10 24 66

   * - Status
     - Name
     - Meaning
   * - 0
     - OK
     - mean period inside the branch's range
   * - 1
     - NO_EDGES
     - fewer than three edges in the window, so no whole period
   * - 2
     - TOO_FAST
     - mean period under 80 ns
   * - 3
     - OUT_OF_RANGE
     - mean period outside 470 to 3840 ns (capacitive) or 200 to 2340 ns
       (resistive)
   * - 4
     - NO_CONVERSION
     - no result (code 6 or 7, a window under 500 cycles, a conversion
       under way, or reset)
   * - 5
     - ABORTED
     - power_down before the window ended, or at the request

A bad sensor reads as a status, never as a plausible value. No edges
means a shorted or open resistive sensor or a shorted capacitive one. Too
fast means a resistive sensor near a short, whose oscillator runs faster
than the clock can sample, found by an edge divider clocked by osc_out and
held clear through power-down, so that each window counts from zero. Out
of range means a mean period outside the branch's range, which an open
capacitive sensor gives. Codes 6 and 7 read as no conversion.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Logic figure
     - Limit
     - Value
   * - Count error with the model at 5, 10 and 50 pF
     - 1 count
     - 0 counts
   * - Logic bench failures (38 cases, 518 checks)
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0
   * - Worst setup slack, slow and fast, 5% derate
     - 0 ns
     - 1.059 ns
   * - Worst hold slack, slow and fast, 5% derate
     - 0 ns
     - 0.123 ns
   * - Detailed-routing violations
     - 0
     - 0

The first three figures are from ``signoff sim signoff/rcdc.toml logic
--corner tt_1p20V_27C`` (model) and the flow's from ``make flow`` (routed
logic), both on commit 5541042. The flow is the kit's stock OpenROAD flow
at 50 MHz on ihp-sg13g2 (``flow/flow.tcl``). The rst_n input has no
synchroniser inside the block, so the host releases it from a register on
clk while pd is high.

Layout
------

The six leaves of the core (the comparator, the mux, the drive pair, the
timing resistor, Cint and Cboost) are drawn and pass DRC and LVS in their
own configurations, and so does the clamp, whose row fails in operation
at every corner (see the clamp's section). The gate, bias and output buffer
are not drawn yet.

.. image:: figures/leaves.png
   :alt: The six drawn leaves

Departures from the usual form
------------------------------

The usual swing-boosted oscillator trips at VDD/2 with an inverter, times
with a plain resistor and protects its node with a few diodes. This macro
departs from that in four places.

- Trip at 0.8 of AVDD. The node may face only sg13_hv gates, whose
  thresholds add to more than the supply, so an hv inverter at VDD/2
  switches in weak inversion and its overshoot bends the period by 1.5 to
  4.6%. An hv nmos pair against a resistor ratio of 0.8 stays in moderate
  inversion at the slow cold corner, and the ratio cancels AVDD and the
  thresholds.
- Cboost. Pad and trace capacitance make a = C/(C + C_p) fall at small C,
  which bends the capacitive line to a worst residual of 0.8 to 1.15%. A
  5 pF MIM capacitor beside each capacitive sensor, driven by the same D,
  lifts the smallest C_couple to 10 pF and brings the residual under 0.2%,
  at the cost of offset.
- rppd with rhigh. The kit's rsil has +3100 ppm/K and rppd's body
  +170 ppm/K, so no series pair of the two cancels. The timing resistor is
  rppd with a short rhigh section of -2300 ppm/K, split so that the whole
  oscillator drifts least.
- Six clamp devices up. The node swings a·AVDD above AVDD, more than 1 V,
  so six hv pmos share it upward in a slow sweep, where three would each
  see about 0.36 V. In operation the node-side one still exceeds 0.22 V
  (see the clamp's section).
