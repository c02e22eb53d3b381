# Sizing figures against second simulations

No sign-off bench re-simulates the sizing module's figures yet. Until one does, each kind of figure
is compared once, at the demo point (f0 = 5 kHz, C = 5 pF, Q bias 20 nA, tt, 27 C), with a second
simulation that does not go through the module's own formula. Each tolerance is tight enough that a
factor of 2 or a swapped sense fails. You run the comparison from the repository root:

    build/venv/bin/python benches/sizing_compare.py

The script sizes the demo point with `bhiquad.sizing.size()` and runs every deck in a temporary
folder, with one ngspice thread and a fixed seed per run. It prints `name = value` lines and one
`compare NAME: pass|FAIL` line per comparison. It exits with 0 when every comparison agrees, 1 on a
disagreement and 2 when a run fails or its output cannot be read. A sizing that fails one of its own
checks is still compared, and the failed checks are listed on stderr. The tests are in
`tests/test_sizing_compare.py`. At present every comparison agrees and the script exits with 0. Two
weaknesses of the module that no comparison shows are listed as expected failures in the tests (see
Misses).

## The comparisons

| name | sizing figure | second simulation |
|---|---|---|
| `gm` | per-output g = copy gain x 2 ibias/(4 n1 Ut) | DC sweep of the input pair (Sizes().pair) on an ideal tail. The slope of drain A is taken at balance by a central difference over +-1 mV |
| `n` | n1 = Id/(gm Ut) from the .op probes | DC sweep of the gate of one input device with its source held. n = 1/(Ut dln Id/dVgs) by a central difference over +-1 mV |
| `pelgrom` | sqrt(sigma_vt(diode)^2 + sigma_vt(tail)^2)/(n1 Ut), from the module's sigma_vt and MISMATCH | 40 samples of the shared diode at ibias and one tail copy in the kit's tt_mm section, seeds 1 to 40. The relative sigma of the copy ratio is compared |
| `q` | f0 and Q with losses, the pole pair of the module's state matrix with its servo | ngspice AC deck of the three integrators (VCCS and capacitors, BP mode with the input into node 3, the output current read at `out`) with the behavioural study's servo |
| `conductance` | the module's two stack terms for one main output with the input device's part taken whole, because the source is held | DC sweep of one whole output stack with the input device's source held, the output swept over VCM +-10 mV. The slope is taken at VCM by a central difference over +-1 mV |
| `conductance_pair` | the conductance of one main output (`conductance["node2"]`, because node 2 takes only OTA1's output) | the same sweep with the output in its pair on an ideal tail of the tail copy's current |
| `lag` | half the loop's excess phase (`lag`/2), the lag of one output path at f0 | AC run of the same stack with 1 V on the input gate. The output current's phase at f0 is taken against its phase at f0/5 |
| `load_n` | `n_load`, n of the whole series load from the gate step of the sizing's point | DC sweep of the load's gate at LOAD_VSD over +-5 mV, n = 1/(Ut dln Id/dVgs) |
| `node` | node DC sigma (`node_offset`), with the Q pair's offset times g3/g1 | 60 samples of node 1's two outputs in the kit's tt_mm section, seeds 1 to 60. The sigma of the outputs' current over g is compared |

The pair and the device sweep share their operating point with the sizing. A replica of the sizing's
input device carries ibias with its drain PAIR_VDS (0.15 V) above its source. Both benches take that
source level through controlled sources, so it stays fixed while they sweep. The pair's drains are
held 0.15 V above it, which keeps both devices saturated over the +-10 mV sweep. The pair's tail
is an ideal source of the tail copy's .op current (2 ibias times the copy gain), so the slope is
compared with g1 including the copy gain. The tail copy's drain in the mismatch bench sits at the
shared diode's voltage, where the design's replica holds it and where the sizing reads the copy gain.

The AC deck takes the module's g1, g2 and g3, the node capacitances (C plus the input gates on each
node), the node conductances and the cascode lags, all from the sizing's .op figures. Its servo is
the one of the Behavioural study of the biquad (section "Servo point"), made linear. An integral
stage of 2/29 g charges the 600 pF servo capacitor from V3, and one output stage draws g/29 times V3
plus 1.1 g times the capacitor's voltage out of node 3, as the servo is drawn. The script reads these gains (`kp`, `ki`,
`ko` and `cs`) and the servo's `Gsi` and `Bso` lines from the study's model and stops with exit code
2 when the lines read otherwise. f0 is the peak of |Iout| on a grid of 20,000 points per decade, and
Q is f0 over the -3 dB bandwidth. The deck is run three times, once with the sizing's node
conductances and once each with the node 3 or the node 1 conductance set to 5 % of g. The module's
figure for each loss run comes from its own `state_matrix` and `dominant_pair`, so the inputs are
first rebuilt from the sizing's .op figures and must give the sizing's own f0 and Q (the `rebuild`
rows). This also ties the module's internal g1 to the formula that the `gm` comparison checks.

