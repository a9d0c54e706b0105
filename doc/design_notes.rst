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
0.25 V at the bottom of the swing.

The lower stack is now three n+/p-well junctions. The node's n+ and the next
one each sit in an isolated p-well whose deep n-well is on AVDD, and the
AVSS end is n+ in the substrate, so no n-well is left in the stack and
nothing on the node touches the substrate. The kit's isolbox could not
simulate it: with its p-well on 1 GOhm (a 4 um box at ff, 125 C) it settled
at -9.15 V with 9.1 nA into the supply, and at 4 mV once its three leakage
diodes of emission coefficient 30 to 100 were taken out. The isolated wells
are therefore stand-ins inside the leaf's netlist: the kit's dantenna cards
for n+/p-well, the isolbox's cards for p-well to deep n-well and deep n-well
to substrate, and a vertical npn whose beta is pnpMPA's 1.10 times 2.5 for
the ratio of electron to hole diffusivity, 2.75 at typical and about 6.8 at
ff, 125 C. The dantenna card's soft breakdown steps its reverse current by
four decades at -3nVt (15 fA to 0.4 nA at 125 C), which stopped the clamp's
DC sweeps or hung them with rshunt at 1 TOhm, so the stand-ins leave out
every breakdown term, far beyond the cell's 2.7 V.

The upper stack keeps its five pnpMPA, now at the kit's smallest emitter of
0.3 um by 0.68 um, where 1 um square gave 23.5 nA at the top of the swing
and 18.8 fF. At ff_1p32V_125C (``make char-clamp``) the lower stack's largest
forward junction is 0.138 V, its node current 3.4 pA, the whole clamp puts
1.19 fF on the node, and the node current at the top of the swing is
0.98 nA, nearly all from the upper stack, whose node-side junction is 0.41 V
forward. Each lower well balances to 2e-4 of its junction currents at both
ends. At ten times the beta the lower stack still holds (0.203 V and
0.19 nA), and at a hundred times it fails (0.283 V and 18.4 nA). At tt and ss
the wells carry femtoamperes, below any gmin that converges, so their
balance reads about 1 and the lower junction voltages there (0.26 V and
0.43 V) follow gmin. That case stays in the pending list.

The upper stack is budgeted by its effect. res_linearity at ff_1p32V_125C
with and without the clamps (the two decks of ``make char-clamp_effect``, the same leaf
netlists) gave 1672.759 ns against 1673.733 ns at 64 kOhm, a shift of
-0.058% against 0.1%, and a residual of 0.15303% against 0.15222%, +0.0008
points against 0.02. The shift is larger than the DC leakage explains,
probably the upper wells' collector capacitance charging through the forward
junctions after release, which was not checked.
On commit 29cc3f8, with res_linearity on six points, the same pair gave
the same 64 kOhm periods and residuals of 0.14878% against 0.14803%, and
``make char-clamp`` gave the same ff figures as above.

Clamp rebuilt for 0.22 V a junction
-----------------------------------

The first clamp's upper stack reached 0.411 V on its node-side junction at
ff_1p32V_125C, because each p+/n-well junction is also a vertical pnp into
the substrate and passes only 1/(1 + beta) of its current to the next one
(design review, Q1). The rebuilt clamp is six hv pmos up to AVDD and three
npn13G2 down to AVSS.

