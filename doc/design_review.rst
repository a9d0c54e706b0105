Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. Each finding below was
worked through by hand, with a concrete failing case, and the plan was fixed
before any circuit was drawn. The last column names the test or run that
covers the finding now. A run marked "outside CI" is a make target whose
result is recorded in the design notes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An sg13_hv inverter at VDD/2 switches in weak inversion, because the
       hv thresholds add to more than the supply. Its overshoot grows with
       ln(slope) and bends the resistive period by 1.5 to 4.6%.
     - high
     - An hv nmos pair against a ratiometric trip at 0.8 of AVDD, biased only
       when selected. Five clamp diodes up and three down for the new swing.
     - ``res_linearity`` and ``cap_linearity`` at ss_1p08V_m40C, the input
       stage's residual run (``make char-sense_residual``, outside CI),
       ``gain_drift``
   * - R2
     - The period equation used the falling half twice and left out the
       overshoot during the loop delay and the E pin's 0.2 pF. It was 1 to 6%
       off.
     - high
     - Exact two-half equation. The model integrates each half with the delay
       before the step.
     - ``model_agreement`` at every corner (the model bench)
   * - R3
     - Drivers sized for 60 pF leak 1.2 to 2.5 uA at ff, 125 C in power-down,
       over the 2 uA sleep limit, while at the edge D sees only about 4.6 pF.
     - high
     - D sized for about 5 pF, E below 200 Ohm, the pull-ups behind an hv
       pmos header that is off in power-down. Sleep budgeted per leaf.
     - ``sleep`` at ff_1p32V_125C, ``crosstalk`` with the parked drivers,
       the drive pair's bench (``make char-drive_pair``)
   * - R4
     - The mux was selected by en, so osc_out idled high in sleep and a
       glitch on D at release could start the loop in either state.
     - medium
     - The mux is selected by pick, a disabled comparator reads its node as
       low, osc_out is low in sleep, and start-up times the first rising edge.
     - ``wakeup`` (rows wakeup and startup); the logic bench's case with
       osc_out held high through a window (``logic_bench``)
   * - R5
     - An edge in the last 40 to 60 ns of the window is registered after the
       window closes, so a reference that counts it differs by one period.
     - medium
     - The reference passes the analog edges through the counter's own 20 ns
       sampling and latency. The logic bench adds edges at cycles 4999 to
       5001.
     - ``convert`` and ``sequence`` (reference in the count script and its
       tests); the counter's unit bench (``make counter-test``); the logic
       bench's edges at cycles 4999 to 5001 (``logic_bench``) and ``code``
   * - R6
     - The six-branch sequence at range ends takes 26 to 44 minutes of CPU,
       and outputs that toggle every cycle would force 5,000 analog time
       points a conversion.
     - medium
     - Outputs change only at done, the sequence uses the long-period ends and
       starts first, CPU is budgeted per edge.
     - CPU seconds printed by every bench and summed by CI, CI's total time
       in its log. The locked table lists the sequence and convert first, and
       signoff starts rows in that order
   * - R7
     - One 10 pF cap_cmim is 6,667 um², over the kit's largest MIM device
       (rule MIM.g).
     - medium
     - Cint is two 5 pF devices.
     - the Cint schematic and the row cint_value of its own configuration
       (``signoff/rcdc_cint.toml``), which runs DRC once Cint is drawn

Second review of the fixed plan
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - A 5 uA pair that integrates into its output node has a delay growing
       as one over the square root of the slope, which bends the resistive
       line by 0.34 to 0.64%.
     - high
     - A wideband hv preamp of gain about 5 ahead of an lv comparator stage,
       budgeted at 0.15% of residual on its own.
     - the input stage's residual run at ss_1p08V_m40C (outside CI),
       ``res_linearity`` at every corner
   * - R9
     - The period equation left out the 0.2 pF to the sense pin's own drive
       pin, the MIM corners and the header's share of the pull-up only.
     - high
     - C_couple and C_total from the pin order, both resistances and the MIM
       value characterised at each corner.
     - ``model_agreement`` at every corner (the model bench)
   * - R10
     - Each p+/n-well clamp diode is also a vertical pnp, so the top junction
       of the upper stack sees about 0.29 V, and the node-side well of the
       lower stack is forward biased by up to 0.24 V.
     - medium
     - Junction voltages judged with pnpMPA in the run, the clamp budgeted by
       node current, any junction above 0.22 V stated in the datasheet.
     - the clamp run at ff_1p32V_125C (``make char-clamp``, outside CI)
   * - R11
     - Off x = 0.5 the period is first order in V_T, so a slow vref spoils the
       first counted period at 8.2 kOhm. With nothing picked the mux gave
       osc_out high in sleep.
     - medium
     - vref settles within 20 ns, the wake-up bench releases at 5 pF, 50 pF
       and 8.2 kOhm, and the mux gives cmp = 1 with nothing picked.
     - ``wakeup`` at every corner, the gate's bench (``make char-gate``);
       ``resolution`` (stretch, an estimate with vref noise)

