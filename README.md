# gainsteady-rc-converter

An RC-to-digital converter hard macro for a multi-sensor hub chip in IHP
SG13G2. It reads one of three capacitive sensors (5 to 50 pF) or three
resistive sensors (8.2 to 64 kOhm) as the period of a swing-boosted relaxation
oscillator, and a reciprocal counter in SystemVerilog measures that period
against a 50 MHz clock over a 100 us window. AVDD and DVDD are 1.08 to 1.32 V,
and the macro works from -40 to 125 C. Between conversions it sleeps with
every branch parked low.

```
 pins                 per branch (x6)                               shared
 cdrvK --+------------------------------ D <-[drive_pair]<- en_K, cmp
         | Csensor   Cboost 5p (capacitive branches)           |
 csnsK --+-- boosted node --[clamp]--[sense]-> cmp_K --> [mux6] -> cmp --+
         +--[rztc 20k]-- E <-[drive_pair]          ^          ^           |
 rdrvK --- E (resistive: sensor R from E to node,  vref     pick[5:0]   [outbuf] -> osc_out (DVDD)
 rsnsK --- node; Cint 2 x 5p from D to node)      [gate] <- pd, sel[2:0]  -> en[5:0], pick[5:0], vref, nbias
```

Each branch owns its boosted node, its comparator and its drive pair. When the
node is above the trip point (0.8 of AVDD) the picked branch drives D high and
E low, the step on D couples through the timing capacitor and lifts the node,
and the node decays through the timing resistor until it crosses the trip
point and the drivers swap. The period is close to
R·C_total·[ln(1 + a/x) + ln(1 + a/(1 - x))], with a = C_couple/C_total and
x = 0.8. Cboost (5 pF beside each capacitive sensor) keeps a large enough to
hold the line straight against 2 pF of pad and trace.

## Results

The whole-circuit rows simulate the six drawn leaves from their reduced
extraction and the gate, clamp, bias and output buffer from their
schematics, with the wires between leaves as estimated loads. signoff marks
such a row "met on the schematic", because some of its cells have no
layout. The model and logic rows run the real-number model and the logic in
Icarus, and the flow rows the routed logic.

| Row | Limit | tt_1p20V_27C | ss_1p08V_m40C | ff_1p32V_125C |
|---|---|---|---|---|
| Sequence, worst count error over six branches | at most 1 count | 0 counts | | |
| Convert, count error at 10 pF | at most 1 count | 0 (111 periods, 4895 clocks) | 0 (95 periods, 4883 clocks) | 0 (129 periods, 4898 clocks) |
| Capacitive linearity, worst residual of reading | at most 0.5% | 0.166% | 0.165% | 0.188% |
| the same, six fixed-seed mismatch samples | at most 0.5% | 0.164 to 0.173% | | |
| Resistive linearity, worst residual of reading | at most 0.5% | 0.265% | 0.315% | 0.218% |
| Crosstalk, period shift at 10 pF | at most 0.3% | 0.0004% | 0.0005% | 0.0003% |
| Wake-up, first counted period (5 pF, 50 pF, 8.2 kOhm) | at most 0.5% | 0.0007, 0.0001, 0.0178% | 0.0013, 0.0000, 0.0254% | 0.0008, 0.0000, 0.0003% |
| Start-up, first edge after release (the same releases) | at most 1 period | 0.70, 0.64, 0.74 | 0.72, 0.64, 0.78 | 0.70, 0.64, 0.74 |
| Bias start-up failures over supply ramps and releases | 0 | 0 | 0 | 0 |
| Sleep, AVDD current | at most 2 uA | | | 0.542 uA |
| Power, AVDD current at 10 pF | at most 200 uA | 73.7 uA | | |
| Model against transistors, period at 10 pF | at most 0.5% | 0.023% | 0.019% | 0.002% |
| Logic bench with the model, count error at 5, 10 and 50 pF | at most 1 count | 0 counts | | |
| Logic bench failures | 0 | 0 | | |
| Unknown outputs after reset (Icarus) | 0 | 0 | | |
| Routed logic, worst setup slack at slow and fast, 5% derate | at least 0 | 1.059 ns | | |
| Routed logic, worst hold slack at slow and fast, 5% derate | at least 0 | 0.123 ns | | |
| Routed logic, detailed-routing violations | 0 | 0 | | |
| Capacitive gain drift, larger half-range slope (stretch) | at most 100 ppm/C | 53.9 ppm/C | | |
| Resolution at 10 pF in 100 us, model estimate (stretch) | at most 2 fF | 1.60 fF | | |