At the demo point the servo's proportional path acts as a loss of 3.4 % of g on node 3 and moves f0
and Q by -0.88 % and -0.78 % against the module's model without a servo, and its integral and output
path moves f0 by 0.008 % and Q by -0.061 % (the script's `linear_model` and `model_pair` at the
sizing of `make sizing`, with each path set to zero in turn). The AC runs would therefore catch a proportional path
left out, but not the other two paths. The script therefore also holds the
module's four servo figures to the study's gains (the `q_servo` rows). A test runs the AC deck with a servo strong enough to matter (integral and
proportional g/20, output g/2), where it must agree with `state_matrix` and where the module's former
servo, whose output gain was the integral gain, moves Q by 2.2 %.

The output stack is one main output as the sizing's point sees it: the input device (W = 16 um,
L = 2 um) with its gate at VCM, its nfet cascode, the pfet load of four series units and its pfet
cascode, with the output held at VCM by a voltage source. Replicas at ibias set every fixed voltage
as the sizing's own point does. They give the input device's source level, the nfet cascode gate
that holds the input device at PAIR_VDS, the gate of the load's reference held at LOAD_VSD (0.2 V)
and the pfet cascode gate that holds the load there. The stack takes these voltages through
controlled sources, so they stay put while the output and the input gate move. The same deck holds
the output once more in its pair on an ideal tail (the `conductance_pair` run, its output following
the first one's), an input device alone with its drain held (to split the lag into its parts) and a
load alone at LOAD_VSD for `load_n`. The AC run has five points from f0/5 to f0. Because the phase at
f0/5 is not 0, the lag at f0 is the phase difference times f0/(f0 - f0/5). The lag is linear in
frequency within 1e-5 over these points.

The sizing counts each output's conductance in its pair. The input device's part (its gds times the
nfet cascode's gds over the cascode's gm + gmbs) is halved, because the other input device on the
tail takes back half of any drain current that the output voltage adds. The pfet part is the load
stack's conductance times the pfet cascode's gds over its gm + gmbs. With the source held, no
halving takes place, so the `conductance` run is compared with the input device's part taken whole.
The script rebuilds both parts from the sizing's .op figures, and the halved sum must give the
module's figure exactly (the `conductance_rebuilt` row). The `conductance_pair` run is compared with
the module's figure itself.

The node bench holds node 1 at VCM with a 0 V source and reads the current of its two outputs,
OTA2's main output from drain A and OTA3's Q output from drain B. OTA2 reads node 2, so the loop
settles node 2 at the voltage that zeroes this current, and the current over g is that node's DC.
OTA2's pair is therefore also the pair that reads the node, and its input offset is already in the
main output's current. It is not added a second time. OTA3's gates sit at VCM, where the servo holds
node 3, so OTA3's input offset is in the Q output's current, as the sizing now counts it. The main
pair sits on a 1:2 tail copy of a shared diode at ibias. The Q pair sits on a 1:1 copy of the Q tail
diode (W = 4 um, L = 16 um) at the whole Q tail, as the device table of Sizing the biquad (section
"The demo point") lists them and as the module's area and gate-drive figures count them. Each load
sits on its own reference. Ideal replicas hold each tail copy's drain at its diode's voltage and
each reference's drain at LOAD_VSD, as the design's replicas do, so the samples carry no systematic
offset (mean 0.05 mV). A second point with 1 mV on OTA2's gate A must move the node's current by -g1
within 20 %, which proves the sense of the loop in every sample.

## Tolerances

| comparison | tolerance | reason |
|---|---|---|
| `gm` | 5 % | The 4 n Ut formula holds for a pair in weak inversion, and at the demo point the sweep meets it within 0.02 %. The rest leaves room for moderate inversion at other sizes. A factor of 2 or a negative slope fails |
| `n`, `load_n` | 2 % | gm/Id and the slope of ln Id are the same derivative. Only the steps separate them (1 mV one-sided for the sizing's load figure, 1 mV central for the sweeps), by under 0.5 % against n Ut of 32 to 83 mV. A wrong device, the first series unit in place of the whole load (25 % off), Ut taken at -20 C (19 % off) or gm and Id swapped fails |
| `pelgrom` | a factor of 1.35 either way | The logarithm of a 40-sample sigma has a standard error of 0.113 (11 %). A correct figure fails only beyond 2.65 standard errors, about 1 % of seed sets. A factor of 2 passes only if the estimate lies 3.5 standard errors toward it |
| `q`, f0 and Q | 0.5 % | Both sides solve the same linear equations, once by poles and once by an AC sweep read as the specification reads Q. The servo's low poles and the lags above 1 MHz separate them by under 0.02 % at this point. The 5 % loss moves f0 by 1.3 % on either node, and Q by 1.0 % (node 3) or 7.9 % (node 1). A loss that is left out, reversed or put on another node therefore fails |
| rebuild rows of `q`, `conductance`, `load_n`, `node` | 1e-6 | The same formulas with the same inputs give the same numbers, up to rounding. For `q` this covers f0, Q and the four servo figures against the study's model |
| `conductance`, `conductance_pair` | 20 % | Each cascode divides its stack's conductance by its gm + gmbs. gmbs is 16 % of gm for the nfet and 25 % for the pfet cascode, so leaving it out puts that stack 16 or 25 % high. At the demo point the sweeps meet the sizing within 0.2 % with the source held and 1.2 % in the pair. Taking the input device's part whole in the pair gives a ratio of 0.67, and a factor of 2 or a negative conductance fails |
| `lag` | 25 % | Both sides are small-signal figures of the same operating point. The sizing approximates the cascode's source node (the input device's cdd and cdg and the cascode's cgg over the cascode's gm), while the AC run holds the whole charge model. A factor of 2 fails |
| `node` | a factor of 1.3 either way | The logarithm of a 60-sample sigma has a standard error of 0.092 (9.2 %). A correct figure fails only beyond 2.85 standard errors, about 0.4 % of seed sets. A factor of 2 passes only if the estimate lies 4.7 standard errors toward it. The tolerance applies to the whole figure, so a factor of 2 in one of its four terms alone may pass (the `main` and `q` rows show the terms by output) |

The sensitivity was tried on a copy of the package with one fault planted at a time. The first
table was run against the sizing of commit 4e12a4a and the second against that of commit 8f9f8d5.
Neither was repeated. The third was run against the sizing of commit cae0173 with the present
script, once per fault. Every fault of the first two tables failed its comparison with exit code 1.

| planted fault in the copy of the sizing module (commit 4e12a4a) | failed comparison |
|---|---|
| g1 over 2 n Ut instead of 4 n Ut | `q` |
| n1 doubled | `gm`, `n`, `pelgrom` |
| sigma_vt falling with the area instead of its square root | `pelgrom` |
| nfet mismatch constant halved | `pelgrom` |
| node loss with a positive sign, or left out | `q` |
| node 1 loss applied to node 2 | `q` |
| proportional servo with a positive sign | `q` |
| servo integral gain of g/10 | `q` |
| OTA3's own feedback into node 3 with a positive sign | `q` |

| planted fault in the copy of the sizing module (commit 8f9f8d5) | failed comparison |
|---|---|
| conductance of an output doubled | `conductance` (ratio 0.42), `conductance_pair` |
| conductance of an output with a negative sign | `conductance`, `conductance_pair` |
| node DC sigma with n1 Ut in place of 2 n1 Ut | `node` (ratio 1.30) |
| node DC sigma without the reading pair's offset | `node` (ratio 1.43) |
| lag without the input device's cdg | `lag` (ratio 6.0), `q` |
| loop lag doubled | `lag` (ratio 0.58) |

| planted fault in the copy of the sizing module (commit cae0173) | failed comparison |
|---|---|
| SERVO_OUTPUT of 1/100 | `q` (`q_servo_output` row) |
| servo output stage fed with the integral gain in `state_matrix`, the former form | none in the script (f0 and Q move by under 0.001 %). The strong-servo test `test_servo_of_the_deck_is_the_state_matrix_servo` fails |
| input device's part not halved in the pair | `conductance` (rebuild row), `conductance_pair` (ratio 0.67) |
| pfet cascode's gmbs left out | `conductance` (rebuild row only, `conductance_pair` at 0.90 lies inside 20 %) |
| `n_load` from the first of the load's series units | `load_n` (ratio 0.75), `node` (rebuild row only) |
| node DC sigma without the Q pair's term | `node` (rebuild row only, the figure drops by 4.9 %) |

## Figures at the demo point

The run below was made at commit 9499a03, whose sizing module is that of commit cae0173, with the
script and tests of the present work tree (diode W/L 8/16, tail 2 x 8/16 side by side, input device
16/2, loads 3/(4 x 20) and 1.5/(4 x 20), Q tail diode and Q tails 4/16, LOAD_VSD 0.2 V). The figures
move whenever the sizing changes, so rerun the command after a change. Every comparison passed, and
the sizing passed all of its own checks. The run took 24 to 26 s in two runs, and the test file took
23 to 26 s in two runs. Only the demo point at tt, 27 C was run. Other corners, temperatures and sizings were not, and
no sign-off run was made.

| figure | sizing | second simulation | ratio |
|---|---|---|---|
| per-output g, nS (tail 20.86 nA) | 161.378 | 161.407 | 1.0002 |
| n1 | 1.24949 | 1.24951 | 1.00002 |
| sigma of the tail copy ratio, % | 1.828 | 1.816 | 0.993 |
| f0 with losses, Hz | 4997.66 | 4997.41 | 0.99995 |
| Q with losses | 1.99317 | 1.99309 | 0.99996 |
| f0, node 3 loss of 5 % of g, Hz | 4933.66 | 4934.52 | 1.00017 |
| Q, node 3 loss of 5 % of g | 1.97377 | 1.97412 | 1.00018 |
| f0, node 1 loss of 5 % of g, Hz | 5060.28 | 5059.35 | 0.99982 |
| Q, node 1 loss of 5 % of g | 1.83623 | 1.83591 | 0.99983 |
| conductance of one main output, pS (source held) | 157.44 | 157.12 | 0.998 |
| conductance of one main output, pS (in its pair) | 104.69 | 105.96 | 1.012 |
| lag of one output path at f0, mrad | 3.195 | 3.775 | 1.182 |
| n of the main load | 3.204 | 3.218 | 1.004 |
| node DC sigma, mV | 2.233 (2.360 after the Q tail fix below) | 2.117 | 0.948 (0.897) |

The servo figures of the module and of the study's model were equal (integral 0.0129 nS,
proportional 1.291 nS, output 16.14 nS, capacitor 5 pF). The parts that the script prints with the
figures are listed below.