Found while planning
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 48 27 20

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - P1
     - 2 to 2.7 pF of pad and pin capacitance bends the capacitive period by
       0.8 to 1.15% of reading.
     - Cboost of 5 pF beside each capacitive sensor.
     - ``cap_linearity``; the residual without Cboost is recorded in the
       design notes
   * - P2
     - rsil and rppd have temperature coefficients of one sign, so no series
       pair of the two is zero TC.
     - rppd with a short rhigh section, the split set by the gain drift.
     - ``gain_drift``, the resistor's bench (``make char-rztc``)
   * - P3
     - At a trip of VDD/2 the node reaches -0.66 V and forward biases any
       n-type region on it.
     - The trip at 0.8 of AVDD keeps the node above -0.25 V.
     - the clamp run at ff_1p32V_125C (outside CI)

Cases from a third reading
--------------------------

These cases were found by reading the plan after the reviews. Each held for
the plan and is now covered as below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The sequence judged counts only against edges of the same osc_out, with
       equal sensors on like branches. A decoder that swaps two codes, or a
       dead branch that gives no edge at all, passed with an error of zero.
     - high
     - The sequence gives all six branches different values (50, 45, 40 pF
       and 64, 57, 50 kOhm), judges each counted period against its own
       branch's expected period, and fails a conversion with no period.
     - ``sequence``; the count script's tests
   * - S2
     - A one-count tolerance on n_periods hides a counter that counts edges
       instead of periods, which reads 3% low at 50 pF.
     - high
     - n_clocks must also match the clocks across exactly the reported number
       of periods, within one clock. A mismatch is a count error.
     - ``convert`` and ``sequence``; the count script's tests
   * - S3
     - No configuration judged the assembled core's layout or its extracted
       linearity and crosstalk, so a wrong wire between leaves could pass.
     - medium
     - An analog configuration of the whole drawn core, with DRC and LVS, and
       the three rows on its extracted netlist at every corner.
     - pending until the core is drawn (``extracted_core`` in the pending
       list)

Review of the first whole circuit
---------------------------------

