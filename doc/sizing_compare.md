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
`tests/test_sizing_compare.py`. At present the script exits with 1, because two comparisons fail
(see Misses).

## The comparisons

| name | sizing figure | second simulation |
|---|---|---|
| `gm` | per-output g = copy gain x 2 ibias/(4 n1 Ut) | DC sweep of the input pair (Sizes().pair) on an ideal tail. The slope of drain A is taken at balance by a central difference over +-1 mV |
| `n` | n1 = Id/(gm Ut) from the .op probes | DC sweep of the gate of one input device with its source held. n = 1/(Ut dln Id/dVgs) by a central difference over +-1 mV |
| `pelgrom` | sqrt(sigma_vt(diode)^2 + sigma_vt(tail)^2)/(n1 Ut), from the module's sigma_vt and MISMATCH | 40 samples of the shared diode at ibias and one tail copy in the kit's tt_mm section, seeds 1 to 40. The relative sigma of the copy ratio is compared |
| `q` | f0 and Q with losses, the pole pair of the module's state matrix | ngspice AC deck of the plan's three integrators (VCCS and capacitors, BP mode with the input into node 3, the output current read at `out`) |
| `conductance` | the conductance of one main output (`conductance["node2"]`, because node 2 takes only OTA1's output) | DC sweep of one whole output stack with the input device's source held, the output swept over VCM +-10 mV. The slope is taken at VCM by a central difference over +-1 mV |
| `conductance_pair` | the same figure | the same sweep with the output in its pair on an ideal tail of the tail copy's current |
| `lag` | half the loop's excess phase (`lag`/2), the lag of one output path at f0 | AC run of the same stack with 1 V on the input gate. The output current's phase at f0 is taken against its phase at f0/5 |
| `load_n` | n of the main load, Id/(gm Ut) from the load's .op probe | DC sweep of the load's gate at LOAD_VSD over +-5 mV, n = 1/(Ut dln Id/dVgs) |
| `node` | node DC sigma (`node_offset`) | 60 samples of node 1's two outputs in the kit's tt_mm section, seeds 1 to 60. The sigma of the outputs' current over g is compared |

The pair and the device sweep share their operating point with the sizing. A replica of the sizing's
input device carries ibias with its drain PAIR_VDS (0.15 V) above its source. Both benches take that
source level through controlled sources, so it stays fixed while they sweep. The pair's drains are
held 0.15 V above it, which keeps both devices saturated over the +-10 mV sweep. The pair's tail
is an ideal source of the tail copy's .op current (2 ibias times the copy gain), so the slope is
compared with g1 including the copy gain. The tail copy's drain in the mismatch bench sits at the
shared diode's voltage, where the design's replica holds it and where the sizing reads the copy gain.

The AC deck takes the module's g1, g2 and g3, the node capacitances (C plus the input gates on each
node), the node conductances and the cascode lags, all from the sizing's .op figures. It adds the
plan's servo, an integral transconductance of g/100 onto 5 pF that feeds node 3 back through the
same g/100, and a proportional g/50 on node 3. f0 is the peak of |Iout| on a grid of 20,000 points
per decade, and Q is f0 over the -3 dB bandwidth. The deck is run three times, once with the sizing's
node conductances and once each with the node 3 or the node 1 conductance set to 5 % of g. The module's figure
for each loss run comes from its own `state_matrix` and `dominant_pair`, so the inputs are first
rebuilt from the sizing's .op figures and must give the sizing's own f0 and Q (the `rebuild` rows).
This also ties the module's internal g1 to the formula that the `gm` comparison checks.

The output stack is one main output as the sizing's point sees it: the input device (W = 12 um,
L = 2 um) with its gate at VCM, its nfet cascode, the pfet load of three series units and its pfet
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