A later run of the same command, after the servo point moved to the behavioural study's present
one (integral g/15, proportional g/32, output g/7, 80 pF) and the bank's tails gained their
cascodes, passed every comparison in 43 s. It read f0 with losses of 4969.02 Hz against 4968.73 Hz
simulated and Q of 1.98131 against 1.9812, and servo figures equal to the study's (integral
10.75 nS, proportional 5.041 nS, output 23.04 nS, capacitor 80 pF). The table above was not
renewed from it.

A run after the servo point moved again (integral 2/29 g, proportional g/29, output 30/29 g,
600 pF) passed every comparison in 43.7 s (`build/venv/bin/python benches/sizing_compare.py`). It
read f0 with losses of 4964.80 Hz against 4964.72 Hz simulated and Q of 1.98002 against 1.98001,
and servo figures equal to the study's (integral 11.12 nS, proportional 5.562 nS, output
166.9 nS, capacitor 600 pF).

A run at the drawn servo's point (output 1.1 g, the rest as before) passed every comparison in
47.6 s of wall time on a shared machine (`build/venv/bin/python benches/sizing_compare.py`, which
printed `run_time_s = 47.0`). It read f0 with losses of 4964.82 Hz against 4964.72 Hz simulated and
Q of 1.97995 against 1.97993, and servo figures equal to the study's (integral 11.12 nS,
proportional 5.562 nS, output 177.4 nS, capacitor 600 pF).