The first whole schematic was reviewed by running its CI on a clean clone,
reading every leaf netlist and bench, running operating points and the input
stage's residual run at a crossing, and scoring the convergence failure over
perturbed runs of one failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Transients stopped with 'timestep too small' at an oscillator edge.
       One Newton attempt across a long step diverged, and ngspice 45
       retried from the non-finite iterate. The clamp named in the message
       was only the last device loaded.
     - high
     - An explicit maximum step on every whole-circuit transient, 1 ns where
       a period is measured and 2 ns where edges are counted.
     - ``make convergence`` (outside CI, six cases of 21 perturbed runs,
       results in the design notes); every bench of the CI run completes.
       The 50 pF point at ss still stops in 1 of 21 and is pending
   * - L2
     - The comparator's two-stage gain falls from 38.6 at ss, -40 C to 7.0 at
       ff_1p08V_125C, so its own residual is 0.281% there against 0.15%.
     - high
     - A constant-gm bias on the loads' rhigh (rcdc_bias). The two-stage
       gain is 25 to 32 at the three corners and both crossings.
     - ``sense_residual`` of ``signoff/rcdc_sense.toml`` on the schematic in
       CI (0.067 to 0.090%), which the bench's ``gain`` figure beside it
       explains; the crossings by ``scripts/run_deck.tcl``. The drawn
       comparator's extraction gives 0.033 to 0.113% in the same
       configuration
   * - L3
     - The clamp touches the substrate, so at ff, 125 C it draws 128 nA and
       one junction sees 0.47 V forward.
     - high
     - The lower stack is n+/p-well junctions in isolated p-wells, and the
       upper stack has the kit's smallest emitter.
     - ``make char-clamp`` at ff_1p32V_125C (outside CI), 0.138 V and 3.4 pA;
       ``make convergence`` again; pending as ``budget_clamp_current`` for
       the cold corners
   * - L4
     - The preamp tail has 0.1 V at ss, -40 C and carries 82% of its target.
     - medium
     - An hv tail of 40 um by 2 um, and the tails switched at their shared
       gate.
     - the sense bench prints ``tail_margin_v``: 0.069 V at ss_1p08V_m40C,
       0.066 to 0.074 V in six mismatch samples
   * - L5
     - The period script's swapped-edge test could not fail, because its duty
       list repeated over exactly the averaged periods.
     - medium
     - A five-entry duty list over six averaged periods. A falling-edge
       mutant now fails that test and four wake-up tests.
     - ``rising_edges_only`` in the period script's tests, with the mutant
       run recorded in the design notes
   * - L6
     - The gain drift used only the -40 and 125 C gains, so a bow gave
       0 ppm/C.
     - medium
     - The larger magnitude of the two half-range slopes, each against the
       gain at 27 C.
     - ``gain_drift``; ``drift_bowed`` and ``drift_hot_worst`` in the period
       script's tests
   * - L7
     - The count script's truncated-wave test failed only on a broken last
       line, never on a clean truncation.
     - low
     - A conversion whose waveform ends before its window closes is an error.
     - the clean truncation cases in the count script's tests
   * - L8
     - CI needed about 17,000 CPU seconds once every run completes.
     - high
     - Fewer periods and points from a per-row table, the later conversions
       of the sequence on a 10 us window and the sequence at a 2 ns step,
       the whole-circuit rows on a reduced extraction of the drawn leaves,
       CPU seconds summed in CI.
     - the CPU table in the design notes; CI prints each run's CPU seconds
       and their sum

A reviewer who had no part in the fixes then read the changed plan and ran
small DC decks of the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The kit's isolbox gives a false operating point when its p-well floats,
       and without it the lower stack keeps an n-well one junction from the
       substrate.
     - high
     - Built. The isolated wells are stand-ins from the kit's dantenna and
       isolbox cards and an npn of beta 2.75 at typical.
     - ``make char-clamp``, which prints each well's current balance at both
       ends of the swing. It balances at ff, and at tt and ss the wells carry
       femtoamperes below any workable gmin, so that case stays pending as
       ``budget_clamp_current``
   * - M2
     - No upper well can be fed from anything but the node.
     - medium
     - The upper stack budgeted by its effect. At ff_1p32V_125C it moves the
       64 kOhm period by -0.058% and the residual by +0.0008 points.
     - ``make char-clamp_effect`` (outside CI)
   * - M3
     - A tail that tracks rhigh flattens I·R, not gain, because gm/I falls
       1.7 times per stage from -40 to 125 C.
     - high
     - A constant-gm bias on the loads' rhigh, with its start-up.
     - ``sense_residual`` of ``signoff/rcdc_sense.toml``; the locked
       ``bias_startup`` row at every corner
   * - M4
     - rztc_drift at every corner cannot be met, because rhigh moves 25%
       against 10% for rppd.
     - high
     - The locked row holds at typical only, and the datasheet states the
       corner figures.
     - ``rztc_drift`` of ``signoff/rcdc_rztc.toml`` on the drawn leaf at
       typical; the crossings in the design notes
   * - M5
     - The CPU budget could not hold the rows at the first methods.
     - high
     - 12,000 CPU seconds for the whole sign-off, each bench's method set
       from a per-row table.
     - the CPU table in the design notes; CI's printed sum

Review of the logic around the counter
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A shorted or open resistive sensor and a shorted capacitive one all
       stop the oscillator and read 0 and 0, so the host cannot tell a bad
       sensor from no conversion.
     - medium
     - The sequencer reports a status with every result. No edges reads
       NO_EDGES and codes 6 and 7 read NO_CONVERSION, with zero counts.
     - ``logic_bench`` (open R, shorted C, osc_out stuck low and high, codes
       6 and 7)
   * - B2
     - A resistive sensor near a short runs the oscillator faster than the
       50 MHz clock can sample, and the counter reports a steady alias that
       looks valid (a 21 ns square read as 420 ns).
     - high
     - An edge divider clocked by osc_out counts every edge, and a mean
       period under 80 ns reads TOO_FAST.
     - ``logic_bench`` (the 21 ns square and the model with R1 at 300 Ohm);
       ``flow_setup`` times the divider as its own 2 ns clock
   * - B3
     - An open capacitive sensor oscillates on Cboost alone, at about 0.57
       of the 5 pF period, which would read as a small sensor.
     - medium
     - Per-branch period ranges checked without a divider, 1.11 times
       beyond the valid ends at the corners.
     - ``logic_bench`` (the model with C1 open); the planted fault
       range_branch_boundary