The node bench holds node 1 at VCM with a 0 V source and reads the current of its two outputs,
OTA2's main output from drain A and OTA3's Q output from drain B. OTA2 reads node 2, so the loop
settles node 2 at the voltage that zeroes this current, and the current over g is that node's DC.
OTA2's pair is therefore also the pair that reads the node, and its input offset is already in the
main output's current. It is not added a second time. OTA3's gates sit at VCM, where the servo holds
node 3. Each pair sits on a tail copy of its own diode and each load on its own reference. Ideal
replicas hold each tail copy's drain at its diode's voltage and each reference's drain at LOAD_VSD,
as the design's replicas do, so the samples carry no systematic offset (mean -0.09 mV). The Q tail
is a copy of a diode of the main diode's size at half the Q tail current, as the sizing counts it. A
second point with 1 mV on OTA2's gate A must move the node's current by -g1 within 20 %, which
proves the sense of the loop in every sample.

## Tolerances

| comparison | tolerance | reason |
|---|---|---|
| `gm` | 5 % | The 4 n Ut formula holds for a pair in weak inversion, and at the demo point the sweep meets it within 0.02 %. The rest leaves room for moderate inversion at other sizes. A factor of 2 or a negative slope fails |
| `n`, `load_n` | 2 % | gm/Id from .op and the slope of ln Id are the same derivative. Only the 1 mV step separates them, by under 0.1 % against n Ut of about 33 mV. A wrong device, Ut taken at -20 C (19 % off) or gm and Id swapped fails |
| `pelgrom` | a factor of 1.35 either way | The logarithm of a 40-sample sigma has a standard error of 0.113 (11 %). A correct figure fails only beyond 2.65 standard errors, about 1 % of seed sets. A factor of 2 passes only if the estimate lies 3.5 standard errors toward it |
| `q`, f0 and Q | 0.5 % | Both sides solve the same linear equations, once by poles and once by an AC sweep read as the specification reads Q. The servo's low poles and the lags above 1 MHz separate them by under 0.05 % at this point. The 5 % loss moves f0 by 1.3 % on either node, and Q by 0.9 % (node 3) or 7.7 % (node 1). A loss that is left out, reversed or put on another node therefore fails |
| `q`, `node`, rebuild | 1e-6 | The same functions with the same inputs give the same numbers, up to rounding |
| `conductance`, `conductance_pair` | 20 % | The sizing divides each stack's conductance by its cascode's gm. The cascode's source is held by gm + gmbs, and gmbs is 16 % of gm for the nfet and 25 % for the pfet cascode, so the sweep gives about 16 % less than the sizing's figure. With gm + gmbs the formula gives 144.4 pS against the 147.9 pS of the sweep. A factor of 2 or a negative conductance fails |
| `lag` | 25 % | Both sides are small-signal figures of the same operating point. The sizing approximates the cascode's source node (the input device's cdd and cdg and the cascode's cgg over the cascode's gm), while the AC run holds the whole charge model. A factor of 2 fails |
| `node` | a factor of 1.3 either way | The logarithm of a 60-sample sigma has a standard error of 0.092 (9.2 %). A correct figure fails only beyond 2.85 standard errors, about 0.4 % of seed sets. A factor of 2 passes only if the estimate lies 4.7 standard errors toward it. The tolerance applies to the whole figure, so a factor of 2 in one of its three terms alone may pass (the `main` and `q` rows show the terms) |

The sensitivity was tried on a copy of the package with one fault planted at a time. The first
table was run against the sizing of commit 4e12a4a and was not repeated. The second was run against
the sizing of commit 8f9f8d5. Every fault failed its comparison with exit code 1. The unchanged copy
passed in the first run and failed only `conductance_pair` and `load_n` in the second.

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

## Figures at the demo point