.. list-table::
   :header-rows: 1

   * - Stack
     - Devices
     - Why
   * - upper, node to AVDD
     - M1 to M6, sg13_hv_pmos, w 1 um, l 4 um, gate and drain on the
       device's own n-well
     - alike and in series, so each takes a sixth of the node's excess over
       AVDD in a slow DC sweep (not in operation, see 'Clamp junctions in
       operation'); a junction current only through the channel, so no gain
       into the substrate and no collector leakage through the stack
   * - lower, AVSS up to the node
     - Q1 to Q3, npn13G2, base on collector, selft=0 in the schematic
     - the emitter on the node sits in the base, inside the collector, so
       nothing on the node touches the substrate

The upper stack was first built of npn13G2, base on collector, as the
review suggested. It failed for two reasons the review did not foresee.
Each collector leaks to the substrate (85 pA at ff, 125 C in the kit's
model, about 150 times the junction's saturation current), and that leak
is fed from the node through every junction between it and the node. The
node-side junction therefore sits at nVt·ln((N - 1)·leak/Is) whatever the
node does above about 0.6 V, and more junctions make it worse: with five
up it was 0.229 V at a node of only 1.0 V, with 0.42 nA drawn from the
node all the while. And the node-side npn's collector is on the node, so at
the bottom of the swing it is forward biased to the substrate by 0.25 V and
drew 120 nA at -0.25 V. A hv pmos switch on the node (gate on AVSS, body on
its drain) removed the second fault but not the first (0.234 V at a node of
1.075 V, 0.48 nA). The pmos stack has neither fault. In the DC sweep its six
devices share the excess exactly (0.180 V each at 2.4 V, ff), M1's well stays
12 mV above the substrate at -0.25 V, and the chain draws 0.79 nA at 2.4 V
and almost nothing lower down. Its p+/n-well junctions are forward biased
only by the device voltage, and their current is a small part of the
channel's, so the unmodelled vertical pnp under them does not matter.

The lower stack's node-side npn takes about half of |node| + nVt·ln(leak/Is)
at the bottom of the swing, whatever the number of devices, because its
collector (lower2) goes negative and its leak from the substrate flows
through it: 0.209 V at -0.25 V at ff, where Q1 and Q2 take 0.0005 and
0.041 V. At the top of the swing Q3's emitter-base junction stands 2.40 V in
reverse (ff), beyond the kit model's vbe_max of 1.6 V. The model has no
emitter-base breakdown, so no run shows what that costs. It is an open item.

The bench (``benches/clamp.sp``, configuration ``signoff/rcdc_clamp.toml``)
sweeps the node from -0.25 to 2.4 V at 1.32 V, scaled with the supply, and
takes the largest forward voltage of every junction, the wells' and
collectors' junctions to the substrate included. It runs with gmin at 1e-30
and rshunt at 1e40 Ohm, and checks each point by the current balance at the
two lower inner nodes (from the npn's own terminal currents) and by the
spread of the six pmos voltages at the top. Converged points balance within
0.7%. Where either check fails the figure is withheld.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_125C
   * - largest forward junction, first clamp, schematic
       (``make char-clamp`` on 565d75a, gmin's voltages at tt and ss)
     - 0.363 V
     - 0.514 V
     - 0.411 V
   * - largest forward junction, rebuilt clamp, schematic
       (``signoff sim signoff/rcdc_clamp.toml clamp --schematic`` on 9b6ce3a)
     - withheld (upper 0.162 V each)
     - withheld (upper 0.143 to 0.145 V)
     - 0.209 V (Q3), upper 0.180 V each
   * - the same, extracted (``signoff run signoff/rcdc_clamp.toml`` on
       79d5a8b)
     - no operating point
     - withheld
     - 0.209 V
   * - node current, rebuilt clamp, schematic
     -
     -
     - 0.20 nA at -0.25 V, 0.79 nA at 2.4 V
   * - clamp capacitance on the node, schematic and extracted
     - 1.44 fF
     - 1.60 fF
     - 1.32 fF and 3.08 fF
   * - node current, first clamp, schematic (``make char-clamp`` on 565d75a)
     -
     -
     - 0.98 nA

At tt and ss the npn gives no physical DC solution. Its junctions carry
femtoamperes at 27 C and about 1e-20 A at -40 C, while the current
resolution left by its internal resistors (7 to 400 Ohm) is near 1e-17 A.
At -40 C the lower stack alone converged only with gmin at 1e-14, where
gmin sets its voltages. At 27 C it ran down to gmin 1e-30 but gave false
operating points below 1e-16. Over the whole swing the lower inner nodes
reached false operating points at both corners: at 27 C lower1 and lower2
sat near -0.25 V and the node drew up to 0.13 mA, with the inner nodes
balanced only to 9.5 to 100%, and at -40 C the balance was 8 to 10%. The sign-off's extraction writes the npn without selft=0,
and then the tt run finds no operating point at all. The hv pmos chain
alone converges at both corners once abstol is raised to 1e-17 A (1e-20 A
was enough at 27 C). At -40 C the
lower stack's physical voltages can only be estimated: with its leak
negligible the three junctions share |node|, and even leak-dominated the
node-side one stays near half of |node| + nVt·ln(leak/Is), below 0.15 V.
That estimate is not a simulation, and clamp_forward stays open at tt and
ss.

The kit's npn13G2 has a self-heating node. With selft=1 the DC sweeps at
27 C stopped at the first point for every gmin from 1e-30 to 1e-12, and with
selft=0 they ran. The clamp dissipates under a nanowatt, a temperature rise
of microkelvins, so the schematic sets selft=0.

DC sweeps of this cell were fragile in ngspice 45. Steps of 0.005 to
0.025 V stopped with 'timestep too small' where 0.05 V ran through, and
itl1 and itl2 at 1000 stopped where 500 ran, because ngspice carries each
point into the next and a diverged Newton attempt leaves the OSDI pmos at a
non-finite iterate. A pmos of l 8 um did not converge where 4 um did. An
operating point taken point by point also stopped at the first point.

The clamp is drawn by ``layout/rcdc_clamp.tcl`` as one row from AVSS to
AVDD (660 um²): the kit's npn13G2 cell read from sg13g2_pr.gds after
``gds readonly true``, each with a Metal1 loop joining base and collector,
then six hv pmos from Magic's generator, each in its own n-well with a tap
on its drain. The generator's guard ring drew pSD too close to the gate
(pSD.i), so the well and tap are drawn by the script. DRC and LVS pass, and
the clamp's row is judged on the sign-off's own extraction, because
``make extract-reduced`` knows MOS fingers and not the npn.

The whole circuit first simulated the clamp from that extraction too, whose
npn carries the kit's self-heating node, since signoff cannot give it
selft=0. On commit 1d5dd07, ``signoff sim signoff/rcdc.toml cap_linearity
sleep crosstalk --corner ff_1p32V_125C`` then stopped crosstalk at 0.61 us
and two of the six mismatch samples of cap_linearity with 'timestep too
small', each message naming branch 1's clamp. On a copy of the same tree
whose whole circuit takes the clamp's schematic (selft=0), the same command
with six samples ran crosstalk and all six samples of cap_linearity
(0.1876%, samples 0.184 to 0.198%), though one of six crosstalk samples,
which CI does not run, stopped at 2.39 us. The whole circuit therefore
simulates the clamp's schematic, and that item stays open.

The whole circuit with the rebuilt clamp, on the schematics of 9b6ce3a and
then with the clamp's extraction of 79d5a8b:

.. list-table::
   :header-rows: 1

   * - Run
     - Clamp
     - Figure
     - CPU seconds
   * - ``signoff sim signoff/rcdc.toml sleep --corner ff_1p32V_125C``
     - schematic, then extracted
     - 0.542 uA, 0.542 uA (0.544 uA before)
     - 28.3, 23.4
   * - ``signoff sim signoff/rcdc.toml power --corner tt_1p20V_27C``
     - schematic, then extracted
     - 73.706 uA, 73.707 uA
     - 100.6, 100.3
   * - ``signoff sim signoff/rcdc.toml cap_linearity --corner ff_1p32V_125C``
     - schematic
     - 0.188%, six mismatch samples 0.174 to 0.200%
     - 348.7, samples 333 to 353 each

``make char-clamp_effect`` on commit 069e295 (schematic, ff_1p32V_125C)
ran res_linearity with and without the clamps. The 64 kOhm period moved by
+0.0047% (1673.812 against 1673.733 ns), where the first clamp moved it by
-0.058%, and the residual stayed at 0.1478%.

Three designs of the clamp were tried against clamp_forward, each recorded
above. The npn13G2 upper stack failed at ff_1p32V_125C by its collectors'
leak (0.229 V at a node of 1.0 V). The same with a hv pmos switch on the
node failed the same way (0.234 V). The hv pmos upper stack with the npn13G2
lower stack meets the row at ff_1p32V_125C in the slow DC sweep, on the
schematic and on the extraction, and fails it in operation at every corner
(see 'Clamp junctions in operation'). At tt and ss the sweep gives no
figure, for the two faults of the simulation above: the sign-off's
extraction gives the npn its self-heating node, and the npn's currents
there lie below what the solver resolves. Two own DC checks stand in on the
schematic. ``make char-clamp`` gives the upper stack, which converges.
``make char-clamp_lower`` (``char/clamp_lower.sp``) forces lower1, lower2
and the node with sources, so that no floating node is solved across
femtoamperes, reads each npn's own terminal currents, which the model
computes from its junction voltages, and finds lower1 and lower2 where the
inner nodes balance by bisection and two steps of false position.

.. list-table::
   :header-rows: 1

   * - Corner, node at the bottom of the swing
     - Q1
     - Q2
     - Q3
     - Upper pmos, each
     - Balance
   * - tt_1p20V_27C, -0.227 V
     - 0.0037 V
     - 0.0527 V
     - 0.1709 V
     - 0.162 V
     - 1.7e-7
   * - ss_1p08V_m40C, -0.205 V
     - 0.0261 V
     - 0.0539 V
     - 0.1246 V
     - 0.143 to 0.145 V
     - 3.1e-10
   * - ff_1p32V_125C, -0.25 V
     - 0.0005 V
     - 0.0406 V
     - 0.2089 V
     - 0.180 V
     - 9.5e-5

The lower stack's columns come from ``make char-clamp_lower`` and the upper
column from ``make char-clamp``, both on commit 3e72367, schematic. Above
AVSS every lower junction is reverse. At ff the forced check gives the DC
sweep's inner voltages to 0.02 uV. With gmin at 1e-40, reltol at 1e-8 and
vntol at 1e-15 the tt and ss figures stayed the same to six digits. The
kit's npn with every terminal forced cycles under plain Newton for over
10,000 iterations, so the deck starts each point with gmin stepping. The
check also showed that the signed-off bench's current balance passed a
false point of the schematic at ss (1.2%, Q3 at 0.111 V), because its 1 fA
floor exceeded every current there. The floor is now 0.1 fA, about what
the solver resolves. With it the schematic runs at tt and ss are withheld
(balance 11%) and ff still passes (0.7%), while at 0.01 fA ff failed as
well. Q3's emitter-base junction standing 2.4 V in reverse at the
top of the swing is open as well.

Creep after release
~~~~~~~~~~~~~~~~~~~

``make char-creep`` records 5 pF on C1 and 64 kOhm on R1 from release to
the fortieth edge at ff_1p32V_125C, on the sign-off's netlists, and gives
each period against the one from e39 to e40. It ran once with the first
clamp (commit f35df11) and once with the rebuilt one (commit 069e295),
outside CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - 5 pF, first clamp
     - 5 pF, rebuilt clamp
     - 64 kOhm, first clamp
     - 64 kOhm, rebuilt clamp
   * - period from e39 to e40
     - 522.81 ns
     - 522.88 ns
     - 1683.02 ns
     - 1683.35 ns
   * - first counted period, e2 to e3
     - -0.0843%
     - -0.0006%
     - -0.1106%
     - -0.0011%
   * - wake-up bench's reference, e4 to e5
     - -0.0437%
     - -0.0008%
     - -0.0475%
     - +0.0000%
   * - largest departure of any period from e2 on
     - 0.0843%
     - 0.0010%
     - 0.1106%
     - 0.0011%

With the first clamp the period crept up over the first dozen periods, as
the upper wells charged after release, and the wake-up reference sat
0.044 to 0.048% below the settled period, just inside a tenth of the
wake-up limit (0.05%). With the rebuilt clamp no period departs from the
settled one by more than 0.0011%, and the reference sits within 0.0008% of
it, so the wake-up bench keeps its reference. The rebuilt run took 1,436
CPU seconds.

Clamp junctions in operation
----------------------------

The rebuilt clamp was judged only by slow DC sweeps of the clamp alone, and
the documents read that the six pmos share the node's excess over AVDD
equally, that each stays far from conduction, and that clamp_forward is met
at ff_1p32V_125C. None of that holds in operation. At each swap D's step
moves the node by a·AVDD, more than 1 V, within the driver's edge. In the
kit's extraction each inner n-well of the upper stack (upper1 to upper5)
has several times more capacitance to the substrate than across its pmos, so
the wells cannot follow and the step falls on M1, whose p+/n-well junction
(source on the node, drain, gate and well on upper1) conducts beyond
0.22 V until upper1 catches up. In sleep the wells drift back by leakage,
so every conversion starts over. A slow sweep lets each well settle on the
leakage divider, which is why the swept figures sit under the budget.

Runs of the whole macro on its board, with the six leaves and the clamp
from the kit's extraction, showed M1 beyond 0.22 V at all three corners,
with the lower stack within the budget. The clamp alone at ff_1p32V_125C,
driven by a trapezoid with the node's swing, showed M1 beyond 0.22 V on
the extraction and within the budget on the schematic or with the five
wells' capacitance to the substrate taken out. Those runs are not project
targets, so their figures are not kept here. The project's benches could
not show the fault, because the whole circuit simulates the clamp's
schematic, which has no well-to-substrate capacitance, and no bench probes
a junction in operation.

clamp_forward therefore stands in the pending list as unmet in operation
at every corner, no longer as a tool item, and the datasheet and README
label the swept and forced figures as DC. No fix is chosen yet.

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
typical (``make char-sense_residual``). At ff_1p32V_125C the share was 0.190%,
and 0.281% at ff_1p08V_125C.

The cause was the gain. With rhigh loads and a tail from an rppd, the
two-stage gain fell from 38.6 at ss_1p08V_m40C to 7.0 at ff_1p08V_125C,
because the loads lose 20% hot and gm/I in weak inversion falls 1.71 times a
stage from -40 to 125 C. A tail that merely tracked rhigh would flatten I·R,
not the gain. The bias is now a constant-gm cell, rcdc_bias, whose source
resistor is the same rhigh as the loads. It holds gm of its reference device
times that resistor near 0.85 over temperature and process, so each stage's
gain is a ratio of rhigh lengths. It has its own power-down from pd and a
start-up circuit. Each comparator's tails now share one gate, passed from
nbias and pulled to AVSS when the branch is disabled, in place of an enable
switch under each tail, and the first tail is an hv 40 um by 2 um device,
since its drain follows the node up to about 1.8 V. The two-stage gain is now
25 to 32, and the share of the residual 0.067 to 0.090%, at the three corners
and both supply and temperature crossings (``signoff run
signoff/rcdc_sense.toml`` and ``scripts/run_deck.tcl`` at the crossings). The
first tail's drain-source margin at ss_1p08V_m40C is 0.069 V, and 0.066 to
0.074 V in six mismatch samples.

- With ten self-biased copies at ss_1p08V_m40C the bench's operating point
  needed more than 100 iterations and fell back to ngspice's transient one.
  ``.options itl1=500`` in the deck fixed the nominal runs, and the gain
  sweep now starts from the high side, because its first point failed when
  it started below the trip. The mismatch samples still fall back (6 to 15
  warnings each), though each run completes with nbias at its normal value.
- One bias shared by the bench's copies raised the residual at ss cold from
  0.07% to 0.151%, because each copy's tail kicks nbias. The core loads nbias
  with one comparator at a time, so the bench gives each copy its own bias.
  That costs about 100 CPU seconds a corner against 58 before.
- A first start-up pull-down of lv 2 um by 0.5 um shut the start-up off too
  early, and the bias failed to reach its current in two cases at ss cold. An
  hv 8 um by 0.45 um one was too weak, and left the start node at 0.32 V at
  ss_1p32V_m40C with the start-up still injecting. The pull-down now matches
  the diode (hv 16 um by 2 um). ``make char-bias_startup`` gives no failure
  at five corners, with the bias within 5% of its current 174 to 389 ns after
  release, and reports 6 failures with the start-up device deleted.
- The bias takes pd from the DVDD domain into an hv inverter on AVDD, with
  no level shifter. With DVDD at 1.08 V and AVDD at 1.32 V that inverter's
  pmos sees 0.24 V. The start-up bench holds a copy in power-down at that
  split. At ff_1p32V_125C the copy with its three tails draws 51.5 nA against
  44.6 nA with pd at AVDD, and the two are equal within 1 pA at typical and
  ss (``make char-bias_startup``). The 7 nA is small against the 2 uA sleep
  limit, so pd stays unshifted here.
- The mismatch samples' residual reads 0.89 to 2.17%, because each resistance
  point of the bench is a separate copy with its own offset. The locked row
  is judged without samples.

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
by about 2 mV for 100 ns. With the constant-gm bias and the tails switched
at their gates, vref settles in 129, 162 and 74 ns at tt, ss and ff
(``make char-gate``), slower than the 25 to 61 ns before, and the cause was
not traced in this change. The 20 ns budget is not met and stands in the
pending list with that figure. The counter counts whole periods from its
second edge, so the first counted period starts at least a period after
release, near 300 ns at 8.2 kOhm, when vref has settled. The wakeup row, whose
releases include 8.2 kOhm, judges what the slow settling costs. The section
on vref settling to 0.01%, below, gives the budget that replaced 20 ns.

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

After the comparator and clamp change the target stopped once in 84 runs,
the 50 pF point at k = +5, 23.37 us into the run, and the message named the
stand-in n+/p-well junction xd2 in the clamp of branch 0. Branch 0 is idle in
that run, and its wells hold 0.47 V and 0.44 V from start to stop. The
failing attempt was read with ``tclsh scripts/convergence.tcl -cases cap50
-steps 5 -trace 23.369e-6``, which runs the variant again with a Verilog-A
probe that prints all 365 named nodes at every Newton iteration. The probe
adds no matrix entry, and the run stopped at the same step.

The failing attempt is a 0.95 ns step from 23.3694 us, taken as the
comparator of branch 1 fires. Within 14 iterations the comparator output and
the mux switch. Then the drive pair of branch 1 leaves the rails (its E node
at 38 V, its header at -16 V and then 1246 V), its enable logic follows (en1
at 6e5 V, the gate's NAND inputs at 7e13 V), and the 28th iterate is NaN.
Every clamp node keeps its accepted voltage until the sense node is already
at 23 V. Every retry after it starts from NaN and fails, as described
above. At the earlier edges of the same run, attempts of
0.33 to 1 ns took 27 to 40 iterations and converged. The stop is therefore
the edge failure of the design review's L1, with the 1 ns maximum step at
the margin of convergence at this edge at ss_1p08V_m40C. The clamp was
not its cause, so its stand-ins are unchanged, and ``make char-clamp`` still
gives 0.138 V, 3.4 pA and 1.19 fF at ff_1p32V_125C.

Other runs of k = +5 bear on the method. Pausing the run at 23.0 us or
later and resuming it, with nothing changed, cleared the stop, which shows
again that one passing run proves nothing. itl4 at 10 in place of 100 gave
the same 25,623 attempts with the same iteration counts, and the same stop,
because ngspice 45 raises any iteration limit below 100 to 100. itl4 in the
sign-off's options therefore does nothing.

.. list-table::
   :header-rows: 1

   * - Case
     - Maximum step
     - Options
     - Stopped
     - CPU seconds
   * - 50 pF point of cap_linearity at ss_1p08V_m40C
     - 1 ns
     - the sign-off's, with trtol=7 from the case deck
     - 1 of 21 (k = +5)
     - 3,708
   * - the same
     - 0.5 ns
     - the same
     - 0 of 21
     - 6,741

The first row is ``tclsh scripts/convergence.tcl -cases cap50 -jobs 4``,
the command of ``make convergence``, on commit 9bc4bd2 on 2026-12-23 with
the sign-off's options (itl4=100). The same command on a copy of the tree
whose options set itl4=10 gave the same stop and 3,716 CPU seconds, and on
a copy whose case deck sets a 0.5 ns maximum step it gave the second row. That step removes the stop, but
each run costs 1.8 times as much (321 against 179 CPU seconds a completed
run). At that ratio cap_linearity would add about 2,400 CPU seconds to a
sign-off that is already over its budget. cap_linearity and its case deck
therefore keep 1 ns, so that the target goes on scoring what the sign-off
runs, and this stop stays open.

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
       after 10 us of sleep, 2 ns maximum step
     - tt
     - 1195 (1101)
   * - convert
     - 100 us at 10 pF, 2 ns
     - tt, ss, ff
     - 1193, 1069, 1321 (1090, 992, 1157)
   * - cap_linearity and its mismatch row
     - five points to three edges each (e2 to e3), 1 ns, trtol 7
     - tt, ss, ff, six samples at tt
     - 236, 251, 222; samples 205 to 249; 2057 in all (1930)
   * - res_linearity
     - six points to five edges each (e4 to e5), 1 ns
     - tt, ss, ff
     - 428, 433, 450 (eight points, 1617 in all)
   * - crosstalk
     - 10 pF with both loads, three edges each (e2 to e3), 1 ns, trtol 7
     - tt, ss, ff
     - 75, 82, 70 (five edges, 311 in all)
   * - wakeup and startup
     - three releases to five edges each (reference e4 to e5), 1 ns
     - tt, ss, ff
     - 280, 289, 259 (six edges, 863 in all)
   * - sleep
     - 20 us in power-down, 10 ns
     - ff, and the planted fault at ff
     - 15, 14
   * - power
     - four periods at 10 pF, 2 ns, trtol 7
     - tt
     - 72 (63)
   * - gain_drift
     - 5 and 50 pF at -40, 27 and 125 C, three edges each, 1 ns, trtol 7
     - tt
     - 328 (four edges, 368)
   * - model_agreement
     - block characterisation, the model, and four edges at 10 pF
     - tt, ss, ff
     - 121, 148, 108
   * - resolution, logic and its fault
     - .noise and the model; the logic bench in Icarus
     - tt
     - 17, 3, 4
   * - flow rows
     - the OpenROAD flow to detailed routing, then timing at slow and fast
     - once
     - 341
   * - the Cboost fault
     - cap_linearity again on the faulty copy
     - tt, ss, ff
     - 631
   * - sense_residual, the comparator's own configuration
     - eight exponentials, 8.2 to 64 kOhm, on signoff's extraction, 0.25 ns
     - tt, ss, ff
     - 116, 222, 110 (0.1 ns, 925 in all)
   * - the five other leaves' configurations
     - one short bench each
     - their rows' corners
     - about 60 in all
   * - all
     -
     -
     - 11,507 (10,516)

The CPU seconds are those that ``scripts/cpu_report.tcl`` summed after the
sign-off in ``.ci/run`` on a clean clone of commit 27ca6c5, on 2026-12-23,
whose CI took 2212 s on 8 cores. Runs that kept their method cost about 10%
more than in the CI run of commit fdaec42, whose figures are in brackets,
on the same machine. The corners are listed as tt, ss, ff.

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
  kept its eight points then, and fits six since the model and the logic
  joined the sign-off (see the section on CPU seconds with the model).
- Step control. The capacitive benches leave trtol at ngspice's default of
  7, which moved the 10 pF period by +0.005% and cut its CPU by 17% in an
  8 us run at typical, and moved the power figure by -0.02%. The resistive
  runs keep trtol=1 (see the convergence table), and ngspice sets it for
  the runs with the counter. reltol at 1e-3 cut the CPU by a further
  quarter but stopped convert, so reltol stays at 1e-4.
- The sequence's later conversions use the counter's short window of 500
  cycles. A 2 ns maximum step stopped its 50 pF conversion at 5.9 us at
  typical, so the sequence ran at 1 ns until the clamp change (see the
  section on CPU seconds with the comparator drawn).

Drawing the core leaves
-----------------------

Six leaves are drawn by ``layout/rcdc_leaves.tcl`` in Magic's batch mode
(``make layout``). These faults were met on the way, each with its fix.

- Magic writes the kit's rppd and rhigh without the EXTBlock layer, and rhigh
  without nSD, so an extraction read the rhigh as rppd. After Magic writes
  the GDS, ``layout/resistor_markers.py`` copies each resistor cell's pSD to
  EXTBlock, and to nSD for rhigh. The rhigh sits 1 um clear of the rppd bars
  so that its nSD stays off them.
- Below 0.4 um of width (the 0.3 um nmos of the drive pair) the generator's
  lone gate contact lands 0.16 um from the diffusion contact's Metal1, which
  breaks M1.b and V1.b. That device gets its own poly contact 0.42 um out, and
  every gate's via stack sits 0.45 um beyond its contact.
- Magic's cap_cmim generator stops at 30 um, below the kit's 75 um, so the
  script passes its own limits for the 57.68 um units.
- Magic in batch mode exits with 0 after a Tcl error, so the make target
  searches its log and checks that every GDS was written.
- The first mux, one column a device with 35 tracks, gave a mux_delay of
  1.43 ns at ss_1p08V_m40C against 1 ns. Tracks in the gap between the rows,
  shared columns for complementary pairs and each NAND3 kept whole gave
  0.966 ns. The same deck with the wiring capacitors removed gave 0.738 ns, so
  the wiring costs about 0.23 ns, and the output NOR into the six drive pairs
  about 0.49 ns of the total. The bench picks branch 2. Picking each branch
  in turn at ss gave 0.92 to 0.966 ns, with branch 2 the worst.

With the five leaves extracted, the whole circuit at typical gave 74.52 uA
of power against 74.4 uA from the schematic, and a capacitive linearity of
0.152% against 0.149%, at 9% and 11% more CPU (``signoff sim`` of power and
cap_linearity on commit d55b456 with the five layout keys).

The comparator rcdc_sense is the sixth leaf of the same script, 127 um by
18 um (2,307 um²). Its nmos and pmos rows face each other across ten Metal4
tracks, as in the other MOS leaves. From the left lie the three tails side
by side, so that their gates share one line, then the first stage's loads,
its pair, the second and third pairs, the second stage's loads, and at the
right the latch and the enable switches. The first pair is four 8 um
fingers in the order M1 M2 M2 M1 between two hv dummies, and the second
pair stands between two lv dummies. Each load is a row of rhigh segments
between the rails, four of 12 um for R1 and R2 and six of 10.67 um for R3
and R4, in the order a b b a repeated and closed by a dummy at each end, so
the two loads of a stage share their centroid. Both ends of every load lie
at the top, by the avdd rail, and each output runs on a track whose
neighbours are empty over its length. The leaf passes the kit's DRC and LVS,
where netgen merges the segments and the split fingers and drops the
dummies.

.. list-table::
   :header-rows: 1

   * - Corner
     - sense_residual, schematic
     - sense_residual, extracted
     - Falling delay at 8.2 kOhm, schematic and extracted
   * - tt_1p20V_27C
     - 0.090%
     - 0.113%
     - 6.18 and 9.34 ns
   * - ss_1p08V_m40C
     - 0.067%
     - 0.033%
     - 10.56 and 16.08 ns
   * - ff_1p32V_125C
     - 0.079%
     - 0.112%
     - 3.56 and 4.95 ns

The extracted figures come from ``signoff run signoff/rcdc_sense.toml`` on
commit f0526a0, which passed DRC, LVS and the row at every corner and
failed only because the pending list still names the row as undrawn. A
copy of that commit without the pending row gave the same figures and
SIGNOFF PASS. The
schematic figures come from ``signoff sim`` of the same bench with
``--schematic`` on that commit. The extracted bench took 194 to 277 CPU
seconds a corner against 92 to 95 on the schematic. With all six leaves
extracted, the whole circuit's capacitive linearity at typical was 0.167%
against its limit of 0.5%, in 255 CPU seconds (``signoff sim`` of
cap_linearity without samples on the same commit).

- The first floorplan gave 0.152% at ff_1p32V_125C against 0.15%. Its
  outputs' tracks lay beside busy ones, so outn carried 14.4 fF of wiring
  against 9.7 fF on outp, most of it to source3 and node, and middlen 8.1 fF
  against 6.0 fF on middlep. The first stage's loads now lie left of its
  pair and the third pair beside the second, the outputs' tracks have
  empty neighbours, and the third stage's outputs an empty track between
  them. That leaves 7.6 to 9.1 fF on the first stage's outputs, 3.3 to
  4.0 fF on the second's and 4.9 to 5.4 fF on the third's. R3 and R4 went
  from four segments of 16 um to six, so that the rows need no extra
  height for them.
- The wiring, not the split fingers, slows the comparator. On the
  intermediate layout (0.106% at typical), ngspice runs of the bench's
  typical deck with the wiring capacitors of the first two stages' outputs
  taken out gave 0.063%, with those of the third stage and latch taken out
  0.086%, and with the first pair's drain areas halved to those of shared
  drains 0.100%.
- The via stacks at the loads' ends broke the Metal2 area rule (M2.d), and
  got the same Metal2 pad as the gate stacks.
- At ss_1p08V_m40C every operating point of the extracted bench falls back
  to ngspice's transient one, after gmin stepping meets a singular matrix at
  the joints between rhigh segments. The schematic's did not. The trip
  point's figures agree with the schematic run (source1 at 0.159 V, nbias at
  0.678 V, tail margin 0.069 V), and the cause is not traced.

Reduced extraction for the whole circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off's own extraction keeps every finger and every dummy as its
own device, so with all six leaves extracted the whole circuit spent most
of its CPU loading transistor models. ``make extract-reduced`` (part of
``make layout``) extracts each leaf flat with Magic, with capacitance to
substrate and coupling and no wire resistance, and reduces it as a
post-layout flow does for top-level simulation. Fingers with the same
gate, source, drain and bulk nets, length and width become one device with
``m`` set to their count and the mean of their junction areas. Devices
with every terminal on one net, or every terminal but the bulk on one
supply, are dropped. Series rhigh and rppd segments stay as drawn, and
every capacitance stays. Nets take the schematic's names from netgen's
pairing of the reduced netlist with the schematic, and the ports its
order.

Magic's own merge writes ``M=n`` with the first finger's junction areas,
which loses the wider end diffusions, so the fingers are merged after it.
The kit's MOS passes ``m`` to the model's mult. Twenty hv pmos fingers of
the drive pair's header against one device of ``m=20`` gave the same
drain charge over a switching transient to six digits, while one device of
``ng=20`` and the summed width moved the edge current by 0.13%. Its
mismatch sigma of the threshold falls with ``m`` as with separate fingers,
but the width and length draws are shared (4 nm and 2 nm against fingers
of 3 um and more).

.. list-table::
   :header-rows: 1

   * - Leaf
     - MOS, sign-off's and reduced
     - Resistors
   * - rcdc_sense
     - 43 and 27
     - 24 and 20
   * - rcdc_drive_pair
     - 47 and 17
     -
   * - rcdc_mux6
     - 52 and 52
     -
   * - rcdc_rztc
     -
     - 7 and 5

The capacitance of every leaf is the same in both (180.3 fF on
rcdc_sense, 115.2 fF on rcdc_drive_pair).

.. list-table::
   :header-rows: 1

   * - Figure
     - Sign-off's extraction
     - Reduced
     - CPU seconds, sign-off's and reduced
   * - cap_linearity, period at 5 pF
     - 618.6205 ns
     - 618.6313 ns
     -
   * - the same at 10 and 50 pF
     - 882.0204 and 2978.4667 ns
     - 882.0119 and 2978.4717 ns
     -
   * - cap_linearity, residual
     - 0.16743%
     - 0.16652%
     - 274.4 and 167.7
   * - drive_edge at tt, ss, ff
     - 3.638, 5.568, 2.689 ns
     - 3.639, 5.570, 2.662 ns
     - 3.9 to 4.0 and 1.6 a corner
   * - sense_residual at tt, ss, ff
     - 0.1129, 0.03334, 0.1120%
     - 0.11263, 0.03348, 0.11193%
     - 232, 334, 236 and 218, 298, 197
   * - mux_delay, cint_value, cboost_value, rztc_drift
     - 0.9659 ns, 11.009 pF, 5.5019 pF, 43.391 ppm/C
     - the same at every corner
     - the same

The whole-circuit figures come from ``signoff sim`` of cap_linearity at
tt_1p20V_27C without samples, on ``signoff/rcdc.toml`` before and after
commit 8812f76 gave each drawn leaf its reduced netlist. The leaves'
figures come from ``signoff sim`` of each leaf's bench at its corners, on
its own configuration and on a copy that names the reduced netlist.

- The periods moved by up to 0.002% and the residual by 0.5% of its
  reading, which is more than 0.01%. The step control, not the circuit,
  moves them. The 5 pF point run again at reltol 1e-5, trtol 1 and a
  0.25 ns maximum step gave 618.4994 ns on the sign-off's netlist and
  618.5007 ns on the reduced one, a gap of 0.0002%, while each moved by
  0.12 ns from its run at the sign-off's settings. drive_edge's 1% at ff
  went the same way: at reltol 1e-6 and a 5 ps maximum step both netlists
  gave 3.619 ns at tt, 5.541 ns at ss and 2.671 ns at ff.
- sense_residual moved by 0.2 to 0.4% of its reading, and no run at a
  finer step has yet shown whether the step control explains it.

Crossings of the specification's ranges
---------------------------------------

Each block's shortest bench ran once at the crossings (``make crossings``):
supply against temperature (ss_1p32V_m40C and ff_1p08V_125C), and passives
against transistors at 1.2 V and 27 C (res and cap wcs with ff MOS, res and
cap bcs with ss MOS). Every run completed, on the schematics of commit
0668397, on 2026-12-23 (3 minutes on six cores). The leaf schematics are
those of the whole-circuit sign-off, with the constant-gm comparator, the
isolated clamp and the bias in its own cell.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_1p32V_m40C
     - ff_1p08V_125C
     - ff MOS, wcs passives
     - ss MOS, bcs passives
   * - sense_residual, residual (gain)
     - 0.088% (31.9)
     - 0.088% (25.1)
     - 0.116% (29.0)
     - 0.079% (28.2)
   * - sense tail margin
     - 0.227 V
     - 0.145 V
     - 0.264 V
     - 0.120 V
   * - mux6 delay
     - 0.555 ns
     - 0.660 ns
     - 0.521 ns
     - 0.703 ns
   * - drive_pair D rise
     - 3.43 ns
     - 3.55 ns
     - 2.89 ns
     - 4.45 ns
   * - rztc larger half-range drift
     - 60.8 ppm/C
     - 64.8 ppm/C
     - 60.8 ppm/C
     - 64.8 ppm/C
   * - cint, cboost
     - 10.99, 5.50 pF
     - 9.00, 4.50 pF
     - 11.00, 5.50 pF
     - 9.00, 4.50 pF
   * - gate vref settling, with the real sense cells
     - 124 ns
     - 94 ns
     - 172 ns
     - 107 ns
   * - gate vref settling, 48 fF of gates in place of the cells
     - 13.4 ns
     - 11.5 ns
     - 13.4 ns
     - 11.5 ns
   * - clamp, largest lower junction
     - 0.450 V
     - 0.133 V
     - 0.262 V
     - 0.262 V

The gate's vref is slow with the six sense cells as its load, as at the
three corners (pending as budget_vref_settle), and meets 20 ns only into
48 fF of gates. The timing resistor's
drift follows its resistor corner alone, and its row holds at typical only
(design review, M4). The clamp's cold and 27 C figures follow gmin, as at
typical and ss, and only ff_1p08V_125C balances its wells. The output
buffer's edges stayed under 0.6 ns at every crossing. No block stopped
working, and no locked row missed, so no new case joins the pending list.

CPU and convergence after the comparator and clamp change
---------------------------------------------------------

The CI run on a clean clone of commit 93d4c56 (the constant-gm comparator,
the isolated clamp and five extracted leaves) failed on the CPU budget. The
sign-off's simulations took 15,226 CPU seconds against 12,000, where the
CI run of d47b015 took 8,866. Per bench, against that run: convert 4,829
(2,919), cap_linearity with its samples 2,964 (1,786), res_linearity 2,509
(1,347), sequence 2,364 (1,427), wakeup 1,134 (730), crosstalk 466, gain_drift
448, the sense leaf's configuration 327, power 90. Every row was met at
every corner it names, with sleep at 0.545 uA and power at 73.8 uA. That run
shared the machine with the convergence target (twelve processes on eight
cores), and how much of the rise is contention rather than the larger
circuit was not measured.

``make convergence`` on the same schematics, four cases in 21 variants
each, stopped 1 of 84 (14,909 CPU seconds). The 50 pF point at
ss_1p08V_m40C, k = +5, stopped at 23.37 us with 'timestep too small' at the
new clamp's stand-in n+/p-well junction of the inner well. convert, the
8.2 kOhm point and power stopped none. The section on convergence traces
that stop to branch 1's drive pair, not the clamp.

CPU seconds with the comparator drawn
-------------------------------------

The CI of commit 93d4c56 on another machine reported 16,302 CPU seconds.
The drive pair's own bench took 4.7 and 4.8 CPU seconds there at ss and
typical, against 3.8 here, so that machine counts about 1.25 times as many
seconds for the same run. Eight copies of one 5 us slice run together here
took 41.3 CPU seconds each, against 38.8 for one alone, so running fewer
benches at a time would save little.

Drawing the comparator made every whole-circuit run dearer. The same 5 us
slice of convert at typical took 38.5 CPU seconds on schematics (2,925
circuit equations), 52.2 with the five first leaves extracted and 71.1 with
all six (5,442 equations), and model evaluation is 80% of it. The extraction
keeps each finger and each dummy as its own device, so the comparator has
43 MOS and 24 rhigh segments against 31 and 4 in its schematic, and the
drive pair 47 MOS against 17. One kit MOS costs about 2.6 us an iteration
and one rhigh segment 1.4 us.

Each change below was tried on the same waveforms or slice, outside CI.

- Fewer resistive points. Five of the eight points (8.2, 10, 15, 30 and
  64 kOhm) read 0.207% at ss_1p08V_m40C against 0.265% on all eight, and
  0.122% against 0.154% at ff_1p32V_125C. The line hides its bend on five
  points, so res_linearity kept eight (six since the model and the logic
  joined the sign-off, see below).
- Fewer resistive edges. The period from e2 to e3 moved the 64 kOhm point
  by -0.063% at ff and e3 to e4 by -0.020%, against e4 to e5, so the
  resistive runs keep five edges.
- A 4 ns step on convert. In 20 us at typical it cut the time points from
  21,307 to 16,711 but the CPU only from 154 to 142 seconds, because the
  edges cost most (about 190 steps under 0.1 ns at each edge). It moved the
  period by -35 ppm and was not taken, since it saves too little to be worth
  a new score.
- Trapezoidal integration cut the same slice to 130 seconds (+30 ppm) but
  stopped the power bench at 3.3 us at typical, so the method stays gear.
- KLU in place of the default solver gave the same periods to 0.1 ps, the
  power within 0.01%, and 5 to 7% less CPU on the slice and the 50 pF point.
  In the sign-off it saved more, 16% on convert at typical and 10% on
  cap_linearity, but in the CI run of dfa7e3d convert at typical stopped
  with it at 17.5 us, so it is not used.
- The sequence at a 2 ns step. Its first 12 us with 50 pF and with 64 kOhm
  ran to the end in 21 of 21 load variants each, where the 50 pF conversion
  had stopped at 5.9 us before the clamp change, and the sequence took
  1,101 CPU seconds in the CI run of fdaec42 against 1,427 at 1 ns in that
  of d47b015. With KLU the same starts stopped 2 of 42 at 2 ns and 0 of 42
  at 1 ns. Without KLU the sequence runs at 2 ns, and the convergence
  target holds both starts as cases.
- Options at their defaults, on the 50 pF point at ss_1p08V_m40C: gmin at
  1 pS took 173 CPU seconds against 176, vntol at 1 uV 176, itl4 at 10 180,
  and abstol at 1 pA 183, and none moved the period by more than 5 ppm.
  itl4 below 100 is raised to 100 by ngspice (see the section on
  convergence), so the 180 is noise.

``make convergence`` then scored the options. With KLU and gmin, itl4 and
vntol at their defaults, six cases in 21 variants each stopped 3 of 126
(18,595 CPU seconds): none of the 50 pF point, convert or the 8.2 kOhm
point, 1 of power and 2 of the sequence's 64 kOhm start. With KLU alone
added to the options as scored before, power, and the sequence's 50 pF and
64 kOhm starts, stopped 2 of 63 (3,481 CPU seconds), one on each start.
The options as scored before gave 0 of 42 on those two starts and 0 of 21
on power. Each change thus moves the chaotic stops rather than removing
them. gmin and vntol stay as scored. With KLU and the sequence at 1 ns its
two starts stopped 0 of 42 (3,325 CPU seconds, ``make convergence`` with
the two cases on commit dfa7e3d), but the CI run of that commit stopped
convert at typical, so KLU is out and the options are those scored before.
The two runs before
were ``make convergence`` outside CI, the first on the options of commit
3443212 and the second on those of fdaec42 with KLU added. The scores
without KLU are the 0 of 42 sequence starts above, run with the options of
commit d0f44ff (the same decks, run one at a time, before they joined the
target) and the section on convergence for the other cases.

CPU seconds with the model, the logic and its flow
---------------------------------------------------

The model bench (about 125 CPU seconds a corner), the resolution estimate
(15), the logic bench (4), the OpenROAD flow (338) and the Cboost fault,
which reruns cap_linearity at three corners (about 575), add about 1,300
CPU seconds to the 10,516 of the CI run of fdaec42. Three bench methods
were cut to pay for most of it, each judged on the same waveforms or on an
A/B run outside CI.

- The comparator's residual bench (the sense leaf's own configuration) at a
  0.25 ns maximum step in place of 0.1 ns. ``signoff sim`` at typical gave
  a worst residual of 0.11165% against 0.11290% in 136 against 290 CPU
  seconds, and 0.5 ns gave 0.10500% in 95. The 0.25 ns step moves the
  figure by 0.001 points, so it is taken.
- The wake-up runs end at e5 and take the settled period from e4 to e5 in
  place of e4 to e6. On the waveforms of the CI run of dfa7e3d the first
  period error moved by at most 0.0045 points (0.0427% against 0.0472% at
  5 pF at ff_1p32V_125C), and the start-up figures by at most 0.00003
  periods.
- gain_drift takes each period from e2 to e3 in place of e3 to e4 and ends
  at e3. On the waveforms of the same run the larger half-range slope read
  53.006 against 53.511 ppm/C, with each gain within 0.005%.

With these three the sign-off in ``.ci/run`` on a clean clone of commit
2cfc916 (2026-12-23) passed every configuration but summed 12,248 CPU
seconds, over the budget. Its runs each cost 10 to 17% more than the same
runs in the CI of fdaec42 (convert at typical 1,229 against 1,090 seconds,
the mux's own bench 16.0 against 13.7), so the machine was slower that day,
and the budget needs a margin for it. Two more methods were cut, each
judged on that run's waveforms.

- res_linearity fits six points (8.2, 10, 15, 20, 30 and 64 kOhm) in place
  of eight, leaving out 40 and 50 kOhm, the dearest after 64. The worst
  residual, still at 8.2 kOhm, moved by -0.007, -0.009 and -0.006 points at
  tt, ss and ff (0.26575, 0.32030 and 0.21819% against 0.27275, 0.32943 and
  0.22410%), where five points had moved it by up to -0.06. That run's
  res_linearity took 1,759 CPU seconds.
- crosstalk takes its periods from e2 to e3 in place of e4 to e5 and ends at
  e3. The shift moved by less than 0.0006 points at each corner, against a
  limit of 0.3%. That run's crosstalk took 368 CPU seconds.

The sign-off in ``.ci/run`` on a clean clone of commit 27ca6c5 then passed
every configuration in 11,507 CPU seconds (res_linearity 1,310, crosstalk
227). The margin to the budget is 4%, less than the day-to-day spread of
this machine, so the next row that joins the sign-off must pay for itself.

Convergence with the rebuilt clamp, KLU and xtrtol
--------------------------------------------------

``make convergence`` scored its six cases in 21 load variants each on the
schematics of commit 069e295, with the rebuilt clamp, first with the
sign-off's options and then with each lever. Each set ran on its own copy
of the tree, beside the others on the same machine, so its CPU seconds
compare only roughly.

.. list-table::
   :header-rows: 1

   * - Case
     - Sign-off's options
     - KLU, and xtrtol=7 in the XSPICE decks
     - xtrtol=7 alone
   * - 50 pF point of cap_linearity, ss_1p08V_m40C
     - 0 of 21 (211 s a run)
     - 0 of 21 (194 s)
     -
   * - convert to 40 us, ss_1p08V_m40C
     - 0 of 21 (359 s)
     - 0 of 21 (316 s)
     - 0 of the 20 run, the same waveforms
   * - 8.2 kOhm point of res_linearity, typical
     - 0 of 21 (71 s)
     - 0 of 21 (66 s)
     -
   * - power, typical, 2 ns, trtol at 7
     - 1 of 21 (k = -2, 6.80 us)
     - 1 of 21 (k = +9, 0.69 us)
     -
   * - sequence, 50 pF start, typical
     - 0 of 21 (59 s)
     - 0 of 21 (54 s)
     - 0 of 21, the same waveforms
   * - sequence, 64 kOhm start, typical
     - 0 of 21 (74 s)
     - 0 of 21 (71 s)
     - 0 of 21, the same waveforms
   * - all
     - 1 of 126, 17,428 CPU seconds
     - 1 of 126, 15,699 CPU seconds
     -

The 50 pF point that stopped once in 21 before the clamp was rebuilt
stopped in none of the 21 with either solver, so convergence_cap50 is
closed. KLU moved no period by more than 0.0003% on convert, 0.0001% on
the 50 pF point and 0.0008% on the sequence's 50 pF start, against the
same load variants on the default solver, and saved 6 to 12% of the CPU.
It stopped the power case once, and so did the default solver at another
variant. ``tclsh scripts/convergence.tcl -cases power -steps N -trace T``
traced both stops to branch 1's comparator edge, where the sense cell's
inner nodes, the mux and the drive pair reach kilovolts within one Newton
attempt across a 2 ns step, as in the section on convergence. Both
messages named a clamp's npn, the last device loaded. The power case then
ran again at a 1 ns step with trtol at 7 and stopped at k = 0 (1.56 us),
and at 2 ns with the sign-off's trtol of 1 it stopped 0 of 21 (58 CPU
seconds a run against 52). The power bench now runs at trtol 1, which
moved its AVDD current by +0.03% (73.64 against 73.61 uA) on the same
variants. KLU was not scored again with that bench and stays out, since
every lever must stop no case.

``set xtrtol=7`` in the deck's control block changed nothing. The convert
and sequence runs with it gave waveforms identical to the byte to those
without. A short deck with an adc_bridge shows why: ngspice 45 takes
xtrtol only when no trtol option is given, and the sign-off's options set
trtol=1 for every deck. Giving it would mean taking trtol out of the
sign-off's options and back into each resistive deck, a change that the
target would have to score again, so it was not tried. The decks carry no
xtrtol line.

Model bench's operating point with the rebuilt clamp
----------------------------------------------------

The first CI run with the rebuilt clamp (commit a751bac) failed
model_agreement at ss_1p08V_m40C. The trip point deck's operating point
found no solution on the default solver there and fell back to a
transient one, which the model script refuses, since it leaves the
comparators' latches wherever they fall. KLU (commit 6263f68) converged at
ss but met a singular matrix at an rppd node at ff_1p32V_125C and found no
solution at all, and no option tried on either solver (itl1, noopiter,
gminsteps, srcsteps, pivtol, pivrel, gmin) served all three corners. The
deck held one more clamp of its own, alone on a source, to read the node
leakage, and without it the default solver converged at every corner with
no fallback. That clamp now runs in its own deck
(``benches/model/leakage.sp``). On commit 649baf3, ``signoff sim
signoff/rcdc.toml model`` then gave model_agreement of 0.002 to 0.0225% at
the three corners with no transient operating point in any log, and the
trip point, resistances and vref were those of the KLU runs to the sixth
digit. The leakage reads -9e-12 to -6.6e-11 A, which is the 10 pS gmin of
the sign-off's options across the clamp's junctions, not the clamp.

Counted CPU budget
------------------

CI gated on measured CPU seconds until commit 22d01d7, and those move with
the machine's load. The same convert deck took 198 and 293 CPU seconds at
two loads with the same 24,890 time points and 68,676 iterations, and one
landing whose every configuration passed failed CI on the sum alone. The
whole of CI now stands for at most 11,000 CPU seconds of an idle machine of
this kind, builds, DRC, LVS, extraction and the flow included, and the
gate reads what does not move with the load.

Every ngspice run of the sign-off prints its counts after each circuit load
(``benches/include/counts.spice``: iterations, time points, equations and
the matrix's non-zeros) and its devices by type once
(``benches/include/inventory.spice``). ``scripts/cpu_report.tcl`` charges a
run

    run + sum over loads of [ iterations x (sum of device weights x count
    + non-zero weight x non-zeros) + point weight x time points ]

and each step outside ngspice (the build, the Tcl, counter and model
tests, signoff's own DRC, LVS and extraction in each configuration, and the
part of each command bench outside ngspice, such as the OpenROAD flow) its
calibrated idle seconds from ``scripts/cpu_steps.tcl``. A merged finger is
one device in the inventory, so the reduced extraction costs less than
signoff's own at the same iteration count, as it does in CPU seconds.

ngspice's counts run on across analyses until a reset reloads the circuit,
so a second analysis on the same load is charged its difference. Sparse 1.3
prints its total non-zeros as 0 on a transient, while its original and
fill-in counts are right, and KLU prints the total with a fill-in of 0, so
the report reads the larger of the two sums and fails a run whose matrix
reads no non-zeros after any iteration. A log without counts, inventory or
solver line, an unparsed count, a device type with no weight, a missing
run folder and a configuration or command bench with no calibrated cost
each fail the report. The measured seconds stay printed beside each run,
with their sum and each configuration's user and system seconds, and gate
nothing.

The device weights come from the unit decks of ``char/cpu_units``, each of
several hundred devices of one type (PSP103 inverters, rppd and rhigh
segments, npn13G2 and pnpMPA diodes, kit diodes, an RC ladder), which give
each type's cost an iteration. XSPICE code models take the MOS weight. The
non-zero weight of each solver, the point weight and the run weight are
then fitted to the runs of a sign-off, each equation weighed by the square
root of its seconds (``make cpu-calibrate``, ``scripts/cpu_calibrate.tcl``,
which writes ``scripts/cpu_weights.tcl``).

The weights in use come from one calibration run on 2026-12-24, on commit
1d5dd07, on a machine of this kind with nothing else running. It ran the
seven leaf configurations one after another (``signoff run``) beside three
``signoff sim`` runs of the whole circuit (convert and power at
tt_1p20V_27C, cap_linearity with its six mismatch samples, sleep and
crosstalk at ff_1p32V_125C, and res_linearity, wakeup and bias_startup at
ss_1p08V_m40C), at most eight simulations at a time on eight cores, and
then ``make cpu-calibrate``, which ran the unit decks one at a time.

.. list-table::
   :header-rows: 1

   * - Weight
     - Value
   * - PSP103 MOS, an iteration
     - 3.156 us
   * - VBIC npn13G2
     - 2.494 us
   * - r3_cmc resistor segment
     - 0.767 us
   * - BJT (pnpMPA)
     - 0.397 us
   * - diode
     - 0.143 us
   * - linear element
     - 0.030 us
   * - matrix non-zero an iteration, default solver and KLU
     - 0.039 and 0.041 us
   * - time point
     - 0
   * - run
     - 0.078 s

The 33 runs took 3,363 CPU seconds and count 3,314. Each run of more than
10 CPU seconds lies within -19 to +21% of its own seconds, and the shorter
runs within -52 to +87%, the clamp's DC sweeps worst. Two of the
whole-circuit runs stopped (see the clamp's section) and still count what
they ran. The steps of ``make test`` before the sign-off were timed on a
clean clone (build 5.1, Tcl tests 1.9, counter test 0.5 and model test
8.2 CPU seconds, charged 6, 2, 1 and 9), and each leaf configuration's own
checks are its CPU seconds less its simulations' (12 to 16 s). The whole
circuit's own checks (80 s), the tools of its command benches (the flow
400 s) and the planted fault's copies (60 s) keep the figures of the
preliminary calibration of the same day, whose machine ran the MOS unit
deck 1.8 times slower, so they are charged high. Two machines of the same
kind thus differed by 1.8 times on the same deck, which is why the budget
is counted once against one named run.

With these weights the CI run of commit 649baf3 on a clean clone counted
8,764 against the budget of 11,000, while its simulations measured 10,539
CPU seconds, eight at a time, and the whole of CI took 1,734 s. The two CI
runs before it, of commits a751bac and 6263f68, failed on the model bench
(see its section) and on two report errors that the report was right to
raise: a device type that the weights lacked, since the calibration wrote
only the types it had seen (it now writes every linear type), and a log
with no fill-in count, from the failed operating point.


Datasheet runs outside CI
-------------------------

The datasheet's sensitivities come from three decks run once outside CI on
the schematics of commit 5550fd3, on 2026-12-23, with ``scripts/run_deck.tcl``.
Each period is the mean of two periods from e2 (one period for the pad
runs, as in cap_linearity).

- ``make char-supply_leak`` (177 CPU seconds, typical). At 10 pF the period
  is 874.50, 872.14 and 870.60 ns at an AVDD of 1.08, 1.20 and 1.32 V, a
  least-squares slope of -1.86% a volt. The trip point is a ratio of AVDD, so
  what is left is the loop delay and the driver resistance moving with the
  supply. A leak across the 10 pF sensor lengthens the period by 0.187% at
  10 MOhm and 1.97% at 1 MOhm.
- ``make char-pad_cap`` (730 CPU seconds a corner). The five capacitive
  points of cap_linearity with more pad and trace capacitance on every pin
  gave a worst residual of 0.159, 0.402, 0.710 and 1.043% at 2, 4, 6 and
  8 pF at typical, and 0.173 and 0.442% at 2 and 4 pF at ff_1p32V_125C. At
  ff the run with 6 pF stopped with 'timestep too small' at 2.72 us in its
  5 pF point, the only stop in its 20 points, and was not repeated, since
  typical already misses the limit there. The linearity row holds up to
  4 pF a pin.
- ``make char-branches`` (832 CPU seconds, typical). Two points on each
  branch, 10 and 50 pF or 10 and 64 kOhm, give gains of 52.390 ns/pF on
  every capacitive branch with offsets of 348.0 to 348.2 ns, and
  28.542 ns/kOhm on every resistive branch with offsets of 23.8 to 23.9 ns.
  The gains of the three branches of a kind agree within 0.001%.

Sequencer and sensor status
---------------------------

The sequencer owns pd and sel. It takes the host's request with a branch
code while pd is high, holds sel for two clocks, releases pd for one
counter window and raises it again at done. The release waits for the
sleep count, which starts when pd rises or reset is released. At done the
sequencer judges the counts and reports a status, and the logic's counts
read zero unless the status is OK.

.. list-table::
   :header-rows: 1

   * - Status
     - Name
     - Cause
   * - 0
     - OK
     - period inside the branch's range
   * - 1
     - NO_EDGES
     - fewer than three edges in the window, so no whole period (a shorted
       or open resistive sensor, a shorted capacitive one)
   * - 2
     - TOO_FAST
     - mean period under 4 clocks, as an edge divider clocked by osc_out
       counts it
   * - 3
     - OUT_OF_RANGE
     - mean period outside the branch's limits (an open capacitive sensor)
   * - 4
     - NO_CONVERSION
     - no result (code 6 or 7, a window under 500 cycles, a conversion
       under way, or reset)
   * - 5
     - ABORTED
     - the host's power_down before the window ended, or at the request

The limits compare twice n_clocks with n_periods times a constant in
10 ns units, so no divider is needed. They come from the periods of the
linearity benches at the three corners in the sign-off run on commit
dfa7e3d.

.. list-table::
   :header-rows: 1

   * - Branch
     - Valid ends over the corners
     - Limits
     - Margin, as a factor
   * - capacitive
     - 522 ns (5 pF, ff) to 3364 ns (50 pF, ss)
     - 470 to 3840 ns
     - 1.11 and 1.14
   * - resistive
     - 233 ns (8.2 kOhm, ff) to 2055 ns (64 kOhm, ss)
     - 200 to 2340 ns
     - 1.17 and 1.14

An open capacitive sensor leaves Cboost alone. From the period equation
that is 0.55 of the 5 pF period in R times C, or about 0.58 with the loop
delays, so at most about 424 ns at ss. The low capacitive limit splits the
gap between that and the fastest 5 pF period, a factor of 1.11 from each.

A resistive sensor near a short runs faster than the clock can sample, and
the counter then reads a steady alias. In the logic bench a 21 ns square
on R1 read 236 periods in 4956 clocks, a mean of 420 ns that looks like a
13 kOhm sensor, and the model with a shorted R0 ran at 15.8 ns and read
1310 periods in 4990 clocks. Four flops clocked by osc_out divide its edges
by eight, and their top bit crosses into clk through two flops. More than
window / 32 of its toggles in a window is a mean period under 80 ns, where
the short half of a resistive period (about 30%) falls under one clock.
Both cases read TOO_FAST.

The logic bench runs the sequencer and counter around the real-number model
with its typical parameters. Where an edge must sit on a given cycle, or a
rate must pass what the model gives, the bench drives osc_out itself. Its
expected counts pass the recorded edges through the counter's 20 ns
sampling. Each case prints what it checks, and a case with any failed
check is listed as a miss at the end. ``signoff sim signoff/rcdc.toml logic
--corner tt_1p20V_27C`` on commit 5541042 gave the figures below, and the
open capacitive sensor read 282 periods in 4967 clocks there, 352 ns or 0.57
of the 5 pF period.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - count_error_max (5, 10 and 50 pF)
     - 0 counts
     - at most 1
   * - failures (38 cases, 518 checks, no case missed)
     - 0
     - 0
   * - reset_unknowns (96 cases of rcdc_logic, 12 of rcdc_counter)
     - 0
     - 0
   * - CPU
     - 5.05 s
     -

The planted fault range_branch_boundary judges R0 against the capacitive
limits. On a patched copy of the same commit (``tclsh scripts/logic.tcl``)
the bench read failures = 2 and missed one case, R0 with 8.2 kOhm, which
read OUT_OF_RANGE. The patch was made again against that commit's
sequencer, whose lines had moved.

The first release after reset came 9985 ns after the reset was released
(the logic bench of commit 1816096 on the sequencer of commit a9bb3ef). The sleep count released at 500 clock edges
after pd rose, which is exactly 10 us after a conversion, but a reset is
released between edges. The release now waits 501 edges.

The first range check picked the constant before multiplying and kept all
16 bits of n_periods, 1,152 generic cells for the sequencer alone in
Yosys's generic synthesis (synth -flatten, outside CI). A product by each constant, picked after, on 11
bits of n_periods gives 889. A window of at most 8191 clocks with 2048
periods or more has a mean under 4 clocks, out of every range, and reads
OUT_OF_RANGE.

The logic bench first drove its own pulses from the release time that a
monitor records on the same pd edge. The two processes raced, and the
pulses began 20 us early, from the previous release. The pulse driver now
takes the time of the pd edge it waited for.

The reset test first polled ready every microsecond while the request
stayed high. A held request starts the next conversion one clock after
ready rises, so the poll missed it and the run took 38 CPU seconds waiting
(a run outside CI).
The test now drops the request when busy rises and polls each clock, and
the run takes about 2 CPU seconds.

The host interface and the status codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The design review's rows N9 to N12 found four failures of the host
interface. Each now has its case in the logic bench. The bench of commit
5541042 was run on the sequencer and logic of commit 565d75a, before the fixes
(``tclsh scripts/logic.tcl`` on a copy), and read failures = 57 with 34 of
38 cases missed, 43 of the failures at releases where the edge divider had
not been cleared. On commit 5541042 the same bench read 0 failures and no
missed case.

A request while power_down was high was dropped, and the last result stayed
valid. In the case that shows it, C1 read OK with 111 periods in 4894
clocks, and a request for R1 under power_down then left ready high with
status OK and those counts, so a host read C1's counts as R1's. The old
bench even checked that such a request was ignored. The sequencer now takes
every request, which clears ready on the next clock, and a request under
power_down reads ABORTED without a release. The case checks that the
result stays ABORTED with zero counts for 700 clocks after power_down
falls.

With request held high, ready lasted one clock, and the next clock read
status OK with zero counts, because status kept its old value while the
counts are gated by ready. Status now moves to NO_CONVERSION whenever a
request is taken, so it reads no result while busy. A held request still
starts the next conversion as ready rises, which keeps back-to-back
conversions, and the port tables say that ready then lasts one clock.
Before the fix the case read status OK with 0 periods on the clock after
each ready.

Windows under 32 cycles gave a too-fast threshold of zero, and the edge
divider kept its count from one window to the next, so a short window
read NO_EDGES or TOO_FAST by history, as a broken sensor would. The least
window is now 500 cycles (10 us). The slowest valid sensor (50 pF at ss,
3364 ns, its first edge at 0.64 of a period) gives its third edge by cycle
447, and the too-fast threshold is then 15 divider toggles. A shorter
window reads NO_CONVERSION without a release, where 499 cycles had read OK
and 31 and 0 cycles NO_EDGES. pd now holds the divider clear through
power-down, and the bench checks that it is zero at every release. Eight
windows of 127 edges 70 ns apart, on the threshold's step, read TOO_FAST
seven times and OUT_OF_RANGE once before the fix, and OUT_OF_RANGE every
time after it. The reset test's conversions grew from 200 to 500 cycles
to stay above the least window.

The documents said that fewer than two edges read NO_EDGES, but periods
count from the second edge, so two edges read NO_EDGES and three read OK
with one period, as the two new cases show. The overview, the datasheet,
these notes and the sequencer's comment now say fewer than three. The
constraint's false path on the divider's reset claimed that osc_out was
still when that reset was released, which a short reset in a window does
not give. Reset sets pd, which now holds the divider clear as well, so the
clear is released only at the clk edge that lowers pd, while the macro
holds osc_out low. An edge that races that release would start the divider from another
count, which moves the toggle count by at most one, and only the divider's
top bit crosses into clk, through two flops. The constraint gives both
reasons, and the path from clk to the divider's clear is false for the
same ones.

Real-number model
-----------------

The model (``rtl/model/rcdc_model.sv``) runs each half period as the node's
exponential towards the driven end of its resistor, the loop delay after
the trip point, and a swap in which D's jump moves the node by a times its
size. The model bench (``scripts/model.tcl``) characterises the corner from
four whole-circuit decks in ``benches/model``: an operating point and a DC
sweep of the open loop for the trip point and the drivers, an AC run with
the node, D and E on ideal sources for C_total and C_couple of C1 and R1,
and a release at 50 pF and at 5 pF for the delays at two slopes. It then
compares the model's period at 10 pF on C1 with a whole-circuit run of four
edges.

The first cut swapped at D's mid-supply crossing and read 886.53 ns against
the circuit's 882.01 ns, 0.51% long at tt_1p20V_27C. The node's step was
2.4% short of a·AVDD. D's driver carries the node's displacement current,
so D sits 22 mV below its rail just after the swap and the step is smaller,
and the same current lengthens tau by about a·R_D·C_couple. The bench now
measures D's drivers (263 and 158 Ohm at typical), and the model solves its
time constant and each swap with them. That gave 884.32 ns, 0.26% long.

The rest was the swap's time. E passes mid-supply 1.4 to 2.1 ns before D,
because D's path has one inverter more, and E is what switches the
resistor's current. The model swaps both at once, at the mean of E's and
D's times weighted 1 to a, the ratio of the charge each moves onto the
node. The period error fell to 0.019%.

The trip point was first found by a sweep up and one down. The downward
sweep found no operating point at its start at ss_1p08V_m40C, where
ngspice fell back to a transient one. The upward sweep alone is kept, since
both gave the same point at typical.

In Verilator, $realtime inside an expression rounds to whole time units, so
edges fell on whole nanoseconds. The model copies $realtime into a real
first. Icarus could not compare a string in a case statement, so the
parameter names are matched by an if chain.

The model's first edge after release comes 15 to 16 ns before the
circuit's, because E rises about 14.5 ns after pd through the gate's level
shifters, which the model leaves out. The counter discards that edge.

The figures below come from ``signoff sim signoff/rcdc.toml model --corner
CORNER -j 1 --samples 0`` on commit 71c10d8, one corner at a time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Circuit period
     - Model period
     - period_error_pct
     - CPU seconds
   * - tt_1p20V_27C
     - 882.015 ns
     - 881.851 ns
     - 0.0186
     - 126.3
   * - ss_1p08V_m40C
     - 1027.970 ns
     - 1027.793 ns
     - 0.0173
     - 149.1
   * - ff_1p32V_125C
     - 758.915 ns
     - 759.351 ns
     - 0.0575
     - 98.5

With the typical parameters and the counter in 100 us windows the model
reads 111 periods in 4895 clocks at 10 pF, the counts of the convert row at
typical.

Away from the row's 10 pF the typical parameters were checked against the
model bench's reference deck run by hand on the cells of its tt run, four
edges each, with trtol=1 on R1. At 50 pF the model gives 2978.19 ns against
2978.48 ns (-0.010%), at 64 kOhm 1865.01 ns against 1864.12 ns (+0.048%),
and at 8.2 kOhm 265.47 ns against 266.61 ns (-0.43%). At 8.2 kOhm the
settled loop delays are 12.45 ns rising and 10.55 ns falling at D, and the
line through the capacitive slopes, extended 2.4 times beyond them, gives
about 0.6 and 0.3 ns less, so the delay flattens there. Delays taken on R1
as well from the release runs, at 64 and 8.2 kOhm, gave +0.007% and -0.52%
for 60 CPU seconds more a corner and were not kept. Their first crossings
at 8.2 kOhm come 160 ns after release, while vref still settles, and read
0.7 and 0.3 ns short of the settled delays. A settled high-slope point on R1
would need a further period of its run.

The resolution bench (``scripts/model_resolution.tcl``) is an estimate. A
``.noise`` run of the open loop at the trip point gives the node's own noise,
15.3 uV rms against 15.4 uV of kT/C_total, which shows that the rppd timing
resistor makes noise, and the comparator's and vref's noise, 199 uV rms
referred to the input from the second stage's output over 10 kHz to
10 GHz. The model then runs 256 conversions at 10 pF with both as a Gaussian
trip point offset drawn afresh each half, each release at a drawn point
within a clock cycle, and the counter reading each window. The rms error of
the reading is 1.60 fF against the stretch limit of 2 fF (``signoff sim
signoff/rcdc.toml resolution --corner tt_1p20V_27C`` on commit 71c10d8, 14.8
CPU seconds). Quantization alone is about 1.4 fF. The trip point offset is
taken as independent from one half to the next, which holds for the
comparator and vref, whose noise is far wider than a period, but only
roughly for the node's, whose bandwidth is about 1/(2 pi tau).

Logic through OpenROAD
----------------------

``make flow`` and the ``flow`` bench run rcdc_logic through the kit's stock
ORFS flow on ihp-sg13g2, from synthesis to detailed routing, with the slow
and fast Liberty corners repaired together and 0.1 ns of hold margin. The
routed wires are then extracted with the flow's OpenRCX rules, and each
corner is timed in its own session with a 5% derate, early and late. The
bench reports the worst setup and hold slack over both corners and the
violations in the detailed router's report.

===================================================== ==========================================================
Ports and clocks                                      Constraint
===================================================== ==========================================================
clk                                                   50 MHz clock
osc_out                                               clock osc of 2 ns, asynchronous to clk
osc to clk (both synchronisers)                       at most 2 ns without clock latency, no hold check
rst_n, request, branch, power_down, window_cycles     input delay 0.2 to 4.0 ns from the mean register clock
every output, pd and sel included                     output delay 0 to 4.0 ns from the mean register clock
rst_n and clk to the edge divider's clear             false path, released as pd falls, one bit crosses
===================================================== ==========================================================

The port delays count from the mean clock arrival at the registers, so
they are set again once the tree is built and timing is repaired after
it. Pins sit on the top and bottom edges only, and every cell has a site
of padding on each side.

================================ ============================================
Figure                           Value
================================ ============================================
worst setup slack                1.059 ns (slow, the edge divider at 2 ns)
worst setup slack on clk         12.892 ns (slow)
worst hold slack                 0.123 ns (fast, synchroniser flop to flop)
detailed-routing violations      0
standard cells (no fillers)      2,205 in 28,034 um2, 163 registers
die                              297 um by 297 um
CPU seconds                      402, of which 301 in detailed routing
================================ ============================================

The figures come from ``make flow`` on commit 5541042, which added the
divider's clear from pd and the least window. The run before them
(``signoff sim signoff/rcdc.toml flow --corner tt_1p20V_27C -j 1 --samples
0`` on commit 407be8e) gave 1.043 and 0.112 ns of slack, 2,182 cells and
338 CPU seconds.

The first run of rcdc_logic (``make flow`` on commit ae7a418) took 590 CPU
seconds, 486 of them in detailed routing. One Metal3 spacing violation
between the clk pin and VDD at the left edge stayed from the fourth to the
fourteenth iteration and cost about 130 of them. The pin placer had put
Metal3 pins on the left and right edges, where the via stack that joins
each rail to the TopMetal1 ring ends 0.2 um from the pin, under the
spacing of 0.21 um. With pins on the top and bottom edges only the
violation is gone, and the site of padding cut the first routing
iterations by about a third.

Bias start-up row
-----------------

The bias cell's start-up deck is now the bench ``bias_startup`` of the
whole-circuit sign-off (``benches/bias_startup.sp``), which the locked row
of the same name holds at every corner. It prints ``failures`` for the row,
and a case that fails is now a figure for the row, where the
characterisation deck stopped the run at the first failure. A missing
measure still voids the run. ``make char-bias_startup`` runs the same deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - Failures
     - Slowest case to within 5%
     - Reference current
     - CPU seconds
   * - tt_1p20V_27C
     - 0
     - 278.8 ns
     - 3.89 uA
     - 3.2
   * - ss_1p08V_m40C
     - 0
     - 388.7 ns
     - 1.90 uA
     - 4.3
   * - ff_1p32V_125C
     - 0
     - 181.4 ns
     - 10.07 uA
     - 5.1

The figures come from ``signoff sim signoff/rcdc.toml bias_startup
--corner CORNER`` on commit afcd6dd, which signoff marks met on the
schematic. The slowest cases are the releases from power-down after the
fast and the slow ramp and after the 10 us sleep, within 2 ns of each
other at each corner. The copy held in power-down with pd from 1.08 V
draws 51.5 nA with its three tails at ff_1p32V_125C, against 44.6 nA with
pd at AVDD. The three runs add about 13 CPU seconds to the sign-off.

The vref divider switch from AVDD
---------------------------------

vref followed DVDD through the gate of the divider's power-down switch,
which the pd inverter drove to DVDD. The switch's on-resistance is part of
the ratio, so with AVDD at 1.32 V at ss, -40 C the ratio read 0.80134 with
DVDD at 1.08 V and 0.80072 at 1.32 V, about 0.07% of gain, as the design
review's reading of the drawn leaves found it. The switch now
takes its gate from an inverter on AVDD, driven from pd_a behind the level
shifter, so the ratio follows AVDD alone. DVDD is the logic's supply, set
and loaded by the hub chip's logic, while the trip point is meant to be a
ratio of AVDD, and the fix costs two small devices. The gate's deck now
prints the ratio of its third pass as well, in which DVDD sits at the other
end of its range.

.. list-table::
   :header-rows: 1

   * - Corner
     - vref_ratio
     - cross_vref_ratio, DVDD at the other end
   * - ss_1p32V_m40C
     - 0.800715
     - 0.800715 (DVDD 1.08 V)
   * - ss_1p08V_m40C
     - 0.801333
     - 0.801333 (DVDD 1.32 V)
   * - ff_1p32V_125C
     - 0.801129
     - 0.801133 (DVDD 1.08 V)
   * - ff_1p08V_125C
     - 0.801604
     - 0.801609 (DVDD 1.32 V)

The figures come from ``tclsh scripts/run_deck.tcl char/gate.sp CORNER``
(``make char-gate`` and the crossings) on commit afcd6dd, schematic. The
third pass has 48 fF of gates in place of the six sense cells as vref's
load, so the hot pairs' difference of up to 5e-6 is not all DVDD's. The
on-resistance now moves with AVDD, which shows in the supply sensitivity
below. A wider switch would shrink that share, and was not tried. The sleep
bench at ff_1p32V_125C gave 0.545 uA (``signoff sim signoff/rcdc.toml sleep
--corner ff_1p32V_125C``, the same commit), and the planted fault
vref_switch_on_supply, its gate now tied to dvdd in place of vref_on, still
drew 16.97 uA there (the fault run of commit 6b62586 in the section on the
model-moving fault).

vref settling to 0.01%
----------------------

The budget of the design review is that vref lies within 0.01% of its
final value by the second rising edge after release, where counting
starts, at every corner and crossing. The gate's deck now prints the
settling to 0.01% (``vref_settle_fine_ns``) beside that to 0.1%. A new
deck, ``char/second_edge.sp``, releases the whole circuit with 8.2 kOhm on
R1, where that edge comes soonest, and prints the edge's time from the pd
edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - To 0.1%
     - To 0.01%
     - Second rising edge
     - Margin
   * - tt_1p20V_27C
     - 128.8 ns
     - 221.3 ns
     - 451.5 ns
     - 230 ns
   * - ss_1p08V_m40C
     - 162.1 ns
     - 181.8 ns
     - 526.1 ns
     - 344 ns
   * - ff_1p32V_125C
     - 73.9 ns
     - 209.9 ns
     - 399.7 ns
     - 190 ns
   * - ss_1p32V_m40C
     - 123.7 ns
     - 245.6 ns
     - 492.4 ns
     - 247 ns
   * - ff_1p08V_125C
     - 93.7 ns
     - 191.6 ns
     - 411.3 ns
     - 220 ns
   * - tt_1p20V_m40C
     - 112.7 ns
     - 227.5 ns
     - 452.7 ns
     - 225 ns
   * - tt_1p20V_125C
     - 97.5 ns
     - 200.2 ns
     - 449.4 ns
     - 249 ns

Both decks ran with ``tclsh scripts/run_deck.tcl DECK CORNER`` on commit
afcd6dd, schematic, and the second edge cost 20 to 31 CPU seconds a
corner. Every case settles within the budget. The 0.01% band is 96 to
127 uV, about the size of the simulator's own tolerance at reltol 1e-4, so
ff_1p32V_125C ran again with reltol at 1e-6, vntol at 0.1 uV and abstol at
0.1 pA, which gave 211.5 ns. The 20 ns of the first plan, which the
section on vref settling above and the pending list name, was replaced by
this budget.

A model-moving fault in the gate
--------------------------------

The model-moving fault cboost_to_ground took Cboost's drive end to avss in
the capacitive branch's SPICE file, reran cap_linearity at three corners
(631 CPU seconds in CI), and the model figure it moved was seen only in a
hand run. That file will not reach the simulated netlist once the core is
drawn. The new slip, vref_divider_past_switch
(``tests/faults/vref_divider_past_switch.patch``), wires the lower end of
the divider's bottom unit in rcdc_gate to avss in place of vref_bottom, so
the divider bypasses its power-down switch. It draws its full current in
power-down, and awake its ratio leaves out the switch's on-resistance. Two
named entries plant it. The first is caught by the sleep row at
ff_1p32V_125C. The second runs ``make model-trip``, an own test that runs
the model bench's trip point deck (``benches/model/static.sp``) at
tt_1p20V_27C on the sign-off's netlists and fails when trip_ratio lies more
than 1e-4 from the committed typical parameters
(``rtl/model/tt_1p20V_27C.params``), about 0.014% of period.

To learn what signoff prints for a fault, a small configuration outside
the project with the sleep row at ff_1p32V_125C and the three entries ran
whole (``signoff run`` on commit 6b62586). signoff printed ``PASS
faults 3 of 3 items passed`` and nothing of the figures. Its report gives
each item one line, the row's figure for a row (``caught by spec:sleep:
17.0599 uA``) and for a command only that it exited and printed the
``says`` text. signoff keeps the command's output in the run folder
(``faults/NAME/command.log``), so ``make signoff`` now prints the figure
lines of every fault's command log after the sign-off, and fails if there
is none. The table gives the figures on the clean and the patched copy.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clean copy
     - Patched copy
   * - trip_ratio
     - 0.8010867 (the committed value)
     - 0.8000408
   * - vref_ratio
     - 0.8010452
     - 0.7999996
   * - comparator_offset_mv
     - 0.0498
     - 0.0495
   * - sleep, AVDD current at ff_1p32V_125C
     - 0.545 uA
     - 17.06 uA

The sleep run of the fault cost about 25 CPU seconds and each trip point
run 20 to 33, against 631 for cboost_to_ground. signoff runs the command on
a clean copy as well, whose CPU the project's report does not see, since
that log has another name. In all the two entries cost about 80 CPU
seconds a sign-off, of which about 55 show in the project's CPU report.

A first try at the faults alone (``signoff run signoff/rcdc.toml --only
faults``) started the clean run of every row, the sequence and convert
first, to have the passing items, and was stopped. The fault entries'
own runs on that try gave the same figures.

Operating point of the comparator's residual bench
--------------------------------------------------

On the extracted comparator at ss_1p08V_m40C every operating point of the
sense_residual bench fell back to ngspice's transient one, which leaves
the latches where that run put them. ngspice's default sparse solver met
singular matrices at the joints between the rhigh segments of the
extracted loads in gmin stepping,
and source stepping failed after it. rshunt at 1 TOhm and at 1 GOhm,
gminsteps and srcsteps at 100, gmin at 0.1 nS, nodesets on the ten bias
cells and on the power-down copy did not change that. With KLU the first
operating point converges by dynamic gmin stepping. The gain sweep's first
point, the comparator just enabled 20 mV above its trip point, still fell
back, and from 50 mV above it converges. The deck now sets KLU and starts
its sweep 50 mV above the trip point.

.. list-table::
   :header-rows: 1

   * - Corner
     - sense_residual
     - Gain
     - Tail margin
     - CPU seconds
   * - tt_1p20V_27C
     - 0.1115%
     - 28.6
     - 0.194 V
     - 136
   * - ss_1p08V_m40C
     - 0.0163%
     - 28.7
     - 0.069 V
     - 175
   * - ff_1p32V_125C
     - 0.1103%
     - 27.1
     - 0.301 V
     - 130

The figures come from ``signoff sim signoff/rcdc_sense.toml sense_residual
--corner CORNER`` on commit 6b62586, extracted, and no log holds a
transient operating point. At tt_1p20V_27C the log still warns of a
singular matrix five times, and converges. The CI of commit 27ca6c5, on
the same cell, layout and deck but for these two lines, gave 0.034 to
0.112%, 0.034% at ss_1p08V_m40C, so the residual there halved, while the
tail margin stayed at the 0.069 V that the drawn comparator's section
gives.
KLU alone, with the sweep as before, gave the same figures at the three
corners with its one fallback in the sweep at ss, after which the later
operating points converged, so what moved the residual is the operating
point that starts the transient. Which copy's delay moved was not
traced. ``signoff run signoff/rcdc_sense.toml`` on commit c9e0d42 then
passed DRC, LVS and the row at every corner with the same figures and no
transient operating point, and ended SIGNOFF PASS. Its three runs, side by
side, took 152, 189 and 143 CPU seconds, against 116, 222 and 110 in the
CI of commit 27ca6c5. With KLU and the old sweep, one run at a time
beside other work, they took 108, 179 and 106.

Supply sensitivity with both supplies
-------------------------------------

``make char-supply_leak`` now also moves AVDD and DVDD together, as a hub
chip that ties them does, and its figure script fits both lines. Run on
commit 9a1ed36 (295 CPU seconds, typical, schematic), it gave these
periods at 10 pF.

.. list-table::
   :header-rows: 1

   * - Supplies
     - 1.08 V
     - 1.20 V
     - 1.32 V
     - Slope
   * - AVDD, DVDD at 1.2 V
     - 874.879 ns
     - 872.136 ns
     - 870.365 ns
     - -2.156%/V
   * - AVDD and DVDD together
     - 874.875 ns
     - 872.136 ns
     - 870.372 ns
     - -2.152%/V

The AVDD slope was -1.86%/V on commit 5550fd3, before the divider
switch's gate moved to AVDD. Its on-resistance, part of the divider's
ratio, now falls as AVDD rises, which by hand gives about -0.3%/V, close
to the change. Moving DVDD with AVDD changes the slope by 0.005%/V. The
leak figures did not move (0.189% at 10 MOhm and 1.97% at 1 MOhm).

The slopes in the table are least-squares lines through the three points,
and the period bends. From the same periods the slope is -2.62%/V from
1.08 to 1.20 V and -1.69%/V from 1.20 to 1.32 V, for AVDD alone and for
both supplies together, so the datasheet gives the two half-range slopes
beside each line. Near 1.08 V the period moves about 1.2 times the line's
slope.