Review of the drawn leaves, the model and the logic
---------------------------------------------------

The landing that drew six leaves and added the model, the logic and the
datasheet was reviewed by running its CI on a clean clone with an empty
HOME, by reading every leaf netlist, the layout and extraction scripts and
the sign-off files with short runs at one corner, by reading the logic
with short Icarus runs, and by profiling the CPU of a whole-circuit run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - CI failed with every configuration passing, because the CPU report
       summed measured seconds against 12,000, and the same deck took 198
       and 293 CPU seconds at two machine loads with the same counts.
     - high
     - CI gates on ngspice's own counts, each iteration charged by the
       devices it loads and the matrix it factors, and the steps outside
       ngspice at their calibrated idle seconds. The seconds are printed
       and gate nothing.
     - the counted budget in ``.ci/run`` (``scripts/cpu_report.tcl`` and
       its tests in ``tests/cpu_report.test``)
   * - N2
     - The clamp's upper stack was forward biased up to 0.411 V at the top
       of the swing at ff_1p32V_125C, against 0.22 V a diode.
     - medium
     - The upper stack is six hv pmos, each with its gate and drain on its
       own n-well, which share the excess over AVDD equally in a slow DC
       sweep (0.180 V each at ff_1p32V_125C). The lower stack is three
       npn13G2, base on collector. The clamp is drawn and has its own
       configuration. Its DC sweep meets the row at ff_1p32V_125C (0.209 V,
       extracted) and gives no figure at tt and ss, where the simulator
       gives no physical voltage. In operation the row fails (C1).
     - ``clamp_forward`` in ``signoff/rcdc_clamp.toml`` (a DC sweep, met at
       ff, open at tt and ss); ``make char-clamp_lower`` and the creep
       record (``make char-creep``), outside CI
   * - N3
     - Whole-circuit figures were marked "extracted" where the sign-off says
       "met on the schematic".
     - medium
     - The datasheet and README call them schematic with the drawn leaves
       extracted. The core is drawn whole next.
     - the kind column of the datasheet; not built yet for the core's own
       configuration
   * - N4
     - The self-biased bias cell's start-up was shown only outside CI.
     - medium
     - A bench for the locked bias_startup row at every corner.
     - ``bias_startup`` in ``signoff/rcdc.toml``
   * - N5
     - vref followed DVDD through the divider switch's gate, about 0.07% of
       gain between DVDD at 1.08 and 1.32 V.
     - low
     - The switch takes its gate from an inverter on AVDD, so the ratio
       reads 0.800715 with DVDD at 1.08 V and at 1.32 V (AVDD 1.32 V, ss,
       -40 C). The datasheet gives the supply sensitivity with AVDD alone
       and with both supplies together.
     - ``make char-gate`` and its crossings, and ``make char-supply_leak``,
       both outside CI. No CI row moves DVDD apart from AVDD.
   * - N6
     - The model-moving fault reran cap_linearity at every corner (631 CPU
       seconds), and the model figure it moved was shown only by a hand run.
     - low
     - The fault vref_divider_past_switch is planted in rcdc_gate, which
       stays schematic. One entry is caught by the sleep row at
       ff_1p32V_125C. The other runs ``make model-trip``, whose trip_ratio
       (0.8000408 against the committed 0.8010867) ``make signoff`` prints
       from the fault's own log. cboost_to_ground is gone.
     - the two fault entries of ``signoff/rcdc.toml`` in CI, about 80 CPU
       seconds in all
   * - N7
     - The comparator's bench reached its operating point only through the
       transient fallback, which leaves the latch where it falls.
     - low
     - The bench sets itl1 to 500 and KLU in its deck and starts its sweep
       50 mV further out, so its operating point converges without the
       fallback.
     - ``sense_residual`` of ``signoff/rcdc_sense.toml``, whose log carries
       no fallback note
   * - N8
     - Extraction couplings make a drawn core dear with the default solver,
       while KLU stopped one convert and xtrtol was unscored.
     - high
     - ``make convergence`` scored KLU and xtrtol on the rebuilt clamp. KLU
       moved no period by 0.001% and saved 6 to 12% of the CPU, but stopped
       the power case once in 21, so it stays out. xtrtol in a deck does
       nothing while the sign-off's options set trtol, so no deck carries
       it. The power bench moved to trtol 1, which stopped 0 of 21. The
       drawn core's couplings are not built yet.
     - ``make convergence`` with each lever, outside CI (design notes); the
       counted budget in ``.ci/run``; not built yet for the drawn core
   * - N9
     - A request under power_down was dropped and the last result stayed
       valid, so the host could read C1's counts as R1's.
     - medium
     - Every request is taken and clears ready. One under power_down reads
       ABORTED without a release.
     - ``logic_bench`` (a request for R1 under power_down after C1 read OK)
   * - N10
     - With request held high, ready lasted one clock and status then read
       OK with zero counts.
     - medium
     - Status reads NO_CONVERSION from the moment a request is taken. The
       one-clock ready of a held request is documented.
     - ``logic_bench`` (request held high)
   * - N11
     - Windows under 32 cycles read NO_EDGES or TOO_FAST by the edge
       divider's history.
     - low
     - A least window of 500 cycles, below which a request reads
       NO_CONVERSION, and the divider held clear through power-down.
     - ``logic_bench`` (windows of 500, 499, 31 and 0 cycles, eight equal
       trains on the too-fast threshold, the divider at zero at every
       release)
   * - N12
     - The documents said "fewer than two edges" where three are needed,
       and the reset false path's comment gave a reason a short reset does
       not guarantee.
     - low
     - The documents say "fewer than three edges", and the constraint's
       comment gives the true reason (one divider bit crosses, through two
       flops).
     - ``logic_bench`` (windows with exactly two and three edges); the
       documents