The figures come from `signoff run signoff/rcdc.toml` within `.ci/run` on a
clean clone of commit 649baf3, on 2026-12-24. Every configuration ended
SIGNOFF PASS but the clamp's, which ended SIGNOFF OPEN on its pending row.
CI gates on counted CPU, ngspice's iterations weighed by the devices loaded
and the matrix factored, with the steps outside ngspice at their calibrated
idle seconds. That run counted 8,764 against the budget of 11,000, while
its simulations measured 10,539 CPU seconds on eight cores, printed beside
and gating nothing (design notes, 'Counted CPU budget'). The items still open stand in
`signoff/pending`, which CI prints. The datasheet gives the transfer
function, the sensitivities and the model's use.

The linearity figures come from few periods a point, because the simulation
is deterministic and every edge costs CPU. The design notes give each
bench's method, what it moved against the longer method, and the CPU table.

![Period and residual against C1 at the three corners](doc/figures/cap_linearity.png)

![Period and residual against R1 at the three corners](doc/figures/res_linearity.png)

## Drawn leaves

![The drawn leaves: rcdc_rztc, rcdc_cint, rcdc_cboost, rcdc_mux6, rcdc_drive_pair, rcdc_sense and rcdc_clamp](doc/figures/leaves.png)

Six leaves of the core are drawn in Magic by one batch script
(`layout/rcdc_leaves.tcl`). Each has its own configuration with one locked
row on that leaf alone, judged on signoff's extraction at every corner the
row names, after the kit's DRC and LVS. The whole-circuit rows simulate a
reduced extraction of the same layouts (`make extract-reduced`, part of
`make build`), in which the parallel fingers of a transistor are one
device and shorted dummies are dropped, with every extracted capacitance
kept. The design notes give its equivalence runs. The clamp is drawn by its
own script (`layout/rcdc_clamp.tcl`) from the kit's npn13G2 cell and hv
pmos, and its row is judged on signoff's extraction. The whole circuit
simulates the clamp's schematic, because signoff's extraction gives its
npn the kit's self-heating node, which stopped whole-circuit runs (design
notes). The gate, bias and output buffer are not drawn yet and are
simulated from their schematics.

| Leaf | Row | Limit | Least to worst over the corners | Kind |
|---|---|---|---|---|
| rcdc_sense | sense_residual | at most 0.15% | 0.034 to 0.112% | extracted |
| rcdc_mux6 | mux_delay | at most 1 ns | 0.570 to 0.966 ns | extracted |
| rcdc_drive_pair | drive_edge | at most 10 ns | 2.69 to 5.57 ns | extracted |
| rcdc_rztc | rztc_drift (typical) | at most 50 ppm/C | 43.4 ppm/C | extracted |
| rcdc_cint | cint_value | 8.5 to 11.5 pF | 9.02 to 11.01 pF | extracted |
| rcdc_cboost | cboost_value | 4.25 to 5.75 pF | 4.51 to 5.50 pF | extracted |
| rcdc_clamp | clamp_forward | at most 0.22 V | fails in operation at every corner (DC sweep 0.209 V at ff, no figure at tt and ss) | extracted |