The run below was made against the sizing of commit 8f9f8d5 (diode W/L 8/16, tail 2 x 8/16 side by
side, input device 12/2, loads 3/(3 x 20) and 1.5/(3 x 20), LOAD_VSD 0.2 V). The figures move
whenever the sizing changes, so rerun the command after a change. Seven comparisons passed, and
`conductance_pair` and `load_n` failed. The run took 24.6 s, and the test file took 22 to 27 s in three runs. Only the
demo point at tt, 27 C was run. Other corners, temperatures and sizings were not, and no sign-off
run was made.

| figure | sizing | second simulation | ratio |
|---|---|---|---|
| per-output g, nS (tail 20.91 nA) | 160.399 | 160.427 | 1.0002 |
| n1 | 1.25986 | 1.25988 | 1.00002 |
| sigma of the tail copy ratio, % | 1.813 | 1.815 | 1.002 |
| f0 with losses, Hz | 4981.63 | 4981.90 | 1.00005 |
| Q with losses | 1.97208 | 1.97219 | 1.00006 |
| f0, node 3 loss of 5 % of g, Hz | 4917.38 | 4919.21 | 1.00037 |
| Q, node 3 loss of 5 % of g | 1.95517 | 1.95589 | 1.00037 |
| f0, node 1 loss of 5 % of g, Hz | 5044.09 | 5043.07 | 0.99980 |
| Q, node 1 loss of 5 % of g | 1.81960 | 1.81925 | 0.99980 |
| conductance of one main output, pS (source held) | 176.57 | 147.89 | 0.838 |
| conductance of one main output, pS (in its pair) | 176.57 | 98.24 | 0.556 |
| lag of one output path at f0, mrad | 2.594 | 3.017 | 1.163 |
| n of the main load | 3.812 | 2.976 | 0.781 |
| node DC sigma, mV | 2.256 | 2.309 | 1.024 |

The parts that the script prints with them are listed below.

