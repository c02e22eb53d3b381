# Sizing figures against second simulations

No sign-off bench re-simulates the sizing module's figures yet. Until one does, each kind of figure
is compared once, at the demo point (f0 = 5 kHz, C = 5 pF, Q bias 20 nA, tt, 27 C), with a second
simulation that does not go through the module's own formula. Each tolerance is tight enough that a
factor of 2 or a swapped sense fails. You run the comparison from the repository root:

    build/venv/bin/python benches/sizing_compare.py

The script sizes the demo point with `bhiquad.sizing.size()` and runs every deck in a temporary
folder, with one ngspice thread and a fixed seed per run. It prints `name = value` lines and one
`compare NAME: pass|FAIL` line per comparison. It exits with 0 when all four agree, 1 on a
disagreement and 2 when a run fails or its output cannot be read. A sizing that fails one of its own
checks is still compared, and the failed checks are listed on stderr. The tests are in
`tests/test_sizing_compare.py`.

## The comparisons

| name | sizing figure | second simulation |
|---|---|---|
| `gm` | per-output g = copy gain x 2 ibias/(4 n1 Ut) | DC sweep of the input pair (Sizes().pair) on an ideal tail. The slope of drain A is taken at balance by a central difference over +-1 mV |
| `n` | n1 = Id/(gm Ut) from the .op probes | DC sweep of the gate of one input device with its source held. n = 1/(Ut dln Id/dVgs) by a central difference over +-1 mV |
| `pelgrom` | sqrt(sigma_vt(diode)^2 + sigma_vt(tail)^2)/(n1 Ut), from the module's sigma_vt and MISMATCH | 40 samples of the shared diode at ibias and one tail copy in the kit's tt_mm section, seeds 1 to 40. The relative sigma of the copy ratio is compared |
| `q` | f0 and Q with losses, the pole pair of the module's state matrix | ngspice AC deck of the plan's three integrators (VCCS and capacitors, BP mode with the input into node 3, the output current read at `out`) |

The pair and the device sweep share their operating point with the sizing. A replica of the sizing's
input device carries ibias with its drain PAIR_VDS (0.15 V) above its source. Both benches take that
source level through controlled sources, so it stays fixed while they sweep. The pair's drains are
held 0.15 V above it, which keeps both devices saturated over the +-10 mV sweep. The pair's tail
is an ideal source of the tail copy's .op current (2 ibias times the copy gain), so the slope is
compared with g1 including the copy gain. The tail copy's drain in the mismatch bench sits at the
pair's source voltage at balance.

The AC deck takes the module's g1, g2 and g3, the node capacitances (C plus the input gates on each
node), the node conductances and the cascode lags, all from the sizing's .op figures. It adds the
plan's servo, an integral transconductance of g/100 onto 5 pF that feeds node 3 back through the
same g/100, and a proportional g/50 on node 3. f0 is the peak of |Iout| on a grid of 20,000 points
per decade, and Q is f0 over the -3 dB bandwidth. The deck is run three times, once with the sizing's
node conductances and once each with the node 3 or the node 1 conductance set to 5 % of g. The module's figure
for each loss run comes from its own `state_matrix` and `dominant_pair`, so the inputs are first
rebuilt from the sizing's .op figures and must give the sizing's own f0 and Q (the `rebuild` rows).
This also ties the module's internal g1 to the formula that the `gm` comparison checks.

## Tolerances