The figures come from the same CI run, in which each leaf passed DRC and LVS
in its own configuration. The clamp's row fails in operation at every
corner, for the cause that the datasheet gives under 'Clamp'. Its signed-off
bench is a slow DC sweep of the clamp alone, which gives 0.209 V at ff, and
no bench probes a junction in operation. The row stands in `signoff/pending`
as unmet. The clamp's configuration ended SIGNOFF OPEN, because in that
sweep ngspice gives no physical voltage of its npn at tt and ss, where
signoff's extraction carries the kit's self-heating node and the junction
currents lie below what the solver resolves. In DC on the schematic, `make
char-clamp_lower` (outside CI) forces the lower stack's inner nodes and
gives 0.171 V at tt and 0.125 V at ss, and the sweep of `make char-clamp`
gives the upper pmos 0.162 and 0.145 V (design notes, 'Clamp rebuilt for
0.22 V a junction').

## Ports of rcdc_top

| Port | Direction | Description |
|---|---|---|
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| dvdd | supply | supply of the output buffer, 1.08 to 1.32 V |
| pd | input, DVDD | high for power-down |
| sel2, sel1, sel0 | input, DVDD | 0 to 2 pick C0 to C2, 3 to 5 pick R0 to R2, 6 and 7 pick nothing; change only while pd is high |
| osc_out | output, DVDD | rises when the node rises through the trip point; low in power-down |
| cdrv0..2, csns0..2 | analog | capacitive sensor between its drive and sense pins |
| rdrv0..2, rsns0..2 | analog | resistive sensor between its drive and sense pins |

The sensor pins are ordered cdrv0 csns0 cdrv1 csns1 cdrv2 csns2 rdrv0 rsns0
rdrv1 rsns1 rdrv2 rsns2 avss, so every sense pin sits between its own drive pin
and a drive pin that a parked driver holds low.

## Ports of rcdc_counter

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz conversion clock |
| rst_n | input | asynchronous reset, active low |
| pd | input | the host's power-down; the first clock edge that samples it low is the release |
| osc_out | input | the macro's output, through a two-flop synchroniser |
| window_cycles[12:0] | input | window length in clock cycles, latched at release; 5000 gives the 100 us conversion |
| n_periods[15:0], n_clocks[15:0] | output | whole periods from the second counted edge, and the clocks across them; change only when done rises |
| done | output | high from the end of the window until pd rises |

A window with fewer than three edges reads n_periods = 0, since periods
count from the second edge. The whole-circuit sequence bench uses 500-cycle
windows after its first conversion, to fit its CPU budget, and every other
figure comes from 100 us windows.

## Ports of rcdc_logic

rcdc_logic holds the counter and the sequencer that drives the macro. The
host requests a conversion with a branch code, and the sequencer changes
sel only while pd is high, releases pd for one window, raises it again at
done and sleeps at least 10 us (501 clocks) before the next release.

The host raises request and holds it until busy rises. Every request is
taken, so ready falls and the old result is gone on the next clock, and a
request under power_down reads ABORTED without a release. A request still
high when ready rises starts the next conversion at once, so back-to-back
conversions keep a ready of one clock each, and status reads NO_CONVERSION
while busy.

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz conversion clock |
| rst_n | input | asynchronous reset, active low, released from a register on clk |
| request | input | starts a conversion of branch when the sequencer is idle, under power_down too, and is held until busy rises |
| branch[2:0] | input | the sel code of the request |
| power_down | input | the host's power-down, which ends a window early and makes a request read ABORTED without a release |
| window_cycles[12:0] | input | window length in clocks, at least 500 (10 us), and 5000 for the 100 us conversion. A shorter window reads NO_CONVERSION without a release |
| busy | output | high from the clock after the request until the result is in |
| ready | output | high from the result until the clock after the next request, so one clock while request stays high |
| status[2:0] | output | the result's status, below, and NO_CONVERSION while busy |
| n_periods[15:0], n_clocks[15:0] | output | the counts, zero unless status is OK |
| osc_out | input | from the macro |
| pd, sel[2:0] | output | to the macro |

| Status | Name | Meaning |
|---|---|---|
| 0 | OK | mean period inside the branch's range |
| 1 | NO_EDGES | fewer than three edges in the window, so no whole period (shorted or open resistive sensor, shorted capacitive sensor) |
| 2 | TOO_FAST | mean period under 80 ns, counted by an edge divider clocked by osc_out and cleared through power-down (resistive sensor near a short) |
| 3 | OUT_OF_RANGE | mean period outside the branch's range (open capacitive sensor) |
| 4 | NO_CONVERSION | no result (code 6 or 7, a window under 500 cycles, a conversion under way, or reset) |
| 5 | ABORTED | power_down before the window ended, or at the request |

The ranges are 470 to 3840 ns on the capacitive branches and 200 to
2340 ns on the resistive ones, 1.11 to 1.17 times beyond the valid periods
at the three corners.
The least window of 500 cycles holds the third edge of the slowest valid
sensor (50 pF at ss, 3364 ns) by cycle 447, and gives the too-fast check a
threshold of 15 divider toggles.

## Use

`make` netlists the leaf cells, builds the counter for ngspice's d_cosim, and
converts 10 pF on C1 at the typical corner with the whole circuit, printing the
counter's n_periods and n_clocks against the analog reference.
`make test` is what CI runs: the build (leaf netlists, the counter and the
drawn leaves), the script tests, the counter's and the model's unit benches
and the sign-off. The sign-off runs `signoff/rcdc.toml` for the whole
circuit, the model, the logic and its flow, and then each drawn leaf's own
configuration (`signoff/rcdc_sense.toml` and the five others), and prints
the CPU seconds of every simulation and command bench with their sum.

Other targets run outside CI, and the design notes record their figures:
`make layout` and `make layout-png` draw the leaves and their picture,
`make convergence` scores the whole circuit's convergence over perturbed
runs, `make crossings` runs each block's shortest bench at the crossings of
the specification's ranges, `make model-params` writes the model's typical
parameters for the logic bench, `make model-trip` checks the committed ones
against the circuit's trip point, `make logic-test` and `make flow` run the
logic bench and the OpenROAD flow on their own, `make char-supply_leak`,
`make char-pad_cap` and `make char-branches` give the datasheet's
sensitivities, `make datasheet-plots` draws its curves from a sign-off's run
folders, `make char-clamp`, `make char-clamp_lower`,
`make char-clamp_effect` and `make char-gate` characterise single blocks,
`make char-creep` records the period's creep after release, and
`make cpu-calibrate` fits the counted CPU budget's weights on an idle
machine.

The project needs these tools on the machine: the IHP SG13G2 kit under
PDK_ROOT, xschem, ngspice 45 with its d_cosim and Icarus shim, Icarus
Verilog, Verilator, Tcl 8.6, Magic, netgen, KLayout with its Python module
(`PYTHON_EXE`), the OpenROAD flow scripts under FLOW_HOME with Yosys and
OpenROAD, and `signoff`, the project's sign-off command. The datasheet's
plots need gnuplot. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. SIGNOFF OPEN means that all that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells as xschem schematics |
| layout | the Magic script that draws the core leaves, and its GDS post-step and picture |
| spice | branch, core and top levels as hand-written SPICE |
| rtl | the counter, its d_cosim wrapper, the sequencer and rcdc_logic; the real-number model in rtl/model |
| flow | the OpenROAD flow script for rcdc_logic, its configuration and constraints |
| benches | the signed-off benches, plain ngspice decks, and the model bench's decks in benches/model |
| char | block characterisation decks, run by make targets outside CI |
| scripts | Tcl measurement and run scripts |
| signoff | the sign-off configuration, its locked limits and the pending list |
| tests | tests of the scripts, the counter's unit bench, the logic bench and reset test, and the planted faults |
| doc | datasheet, design review, design notes and figures |