| part | sizing | second simulation |
|---|---|---|
| conductance of the nfet stack, pS (source held, in its pair) | 118.3 | 99.35, 49.65 |
| conductance of the pfet stack, pS | 58.3 | 48.55 |
| lag of the input device alone, mrad | 2.094 (cdg over the cascode's gm) | 2.182 |
| lag of the cascode's source node, mrad | 0.500 | 0.834 |
| lag of one output path in its pair, mrad | | 3.376 |
| node DC sigma of the main output with OTA2's offset, mV | 2.110 | 1.876 |
| node DC sigma of the Q output, mV | 0.798 | 1.443 |

The pair's source sat at 0.2813 V at balance, and the mean copy error of the 40 mirror samples was
+0.06 %. The output stack's input device sat at 0.149 V and its load at 0.201 V.

## Notes

- The kit draws its mismatch (AGAUSS in each device's delvto) when ngspice reads the deck. A
  `set rndseed` in the control block comes too late, and two runs with the same `set rndseed` gave
  different copy ratios. The mismatch decks therefore set `.option seed=N`. The script reruns seed 1
  and stops unless it repeats exactly, and it stops if any two samples are equal.
- The output stack runs with reltol 1e-7, abstol 1e-18 and gmin 1e-15, because its slope is about
  1e-10 S on 10 nA. The default gmin of 1e-12 S across each drain junction at the output added 2 %
  to the slope.
- A loss on node 3 damps the pole pair only weakly. At 5 % of g it moves Q by -0.9 %, while the same
  loss on node 1 moves it by -7.7 %, in the module and in the AC deck alike. On node 3 the loss mostly
  gives the redundant state a real pole at about -G3/C3. The rule 1/Q = gb/g + G3/g + ... of
  bhiquad: architecture, section 7, therefore overstates the effect of G3. In the module's ideal
  model (no servo, equal capacitors) 5 % of g on node 1 or on node 2 lowers Q from 2 to 1.84, while
  the same on node 3 lowers it to 1.98.
- The `gm` and `pelgrom` predictions are evaluated from the sizing's ibias, n1, copy gain and
  sigma_vt, because the result does not expose g1 or the single-mirror sigma. The Pelgrom figure uses
  the input device's n1, as the module's sigma(f0) does, not the mirror devices' own n. The `node`
  terms are rebuilt from sigma_vt in the same way, and their root sum of squares must give the
  module's `node_offset`.
- Most of one path's lag is the input device's own drain transcapacitance (cdg of 19.2 fF against a
  gm of 321 nS). The sizing divides it by the cascode's gm, which is close to the input device's at
  the same current in weak inversion. In its pair the path lags 12 % more than with the source held,
  because the common source node moves. The loop's simulated lag is 6.0 mrad with the source held
  and 6.8 mrad in the pair, against the 20 mrad limit.
- The sampled figure is node 2's DC, which the current balance of node 1 sets. Node 1's own DC holds
  only OTA1's offset and OTA1's one output on node 2, so it is smaller.
- The Q output's current holds OTA3's input offset times g3/g (0.80 mV at this point). The sizing's
  node DC sigma leaves that term out, and the sampled Q term (1.44 mV) is larger than the sizing's
  (0.80 mV) for that reason, and for the load's n (see Misses).
- The Q tail of the node bench copies a diode of the main diode's size, as the sizing counts it. In
  the design the Q tails copy the Q tail diode (W = 4 um, L = 16 um, half the main diode's area) after
  a pfet mirror. Neither the sizing nor the bench counts that diode's larger mismatch or the mirror's.

## Figures not compared

| figure | why it is not compared |
|---|---|
| area and supply estimates | They count devices and currents. They can only be checked against the drawn layout and the full netlist of the biquad, which do not exist yet |
| gate drive of every diode, copy gain, cascode headroom | They are read straight from .op runs of the kit's models. A second simulation would repeat the same .op |
| sigma(f0)/f0 | Only the Pelgrom figure of one mirror is compared. The way the sizing combines the mirrors (the shared diode fully, each tail copy through half of f0's logarithm) needs a mismatch run of the biquad's f0 |
| n3 and Q ideal | n3 comes from the same .op probes as n1, which `n` compares. Q ideal = (iref/iq)(n3/n1) rests on the translinear loop, which is not sized yet |
| largest real part of any pole | It comes from the same state matrix whose f0 and Q the `q` comparison checks. The AC deck does not read the real poles |

## Misses

The two failing comparisons are listed as expected failures in the tests (`pytest.mark.xfail` with
`strict=True`), each with its reason.

| comparison | failing case | cause in the sizing module | effect |
|---|---|---|---|
| `conductance_pair` | 98.24 pS simulated in the pair against the sizing's 176.57 pS (ratio 0.556) | `output()` takes the nfet stack's conductance with the input device's source held. In the pair the tail is a current source, so the other input device takes back half of any drain current that the output voltage adds (99.35 pS with the source held, 49.65 pS in the pair) | The node conductances are about 1.8 times too large. This is on the safe side for the `conductance` check. With every node conductance scaled by 0.556, the module's Q with losses rises from 1.972 to 1.977 |
| `load_n` | 2.976 from the load's gate sweep against the sizing's 3.812 (ratio 0.781) | `n_load` is Id/(gm Ut) with the gm of the first of the load's three series units, not the gm of the whole load | The load terms of the node DC sigma are too small. A separate run of the main and the Q load against their references (10 decks of 20 copies each, seeds 1 to 10, 200 samples) gave a relative current sigma 1.19 and 1.21 times the sizing's (standard error 5 %) |

With the load's n of 2.976 and OTA3's offset term of 0.80 mV, the sizing's own formula gives a node
DC sigma of 2.51 mV instead of 2.26 mV, and 4 sigma becomes 10.03 mV against the 10 mV op window. The
`op_window` check passes at 9.0 mV today. This figure is a calculation with the module's functions,
not a simulation. The 60-sample run gave 2.31 mV (4 sigma 9.2 mV), with a standard error of 9 %.