| comparison | tolerance | reason |
|---|---|---|
| `gm` | 5 % | The 4 n Ut formula holds for a pair in weak inversion, and at the demo point the sweep meets it within 0.01 %. The rest leaves room for moderate inversion at other sizes. A factor of 2 or a negative slope fails |
| `n` | 2 % | gm/Id from .op and the slope of ln Id are the same derivative. Only the 1 mV step separates them, by under 0.1 % against n Ut of about 33 mV. A wrong device, Ut taken at -20 C (19 % off) or gm and Id swapped fails |
| `pelgrom` | a factor of 1.35 either way | The logarithm of a 40-sample sigma has a standard error of 0.113 (11 %). A correct figure fails only beyond 2.65 standard errors, about 1 % of seed sets. A factor of 2 passes only if the estimate lies 3.5 standard errors toward it |
| `q`, f0 and Q | 0.5 % | Both sides solve the same linear equations, once by poles and once by an AC sweep read as the specification reads Q. The servo's low poles and the lags above 1 MHz separate them by under 0.05 % at this point. The 5 % loss moves f0 by 1.3 % on either node, and Q by 0.8 % (node 3) or 7.9 % (node 1). A loss that is left out, reversed or put on another node therefore fails |
| `q`, rebuild | 1e-6 | The same functions with the same inputs give the same numbers, up to rounding |

The sensitivity was tried on a copy of the package with one fault planted at a time. Every fault
below failed its comparison with exit code 1, and the unchanged copy passed.

| planted fault in the copy of the sizing module | failed comparison |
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

## Figures at the demo point

The run below was made against the sizing of commit 4e12a4a (diode W/L 8/16, tail 16/16, input
device 16/4). The figures move whenever the sizing changes, so rerun the command after a change.
All four comparisons passed. The run took 8.1 s, and the test file took about 10 s. Only the demo
point at tt, 27 C was run. Other corners, temperatures and sizings were not, and no sign-off run was
made.

| figure | sizing | second simulation | ratio |
|---|---|---|---|
| per-output g, nS (tail 21.72 nA) | 167.593 | 167.590 | 0.99999 |
| n1 | 1.25292 | 1.25293 | 1.00001 |
| sigma of the tail copy ratio, % | 1.823 | 1.755 | 0.963 |
| f0 with losses, Hz | 5001.71 | 5002.02 | 1.00006 |
| Q with losses | 1.97221 | 1.97238 | 1.00008 |
| f0, node 3 loss of 5 % of g, Hz | 4937.49 | 4939.07 | 1.00032 |
| Q, node 3 loss of 5 % of g | 1.95564 | 1.95626 | 1.00032 |
| f0, node 1 loss of 5 % of g, Hz | 5065.47 | 5064.60 | 0.99983 |
| Q, node 1 loss of 5 % of g | 1.81632 | 1.81607 | 0.99987 |

The pair's source sat at 0.2815 V at balance, and the mean copy error of the 40 samples was
+0.47 %.

## Notes

- The kit draws its mismatch (AGAUSS in each device's delvto) when ngspice reads the deck. A
  `set rndseed` in the control block comes too late, and two runs with the same `set rndseed` gave
  different copy ratios. The mismatch decks therefore set `.option seed=N`. The script reruns seed 1
  and stops unless it repeats exactly, and it stops if any two samples are equal.
- A loss on node 3 damps the pole pair only weakly. At 5 % of g it moves Q by -0.8 %, while the same
  loss on node 1 moves it by -7.9 %, in the module and in the AC deck alike. On node 3 the loss mostly
  gives the redundant state a real pole at about -G3/C3. The rule 1/Q = gb/g + G3/g + ... of
  bhiquad: architecture, section 7, therefore overstates the effect of G3. In the module's ideal
  model (no servo, equal capacitors) 5 % of g on node 1 or on node 2 lowers Q from 2 to 1.84, while
  the same on node 3 lowers it to 1.98.
- The `gm` and `pelgrom` predictions are evaluated from the sizing's ibias, n1, copy gain and
  sigma_vt, because the result does not expose g1 or the single-mirror sigma. The Pelgrom figure uses
  the input device's n1, as the module's sigma(f0) does, not the mirror devices' own n.
- Not compared here: the node conductances and the cascode lags on their own (they enter the `q`
  comparison only as inputs), the combination of the mirror errors in sigma(f0), the node DC sigma,
  the gate drive, the copy gain, the area and the supply.

## Misses

None. All four comparisons pass at the demo point.
