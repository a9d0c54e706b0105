Design notes
============

Each design failure met while building the converter is kept here with its
cause and its fix. Figures name the run that made them.

Clamp stack at ff, 125 C
------------------------

The first clamp was built of the kit's dpantenna diodes, with a dpantenna of
each well's size standing in for the well's junction to the substrate. Its
run with a pnpMPA beside each diode gave a node current of 47 nA at the
bottom of the swing against a budget of 1 nA, and six junctions above 0.22 V
forward (the worst 0.34 V) at ff_1p32V_125C. The kit's p+/n-well diode
model is made for reverse bias only. In the whole circuit about a third of
the linearity transients stopped with 'timestep too small' at a clamp diode,
which was first taken for the clamp's fault. It was not, as the section on
convergence below shows: the message names the last device that ngspice
loaded.

Each junction is now the kit's pnpMPA, emitter as anode, base as cathode and
collector on the substrate, which is the device that the layout holds. The
vertical pnp is then in every run, and its base-collector junction is the
well's junction to the substrate. The clamp run (``make char-clamp``, a DC
sweep of the node from -0.25 V to 2.4 V at ff_1p32V_125C) now gives 128 nA at
-0.25 V and 24 nA at 2.4 V, a largest forward junction of 0.47 V (the
node-side junction of the upper stack), six junctions above 0.22 V, and 28 fF
on the node. The upper stack's wells leak to the substrate through their
pnps, and that current is fed from the node through the junctions nearest
it. The lower stack's node-side well is forward biased to the substrate by
0.25 V at the bottom of the swing. Fix, not yet simulated: an n+ diode in an
isolated p-well as the node-side element, so that nothing on the node touches
the substrate. Both budgets stay unmet and are listed in the pending file.

Timing resistor curvature
-------------------------

With the rppd and rhigh split set for zero temperature coefficient end to end,
the -40 to 27 C half was -50.5 ppm/K, because both films have a positive
second-order coefficient. The split (rhigh 1.82 um of 2 um width, about 6.7% of
the resistance) now makes the two halves equal and opposite: -41 and +43 ppm/K
at typical (``make char-rztc``). The gain-drift bench sets the final split.

Input stage delay against slope
-------------------------------

With only the hv preamp and a mirror stage, the input stage's own share of the
resistive residual was 0.175% at ss_1p08V_m40C, over its budget of 0.15%. The
mirror stage's output node integrates, so its delay grows as the input slope
falls. A second resistive lv gain stage ahead of it brought the share to
0.067%. Raising that stage's loads from 80 to 160 kOhm then fixed typical but
moved ss to 0.110%, because the slower pole adds delay that depends on the
curvature of the exponential. Smaller devices in the second and third stages
(1 um by 0.3 um) and a 120 kOhm preamp load give 0.056% at ss and 0.044% at
typical (``make char-sense_residual``). At ff_1p32V_125C the share is 0.190%,
with delays that bend the same way in both halves. The cause is not found yet.

Sleep leakage of the loop cells
-------------------------------

At ff_1p32V_125C an off lv nmos mirror of 0.5 um length leaked about 50 nA, so
a sense cell drew 73 nA in power-down. An hv nmos mirror brought it to 25 nA.
The drive pairs drew 78 nA each through lv footers gated by en and a 288 um
header. hv footers and a 240 um header give 44.6 nA. The mux leaked 135 nA
until the devices that are off in sleep got 0.3 um pmos, which keeps its
delay at 0.84 ns at ss (``make loop-char``).

vref settling
-------------

The first divider of rhigh drew 10 to 30 uA across the corners, because of
rhigh's -2300 ppm/K, and settled in 67 ns at ss. rppd units of 17.4 kOhm draw
13 to 20 uA. With the stated load of 150 fF vref settles to 0.1% in 11 to
14 ns, but with the six real sense cells it takes 25 to 61 ns
(``make char-gate``). In sleep each pair's shared source rests near
AVDD less a threshold and is pulled down by a tail current that waits on
nbias, whose 1.2 pF of mirror gates settle in 110 to 145 ns. That kicks vref
by about 2 mV for 100 ns. The 20 ns budget is not met yet and stands in the
pending list. The wakeup row judges what this does to the first counted
period.

Output buffer rising edge
-------------------------

The level shifter's cross-coupled pmos of 0.5 um by 0.9 um pulled up too
weakly, and osc_out rose 8.4 ns after cmp at ss. Pmos of 1 um by 0.45 um and
4 um pull-downs give 3.8 ns (``make char-outbuf``).

Counter outputs after reset
---------------------------