A reviewer who had no part in the fixes then read the changed plan (the
core drawn whole with the gate and bias moved up, the coupling policy, the
counted budget, the clamp row, the vref budget and the bias row) and ran
two DC decks of one pnpMPA.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - No stack of p+/n-well or isolated p-well junctions holds 0.22 V a
       junction at ff_1p32V_125C, because each junction is also a bipolar
       into the substrate and passes 1/(1 + beta) of its current on.
     - high
     - The structure was chosen from that analysis. An upper stack of
       npn13G2 failed by its collectors' leak to the substrate (design
       notes). Six hv pmos go up, whose junctions see only the device
       voltage and carry a small part of the channel's current, and three
       npn13G2 go down, whose node-side emitter sits inside its own
       collector.
     - ``clamp_forward`` in ``signoff/rcdc_clamp.toml``, a DC sweep met at
       ff_1p32V_125C and open at tt and ss, where ``make char-clamp_lower``
       and ``make char-clamp`` stand in (outside CI); in operation see C1
   * - Q2
     - A budget on iterations and matrix size alone misses device cost, the
       steps outside ngspice were not counted, and a slower machine turns
       12,000 idle seconds into 125 minutes on 2 cores.
     - high
     - Each iteration is charged by the devices it loads by type and by the
       non-zeros it factors, the steps outside ngspice at their idle
       seconds, and the whole CI stands for at most 11,000 idle seconds.
     - the counted budget in ``.ci/run``; ``tests/cpu_report.test`` (a run
       whose devices double costs more at the same iteration count)
   * - Q3
     - Moving the gate and bias out of the core breaks the model bench's
       probes and the Cboost fault's patch.
     - medium
     - The model-moving fault is planted in the gate, which stays
       schematic. The probes move to labels when the core is drawn.
     - the planted fault vref_divider_past_switch; not built yet for the labelled probes
   * - Q4
     - The drawn clamp cannot carry its stand-in devices through Magic and
       netgen.
     - medium
     - The clamp is drawn from the kit's npn13G2 cell and Magic's hv pmos,
       which Magic extracts and netgen matches, so no stand-in is left. The
       whole circuit simulates the clamp's schematic, since the sign-off's
       extraction gives its npn a self-heating node that stopped runs.
     - the clamp's LVS and its row on the extracted netlist in
       ``signoff/rcdc_clamp.toml``

Found after the clamp was drawn
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - In operation the upper stack's inner n-wells lag the node's steps on
       their substrate capacitance, so the node-side pmos junction exceeds
       0.22 V at every corner.
     - high
     - None yet
     - pending (``clamp_forward``), no bench probes it