| part | sizing | second simulation |
|---|---|---|
| conductance of the nfet stack, pS (source held, in its pair) | 105.51, 52.76 | 102.35, 51.20 |
| conductance of the pfet stack, pS | 51.93 | 54.75 |
| lag of the input device alone, mrad | 2.662 (cdg over the cascode's gm) | 2.773 |
| lag of the cascode's source node, mrad | 0.532 | 1.003 |
| lag of one output path in its pair, mrad | | 4.236 |
| node DC sigma of the main output with OTA2's offset, mV | 1.964 | 1.638 |
| node DC sigma of the Q output with OTA3's offset, mV | 1.063 | 1.206 |

The pair's source sat at 0.2893 V at balance, and the mean copy error of the 40 mirror samples was
+0.064 %. The output stack's input device sat at 0.149 V and its load at 0.201 V. The n of the first
of the load's four units, which the module used before commit cae0173, is 4.282.

## Notes

- The kit draws its mismatch (AGAUSS in each device's delvto) when ngspice reads the deck. A
  `set rndseed` in the control block comes too late, and two runs with the same `set rndseed` gave
  different copy ratios. The mismatch decks therefore set `.option seed=N`. The script reruns seed 1
  and stops unless it repeats exactly, and it stops if any two samples are equal.
- The output stack runs with reltol 1e-7, abstol 1e-18 and gmin 1e-15, because its slope is about
  1e-10 S on 10 nA. The default gmin of 1e-12 S across each drain junction at the output added 2 %
  to the slope. With four series units in each load, one point of the output sweep failed to
  converge within the default 50 iterations, so the deck also sets itl2 to 1000.
- A loss on node 3 damps the pole pair only weakly. At 5 % of g it moves Q by -1.0 %, while the same
  loss on node 1 moves it by -7.9 %, in the module and in the AC deck alike. On node 3 the loss mostly
  gives the redundant state a real pole at about -G3/C3. The rule 1/Q = gb/g + G3/g + ... of
  bhiquad: architecture, section 7, therefore overstates the effect of G3. In the module's ideal
  model (no servo, equal capacitors) 5 % of g on node 1 or on node 2 lowers Q from 2 to 1.84, while
  the same on node 3 lowers it to 1.98.
- The `gm` and `pelgrom` predictions are evaluated from the sizing's ibias, n1, copy gain and
  sigma_vt, because the result does not expose g1 or the single-mirror sigma. The Pelgrom figure uses
  the input device's n1, as the module's sigma(f0) does, not the mirror devices' own n. The four
  `node` terms are rebuilt from sigma_vt in the same way, with g3/g1 from the Q tail, n1 and n3, and
  their root sum of squares must give the module's `node_offset`.
- Most of one path's lag is the input device's own drain transcapacitance (cdg of 24.3 fF against a
  cascode gm of 287 nS). The sizing divides it by the cascode's gm, which is close to the input
  device's at the same current in weak inversion. In its pair the path lags 12 % more than with the
  source held, because the common source node moves. The loop's simulated lag is 7.6 mrad with the
  source held and 8.5 mrad in the pair, against the 20 mrad limit.
- The sampled figure is node 2's DC, which the current balance of node 1 sets. Node 1's own DC holds
  only OTA1's offset and OTA1's one output on node 2, so it is smaller.
- The module takes the n of the main load for the Q loads too. At the demo point the Q load carries
  the same current per width, and its own figure from the sizing's point is 3.239 against 3.204.
- The pfet mirror and the translinear loop ahead of the Q tail diode shift both Q tails alike. The
  node bench does not hold them, and the sizing does not count them.

## Figures not compared

| figure | why it is not compared |
|---|---|
| area and supply estimates | They count devices and currents. They can only be checked against the drawn layout and the full netlist of the biquad, which do not exist yet |
| gate drive of every diode, copy gain, cascode headroom | They are read straight from .op runs of the kit's models. A second simulation would repeat the same .op |
| sigma(f0)/f0 | Only the Pelgrom figure of one mirror is compared. The way the sizing combines the mirrors (the shared diode fully, each tail copy through half of f0's logarithm) needs a mismatch run of the biquad's f0 |
| n3 and Q ideal | n3 comes from the same .op probes as n1, which `n` compares. Q ideal = (iref/iq)(n3/n1) rests on the translinear loop, which is not sized yet |
| largest real part of any pole | It comes from the same state matrix whose f0 and Q the `q` comparison checks. The AC deck does not read the real poles |

## Misses

The two misses of the previous run are gone. The module now counts the output conductance in its pair
with gm + gmbs (`conductance_pair`, ratio 1.012, was 0.556) and takes the load's n from the whole
series stack (`load_n`, ratio 1.004, was 0.781). Their expected-failure marks were removed, and the
test that the script exits with 0 now passes.

Two weaknesses that no comparison of the script shows were then found with tests of the module's
own functions, and both are fixed in the module. `node_offset` now takes the Q output's tail
mismatch from the Q tail diode and its 1:1 copies (W = 4 um, L = 16 um), which raises the node DC
sigma from 2.23 to 2.36 mV (4 sigma 9.44 mV against the 10 mV window), and `characteristic()` now
runs its recursion in exact fractions, so lags up to 1600 times faster than w0 no longer cancel the
constant coefficient (`test_node_offset_counts_the_q_tail_diode`, `test_pole_figures_with_fast_lags`).
With the first fix the node comparison reads 2.360 mV from the sizing against 2.117 mV from the
60-sample run (ratio 0.897, inside the factor of 1.3), from `build/venv/bin/python
benches/sizing_compare.py` after that commit.

The figures above were made with VCM at 0.6 V. VCM is now 0.7 V (Changes to the plan, VCM); the
comparisons still pass in the test suite, whose run prints the present figures.