A reset that starts low at time zero makes no edge, so the counter's registers
stayed unknown in Icarus. The reset is now pulsed, in the unit bench and in
the cosimulation wrapper.

Convergence of the whole circuit
--------------------------------

Whole-circuit transients stopped with 'timestep too small' at an oscillator
edge, in about one run in eight, and at ss_1p08V_m40C in most of them. Each
stop is one Newton attempt across a long time step at an edge, whose iterates
reach kilovolts within 15 iterations and then Inf. ngspice 45 retries the step
from that iterate, because its OSDI devices (every SG13G2 MOS, rppd and
rhigh) take their voltages from the last iterate and a rejected step does not
restore the last accepted solution. Every smaller retry then fails as well.
The message named an idle branch's clamp only because its junctions were the
last devices loaded, and with the clamps removed it named the gate's pd_n.
Options that change the steps (gmin, itl4, abstol, vntol, trtol, trapezoidal
integration, cshunt, larger clamp junctions) moved the stops from one run to
another, and a 0.01 fF change of a load does the same, so a single run that
passes proves nothing.

The fix is an explicit maximum step on every whole-circuit transient: 1 ns
where a period is measured (linearity, crosstalk, wake-up, drift) and on the
sequence, 2 ns on convert and power, and 10 ns in sleep, which has no edge.
Before the change, 11 runs each with the output load at 50 fF + k·0.01 fF
(k = -5 to 5) gave these stops: the 50 pF point of cap_linearity at
ss_1p08V_m40C 11 of 11 at 2 ns and 0 of 11 at 1 ns, and convert at
ss_1p08V_m40C to 40 us 10 of 11 at 20 ns and 0 of 11 at 2 ns. The sequence
at 2 ns then stopped 5.9 us into its 50 pF conversion at typical, so it runs
at 1 ns.

``make convergence`` runs each case with k = -10 to 10, one run folder each,
and counts the stops. The 8.2 kOhm case was added when that point of
res_linearity stopped at typical with trtol at its default.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner
     - Maximum step
     - Options
     - Stopped
   * - 50 pF point of cap_linearity
     - ss_1p08V_m40C
     - 1 ns
     - trtol=1
     - 0 of 21
   * - the same
     - ss_1p08V_m40C
     - 1 ns
     - trtol=7, as the capacitive benches run
     - 0 of 21
   * - convert to 40 us
     - ss_1p08V_m40C
     - 2 ns
     - trtol=1 (ngspice's own with the counter)
     - 0 of 21
   * - the same
     - ss_1p08V_m40C
     - 2 ns
     - reltol=1e-3
     - 10 of 15
   * - 8.2 kOhm point of res_linearity
     - tt_1p20V_27C
     - 1 ns
     - trtol=1
     - 0 of 21
   * - the same
     - tt_1p20V_27C
     - 1 ns
     - trtol=7
     - 1 of 17

Unless the table says otherwise the options are those of the sign-off, with
reltol at 1e-4. With the sign-off's options the three cases gave 0 of 63
stopped, in 16,423 CPU seconds (``make convergence``, read back with
``tclsh scripts/convergence.tcl -report``). The options are kept where these
runs show that they matter. reltol stays at 1e-4, because at 1e-3 convert
stopped in 10 of 15 runs, and the 8.2 kOhm point of res_linearity once at
typical. trtol=1 stays for the project,
because the resistive edges stopped without it, while the capacitive benches
(cap_linearity, crosstalk, gain_drift, power) set the default of 7 in their
decks to save CPU. The power bench runs at 2 ns with trtol at 7, a pairing
that no case of the target scores yet. rshunt (1 TOhm from every node) stays, because it brought
the Newton iterations from about 13 to 5 a time point. gmin at 10 pS, itl4,
and the looser abstol and vntol date from before the step was capped, and no
run has yet shown whether they still matter.

Measures in the sequence bench
------------------------------

The first sequence run read the same counts for all six conversions. Control
vectors named periods and clocks hid the nodes of the same names, so every
measure after the first failed and kept its old value. The control vectors
now have other names, each measure is preset to -1 and checked, and the count
script's expected-period check flagged the repeated counts as five failed
conversions before the cause was found.

Recorded runs outside CI
------------------------

These runs are make targets, too long or too special for CI. Each figure is
from the schematic.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Figure
     - Budget
   * - input stage's own residual, ideal exponentials of 8.2 to 64 kOhm
       (``make char-sense_residual``)
     - ss_1p08V_m40C
     - 0.056%
     - at most 0.15%
   * - the same
     - ff_1p32V_125C
     - 0.190%
     - (budget set at ss only)
   * - clamp, largest junction forward voltage, pnpMPA junctions
       (``make char-clamp``)
     - ff_1p32V_125C
     - 0.467 V, six junctions above 0.22 V
     - at most 0.22 V, to be stated in the datasheet
   * - clamp node current over the swing
     - ff_1p32V_125C
     - 128 nA at -0.25 V, 24 nA at the top
     - below 1 nA
   * - clamp capacitance on the node
     - ff_1p32V_125C
     - 28 fF
     - below 60 fF
   * - convergence, three cases in 21 load variants each
       (``make convergence``)
     - ss_1p08V_m40C and tt_1p20V_27C
     - see the table in the section on convergence
     - no run stopping
   * - capacitive residual on the eight points of the first bench against
       the five of cap_linearity (``make char-cap_points``)
     - tt_1p20V_27C
     - 0.1519% on eight points, 0.1486% on five
     - method check

Counter outputs in the cosimulation
-----------------------------------

The first whole-circuit conversion at typical counted exactly (113 periods and
4915 clocks against the same reference), but ngspice reported 'time reversal
in Icarus Shim' at done. Icarus had already processed the clock edge at done
when ngspice rejected the analog step across it. Neither a clock that comes
in as an input event nor count outputs left digital cured it, because any
output event at done sets a time point that ngspice may still reject. The
cosimulation wrapper now writes n_periods and n_clocks to a file in the run
folder at each done, and its output vector stays still. A pulse source of
1.23 us, as in ``char/cosim_demo.sp``, then gave 79 periods and 4859 clocks
with this build, one clock more than the internal clock gave. The next
section gives the cause.

Counter clock in the whole-circuit benches
------------------------------------------

The count script and the comments of the benches took the counter's clock to
rise first at 10 ns, as the wrapper's own clock does. The XSPICE oscillator
of the whole-circuit benches was set with ``init_phase=180`` and rose first
at 20 ns, so the reference sampled the analog edges 10 ns off the counter's
clock. On a pulse-source deck wired through the benches' include, this read
4859 clocks against a reference of 4858, one count. ``init_phase=0`` puts the
first rising edge at 10 ns, and convert at typical now reads 0 counts, where
the CI run of commit b84a7ae read 1. The external-clock demo now ends its window at 101.0102 us, as the
internal clock does.

An adc_bridge reports a crossing at the first analog time point after it, so
every deck that the count script judges needs the small maximum step of the
counting runs. On a pulse deck with no maximum step an edge reached the
counter 9.5 ns late and cost a clock.

Period script tests
-------------------

The swapped-edge test of the period script could not fail. Its six-entry
duty list repeated over exactly the six averaged periods, so falling edges
gave the same mean as rising ones, and a copy of the script that took
falling crossings passed it. A five-entry duty list fixes this. Run once on
that mutant copy, the rewritten test failed (0.933 us for 1 us), and so did
four of the wake-up tests, while the old test had passed.

The gain drift took only the -40 and 125 C gains, so a bow was hidden (gains
of 20.1, 20.0 and 20.1 ns/pF gave 0 ppm/C). It now reports the larger
magnitude of the two half-range slopes, each against the gain at 27 C, and
fails without the three temperatures.

In the CI run named in the section on simulation time, the gain drift's
halves are -24.8 and +65.0 ppm/C at typical, where the end-to-end figure of
the first bench had read 28.2 ppm/C.

The count script's truncated-wave test failed only because its last line
was broken. A conversion whose waveform ends before its window closes is now
an error, and the tests hold a clean truncation.

Runs that judge the runs
------------------------

The convergence target reads the sign-off's options as each run starts, so
an edit of them while it ran mixed two sets of options in one count (every
stop then fell in the runs at reltol 1e-3). The target now fails any run
whose options differ from the sign-off's.

The first CPU report counted every run.log below the sign-off's folder,
and a planted fault's copy of the run keeps signoff's own log under that
name, with no CPU line, so the report failed CI with a sum short of one run.
It now counts only a run.log that sits beside its run.sp.

Simulation time of the whole circuit
------------------------------------

The whole circuit has about 430 MOS devices in PSP103, 48 vertical pnps and
the kit's poly resistors, 2730 equations in all. One Newton iteration costs
about 3.6 ms, nearly all of it in device evaluation, so the cost follows the
time points. With the step capped, a run costs about 6.5 CPU seconds a
simulated microsecond at 1 ns, plus 7 to 10 CPU seconds an oscillator period
for the short steps around its two edges. The digital clock of the counter
adds nothing (a 10 us conversion took 116 CPU seconds with the counter and
115 without it). Unless a figure of this section names CI, it is from a run
outside CI with ``signoff sim`` or ``scripts/run_deck.tcl``, at typical
unless another corner is named, and the linearity comparisons are from the
same waveforms of runs that kept eleven to sixteen edges a point.

In the CI run of commit b84a7ae the sign-off took about 14,700 CPU seconds,
with the sequence and five ss runs stopped early, and it would have needed
about 17,000 once every run completed. The whole sign-off must stay within
12,000 CPU seconds, so each bench's method was set from the cost above.

.. list-table::
   :header-rows: 1
   :widths: 16 44 18 22

   * - Row
     - Bench and method
     - Runs
     - CPU seconds in CI
   * - sequence
     - six conversions, 100 us at 50 pF and then five 10 us windows, each
       after 10 us of sleep, 1 ns maximum step
     - tt
     - 1427
   * - convert
     - 100 us at 10 pF, 2 ns
     - tt, ss, ff
     - 982, 904, 1033
   * - cap_linearity and its mismatch row
     - five points to three edges each (e2 to e3), 1 ns, trtol 7
     - tt, ss, ff, six samples at tt
     - 190, 210, 203; samples 192 to 204; 1786 in all
   * - res_linearity
     - eight points to five edges each (e4 to e5), 1 ns
     - tt, ss, ff
     - 450, 445, 452
   * - crosstalk
     - 10 pF with both loads, five edges each (e4 to e5), 1 ns, trtol 7
     - tt, ss, ff
     - 80, 91, 85
   * - wakeup and startup
     - three releases to six edges each (reference e4 to e6), 1 ns
     - tt, ss, ff
     - 236, 257, 237
   * - sleep
     - 20 us in power-down, 10 ns
     - ff, and the planted fault at ff
     - 15, 11
   * - power
     - four periods at 10 pF, 2 ns, trtol 7
     - tt
     - 58
   * - gain_drift
     - 5 and 50 pF at -40, 27 and 125 C, four edges each, 1 ns, trtol 7
     - tt
     - 320
   * - all
     -
     -
     - 8866

The CPU seconds are those that ``scripts/cpu_report.tcl`` summed after the
sign-off in ``.ci/run`` on a clean clone of commit d47b015, on 2026-12-23,
whose CI took 1641 s on 8 cores. The corners are listed as tt, ss, ff.

Each change was judged on the same waveforms where it could be.

- Fewer periods. The oscillator settles within the first counted period at
  typical and slow corners (0.003% from e2 to e9 at 10 pF, 4 ppm at 50 pF at
  ss_1p08V_m40C), but at ff_1p32V_125C the period still creeps up by 0.05%
  over the first twelve periods. Against the mean of e3 to e9, the first
  counted period (e2 to e3) moved the capacitive worst residual by +0.0008
  points at typical and +0.013 at ff (0.1245 and 0.1842% against 0.1237 and
  0.1710% on the seven points to 40 pF), so the capacitive figure is read a
  little high at ff. The resistive period from e4 to e5 moved its figure by
  -0.0025 points at ff (0.2572 against 0.2597%), where e2 to e3 would have
  moved it by -0.023 and was not taken. The wake-up reference from e4 to e6
  reads lower at ff than one from e12 on (0.067% against 0.085% at 5 pF and
  0.048% against 0.074% at 8.2 kOhm, on the linearity waveforms of that
  corner).
- Runs end at their edges. Each period-measuring run pauses at the time by
  which the typical corner has its edges and goes on in steps of 5% until
  they are in (``benches/include/until_edges.spice``), where a fixed margin
  of 25% for the slow corner was spent at every corner before.
- Fewer points. The capacitive line is fitted on 5, 10, 15, 30 and 50 pF in
  place of eight points. On the same eight waveforms at typical
  (``make char-cap_points``) the five points gave 0.1486% against 0.1519%,
  -0.0033 points, with the worst point at 5 pF in both. The resistive line
  keeps its eight points.
- Step control. The capacitive benches leave trtol at ngspice's default of
  7, which moved the 10 pF period by +0.005% and cut its CPU by 17% in an
  8 us run at typical, and moved the power figure by -0.02%. The resistive
  runs keep trtol=1 (see the convergence table), and ngspice sets it for
  the runs with the counter. reltol at 1e-3 cut the CPU by a further
  quarter but stopped convert, so reltol stays at 1e-4.
- The sequence's later conversions use the counter's short window of 500
  cycles. A 2 ns maximum step stopped its 50 pF conversion at 5.9 us at
  typical, so the sequence runs at 1 ns.
