# DC servo building blocks

The biquad's DC servo holds the redundant state q = C1 V1 + C3 V3 by sensing V3 (node 3 against
VCM) and injecting a current into node 3. It is built from three blocks. An integral stage of
transconductance gi puts gi V3 onto the servo capacitor Cs. An output stage turns the capacitor's
voltage Vs into go Vs, adds the proportional path gp V3 and drives node 3, limited at Ilim. A clamp
keeps Vs inside the output stage's range, so that the capacitor recovers quickly after start-up or
a large step. The point that bhiquad: architecture (section 12, Servo in transistors) suggests is
gi = g/16, go = g/8, gp = g/20 and Cs = 4 C, with a limit of at least 0.76 ibias, where g = 2 pi f0 C
and ibias = 2 n Ut g.

This note characterises candidates for each block in transistors of the kit, so that the next step
can size them for whichever point the behavioural model settles on. Nothing here is a signed-off
block, and the decks hold ideal sources only as bias and stimulus.

## Running the characterisation

    build/venv/bin/python benches/servo/run_servo.py --out /tmp/servo

runs every deck of `benches/servo/` at its corners and temperatures, two ngspice runs at a time
with one thread each, and prints one `name = value` line per figure followed by the tables of this
note. It exits with status 1 if a run fails or a figure is missing, repeated or unreadable. The
decks are written by `benches/servo/make_decks.py`, which you rerun after changing a candidate;
the test `test_committed_decks_match_their_writer` fails while a committed deck differs from it.

| deck | runs | what it measures |
|---|---|---|
| `leakage.sp` | tt, ss, ff, sf, fs at 85 C, and tt at 27 C | off-current of each size, and gm and n at ten times it |
| `integral.sp` | 5 corners at -20, 27 and 85 C | the integral stage candidates at ibias of 1.7 and 26 nA |
| `mismatch_NAME.sp` | tt_mm at 27 C, seeds 1 to 8 | input offset of one integral stage, 5 copies a run |
| `output.sp` | 5 corners at -20, 27 and 85 C | the output stage candidates at ibias of 1.7 and 26 nA |
| `clamp.sp` | 5 corners at -20, 27 and 85 C | leak of the Vs clamp and its current past its edges |

Each run folder receives `models.spice`, the corner's section of the kit's model library from
`bhiquad.pdk.sky130.model_header`, and `point.spice` with `.temp`, the thermal voltage (`ut`) and,
for the mismatch runs, `.option seed`. All figures below come from the command above run under
`taskset -c 0,1`. Two such runs gave identical figures and took 146 s and 130 s.

The integral and output decks carry a lone copy of the main transconductor's input device (nfet
16/2 um, gate at VCM, drain 0.15 V above its source, as the sizing places it) at ibias, and g is
taken as ibias/(2 n Ut) with that device's n at the run's corner and temperature. Each gain is
reported against its target share of this g.

## Off-current floors

Every servo transistor must carry at least ten times the off-current of its kind and size at
85 C (Design review of the architecture, finding P2). The off-current is the drain current at
Vgs = 0 with |Vds| = 0.6 V, and the runner takes the floor from the greatest off-current over the
five corners at 85 C. For the pfet sizes that is fs, but for every nfet size it is sf, where the
off-current is 1.3 to 6 times the fs figure, so an nfet floor read at fs alone would be too low.

| size (W/L, um) | off at fs, pA | floor at fs, pA | gm at that floor, nS | n there | greatest off, pA (corner) |
|---|---|---|---|---|---|
| nfet 4/16 (bank tail unit) | 2.38 | 23.8 | 0.628 | 1.23 | 8.38 (sf) |
| nfet 8/16 (the sizing's diode) | 4.90 | 49.0 | 1.32 | 1.21 | 19.1 (sf) |
| nfet 4/2 (bank pair unit) | 10.6 | 106 | 2.75 | 1.25 | 46.7 (sf) |
| nfet 0.5/1 (bank cascode) | 2.09 | 20.9 | 0.522 | 1.30 | 12.6 (sf) |
| nfet 1/16 | 1.17 | 11.7 | 0.280 | 1.36 | 3.15 (sf) |
| nfet 0.42/20 | 0.746 | 7.46 | 0.171 | 1.41 | 1.37 (sf) |
| nfet 1/20 | 1.07 | 10.7 | 0.254 | 1.37 | 2.67 (sf) |
| nfet 0.42/80 (4 units) | 0.686 | 6.86 | 0.153 | 1.46 | 0.886 (sf) |
| nfet 1/80 (4 units) | 0.796 | 7.96 | 0.182 | 1.42 | 1.24 (sf) |
| pfet 3/80 (bank load, 4 units) | 89.1 | 891 | 14.5 | 1.98 | 89.1 (fs) |
| pfet 0.5/1 (bank cascode) | 6,190 | 61,900 | 829 | 2.42 | 6,190 (fs) |
| pfet 0.42/20 | 83.9 | 839 | 13.2 | 2.07 | 83.9 (fs) |
| pfet 1/20 | 181 | 1,810 | 29.0 | 2.03 | 181 (fs) |
| pfet 0.42/80 (4 units) | 25.7 | 257 | 3.69 | 2.26 | 25.7 (fs) |
| pfet 1/80 (4 units) | 55.5 | 555 | 8.21 | 2.19 | 55.5 (fs) |
| pfet 0.42/160 (8 units) | 13.9 | 139 | 1.95 | 2.32 | 13.9 (fs) |
| pfet 1/160 (8 units) | 29.5 | 295 | 4.28 | 2.23 | 29.5 (fs) |
| pfet 0.42/320 (16 units) | 8.0 | 80 | 1.08 | 2.40 | 8.0 (fs) |

A chain is a series stack of 0.42/20 or 1/20 um units with one gate, the project's way of drawing
a long device. n is Id/(gm Ut) with gm taken from two more copies whose gates sit 1 mV either side.

The pfet off-current is a channel current and scales with W/L, so a pfet floor can be lowered only
by a longer, narrower device. The nfet off-current of the small sizes is mostly junction leakage,
which does not scale with L, so no nfet floor falls much below 7 pA.

### Cross-check

Two checks were made on the same runs. A second copy of every size at |Vds| = 0.3 V passes 1.01
to 1.15 times less current for the pfet sizes and 1.1 to 1.8 times less for the nfet sizes, so
the figure does not depend on the chosen Vds within a factor of 2. A hand estimate carries the
forced current back along the measured slope, I_off = 10 I_off exp(-|Vgs| / (n Ut)), with |Vgs|
the gate voltage that carries ten times the off-current. For the bank's 3/80 um pfet load it gives
111 pA against the simulated 89.1 pA (1.25 times), and for the 4/16 um nfet 1.97 pA against
2.38 pA (0.83 times). For the nfet sizes under 1 um wide the estimate falls to 0.1 to 0.6 times
the simulated figure, which is how the junction leakage shows.

The 3/80 um pfet chain reads 89.1 pA here, whereas the Design review of the architecture
(finding P8) gives 131 pA at the same corner. The difference (1.47 times) was not traced. With 89.1 pA the servo's floor for
this size is 0.89 nA rather than 1.3 nA.

## Integral stage

Every candidate is an nfet pair of 4/16 um devices with n3 on one gate and VCM on the other. Its
tail copies a diode of eight 1/16 um units, whose drain a replica of the main input device holds at
the main pair's source voltage, as the bank's shared diode is held. The current into the output
(toward Cs) rises with V3.

| candidate | gi target | tail | loads | notes |
|---|---|---|---|---|
| `direct16` | g/16 | one 1/16 um unit, ibias/8 | pfet 0.42/320 um current source at ibias/16 | the A side's drain at VCM |
| `direct8` | g/8 | two units, ibias/4 | the same chain at ibias/8 | |
| `divider8` | g/8 | four units, ibias/2 | pfet 0.42/80 um diodes, 1:4 copies of 0.42/320 um | B copy sources, A copy sinks through an nfet 1/16 um mirror |
| `cascode16` | g/16 | two parallel chains of two units | as `direct16` | nfet 1/20 um cascodes on both drains, tail and sink of four times the area |

The load reference in the direct candidates is a 0.42/160 um chain fed by a sink equal to the
tail, with the sink's drain held at the pair's source voltage by a replica pair device. The
cascodes of `cascode16` take their gate from a 1/20 um diode at the pair side's current with its
source 0.15 V above a lone pair device's source, as the bank's bench biases its cascodes. No pfet
cascode is used, because a pfet of the bank's cascode size (0.5/1 um) has a floor of 62 nA.

The figures are taken over the 15 conditions of corner and temperature. The current/floor column
is the least ratio of any device's current to its floor. The range is the least excursion of the
output from VCM (up or down) over which the output current moves by less than gi times 1 mV. The
window is |offset| + 10 pA/gi, the V3 error at fs and sf, 85 C, and the last column adds 4 sigma
of the mismatch offset.

| candidate | ibias, nA | gi/target | current/floor | 10 pA/gi, mV | gout at VCM, pS | range, mV | \|offset\|, mV | window, mV | window + 4 sigma, mV |
|---|---|---|---|---|---|---|---|---|---|
| `direct16` | 1.7 | 1.01 to 1.09 | 1.28 | 6.54 | 18.1 | 70 | 2.98 | 9.51 | 25.0 |
| `direct16` | 26 | 0.96 to 1.01 | 19.4 | 0.48 | 230 | 100 | 0.57 | 0.94 | 16.4 |
| `direct8` | 1.7 | 0.98 to 1.07 | 2.54 | 3.33 | 33.7 | 80 | 1.58 | 4.92 | 15.6 |
| `direct8` | 26 | 0.91 to 0.97 | 38.6 | 0.25 | 449 | 70 | 2.02 | 1.88 | 12.6 |
| `divider8` | 1.7 | 1.01 to 1.13 | 1.40 | 3.22 | 39.9 | 100 | 5.36 | 8.42 | 21.2 |
| `divider8` | 26 | 0.23 to 0.91 | 19.7 | 0.77 | 463 | 20 | 15.2 | 4.98 | 17.8 |
| `cascode16` | 1.7 | 1.03 to 1.14 | 1.33 | 6.19 | 4.86 | 90 | 2.07 | 8.26 | 17.4 |
| `cascode16` | 26 | 1.01 to 1.07 | 20.6 | 0.45 | 13.5 | 170 | 0.59 | 1.00 | 10.2 |

Every device of every candidate stays above its floor at the low end, but only by 1.3 to 2.5 times,
and the least ratio belongs to the pair devices in each direct candidate. At 1 kHz and fs, 85 C the
10 pA leak alone moves V3 by 6.5 mV at gi = g/16 and 3.3 mV at g/8. Without mismatch every
candidate stays inside the 10 mV window at fs and sf, 85 C, and `direct16` does so with only
0.5 mV to spare.

The divider buys nothing. Its copies carry the same ibias/16 as the direct loads, so the floors do
not improve, and every copy's error reaches the input as it would at the pair. At 26 nA its pfet
diodes (0.42/80 um at ibias/4, about 6.5 nA) run well above weak inversion, and at sf, -20 C gi
falls to 0.23 of its target and the offset reaches 15 mV. The cause was not traced further.

The output range is narrow. Without cascodes it is set by the output conductance itself. At
1.7 nA, 18 pS against gi of 1.5 nS moves V3 by 1 mV for every 80 mV of Vs, so the range is 70 to
100 mV from VCM. The cascodes cut gout by 4 to 17 times, but below VCM they leave saturation at
about the same output voltage, so the range grows only to 90 mV at 1.7 nA and 170 mV at 26 nA.
Note that this range is also the range of Vs that the output stage can use.

### Offset over mismatch

Each `mismatch_NAME.sp` run holds 5 copies of one candidate at tt, 27 C and ibias of 1.7 nA, each
with its output turned back onto its own n3 through a gain of 10, so one operating point gives
every copy's input offset. Eight seeds give 40 samples a candidate. The hand figure adds in
quadrature the pair (sqrt(2) sigma(Vt)), the load against its reference and the sink against the
tail (each as 2 n Ut times the relative current error sigma(Vt)/(n Ut) of its device), with the
MISMATCH constants of `bhiquad/pdk/sky130.py` and n from the tt, 27 C leakage run.

| candidate | sigma, mV | mean, mV | Pelgrom, mV | ratio |
|---|---|---|---|---|
| `direct16` | 3.87 | -2.60 | 4.20 | 0.92 |
| `direct8` | 2.68 | -1.71 | 3.39 | 0.79 |
| `divider8` | 3.20 | 4.17 | 2.86 | 1.12 |
| `cascode16` | 2.29 | -1.45 | 2.89 | 0.79 |

The 40-sample sigma has a standard error of about 11 %, so the two figures agree within 2 standard
errors. For `direct16` the hand figure splits into 0.96 mV from the pair, 2.08 mV from the load
and its reference and 3.53 mV from the tail and sink, so the bias units set the offset. Four times
their area (`cascode16`) brings that term to 1.76 mV.

To hold V3 inside 10 mV with 4 sigma of this offset, the offset sigma must stay under 0.1 to
0.4 mV at g/16, after 6.2 to 6.5 mV of leak and 2 to 3 mV of systematic offset, and under about
1.2 mV at g/8. None of the candidates meets that. At g/8, 16 times the bias-unit area, 4 times
the load and reference area (longer chains, so that the floor does not rise) and 4 times the pair
area bring the hand figure to 1.3 mV.

## Output stage

Each candidate is limited at Ilim = ibias and drives an output held at VCM, as node 3 sits. The
bias copies the bank: a diode of two 4/16 um units under a replica of the main input device, tails
of 4/16 um units, a sink under an 8/2 um replica feeding the load reference, and load chains of four
3/20 um pfet units. The pair devices are four 4/16 um units a side.

| candidate | design | target go |
|---|---|---|
| `plain` | one pair on a tail of 2 ibias | g |
| `triode` | split tails of ibias, a 1/20 um nfet between the sources, its gate from a diode of its own size at ibias/16 whose source sits at a replica pair source | g/8 |
| `diode` | one pair on a tail of 2 ibias, a diode-connected pair device under each input device | g/2.3, the most a single diode can give |

Vs is swept 0.5 V either side of VCM. The 1 % figure is the least |Vs - VCM| at which the output's
change departs by 1 % from go (Vs - VCM). The tanh(1) figure is the least |Vs - VCM| at which the
output reaches 0.7616 of the smaller of its currents at the ends of the sweep, which is the limit.
The room is the least drain-source voltage of a saturated device (tails, pair B, load, sink).

| candidate | ibias, nA | go/g | limit, % of ibias | 1 %, mV | tanh(1), mV | at 0.4 V, % | room, Ut | current/floor |
|---|---|---|---|---|---|---|---|---|
| `plain` | 1.7 | 0.95 to 1.04 | 98.7 | 10 | 54 | 98.7 | 7.92 | 1.91 |
| `plain` | 26 | 0.85 to 0.93 | 98.0 | 14 | 64 | 98.0 | 10.4 | 28.9 |
| `triode` | 1.7 | 0.120 to 0.129 | 6.68 | 2 | 18 | 6.67 | 7.92 | 1.91 |
| `triode` | 26 | 0.117 to 0.124 | 6.67 | 2 | 22 | 6.62 | 10.4 | 28.9 |
| `diode` | 1.7 | 0.099 to 0.452 | 12.6 | 2 | 42 | 12.6 | 0.81 | 1.91 |
| `diode` | 26 | 0.0008 to 0.373 | 0.09 | 2 | 36 | 0.09 | 0.062 | 4.17 |

The plain pair behaves as a weak-inversion pair should. It reaches go of about g, holds its limit
within 2 % of ibias at every corner and temperature, and reaches tanh(1) of its limit 54 to 64 mV
from VCM. Its own floors hold with 1.9 times to spare, the least at the pfet load. Note that this
lies inside the integral stage's range of 70 to 100 mV, so the integral stage can drive the plain
pair to its tanh(1) point.

No degenerated candidate reaches go = g/8 with a range of 0.4 V. The weak-inversion nfet between
the split tails gives the target go (0.12 g), but its current grows exponentially with the
voltage across it, so it is linear for only 2 mV. In one direction its current is bounded by its
own bias current, so the stage limits at 6.7 % of ibias. A strong-inversion resistor of g/7
(4.5 nS at 1 kHz) would need a W/L of about 3e-5, which cannot be drawn. The diode-degenerated
pair gives go of 0.33 to 0.45 g, but the diode's Vgs leaves the tail with less than 4 Ut at fs,
-20 C, and at 26 nA the tail leaves saturation. A stage with go = g/8 and 0.76 ibias therefore
needs another technique (bulk-driven inputs with degeneration, or several pairs with level-shifted
offsets), or the servo point must use the plain pair's go of about g with a larger Cs or gp, as
bhiquad: architecture (section 12) allows.

## Clamp

The clamp holds Vs between VCM - R and VCM + R. An nfet follower (1/20 um, drain at VDD) sources
current into Cs when Vs falls below VCM - R, and a pfet follower (0.42/320 um, drain at ground)
sinks current when Vs rises above VCM + R. Each follower's gate comes from a diode of its own size
that carries 100 pA with its source at the edge, so the clamp passes 100 pA at its edge. In the
deck the edges are ideal sources.

| edge R, mV | leak at VCM, fs 85 C, pA | greatest leak at VCM, pA | greatest leak at VCM -+ R/2, pA | past the edge for 1 nA sunk, mV | past the edge for 1 nA sourced, mV |
|---|---|---|---|---|---|
| 200 | 6.35 | 6.56 (ff, -20 C) | 12.3 (ff, 85 C) | 191 (fs, 85 C) | 76.7 (ss, 85 C) |
| 350 | 5.22 | 5.22 (fs, 85 C) | 6.05 (fs, 85 C) | 191 (fs, 85 C) | 75.3 (ss, 85 C) |

The leak at Cs is 5 to 6.5 pA with Vs at VCM and up to 12 pA at half the narrow range, against the
10 pA that the servo point assumes. The pfet follower's large n makes it slow to turn on, so Vs
overshoots the upper edge by about 190 mV before the clamp sinks 1 nA. An edge of 200 mV lies well
outside the integral stage's range. A clamp at that range (70 to 100 mV) was not run, and because
its followers sit closer to conduction its leak will be larger than these figures.

## The servo netlist

`bhiquad.circuits.servo.servo(point, ib, name)` writes the servo as one `.subckt` of kit devices,
for a `Point` (gi and gp as shares of g, the limit as a share of ibias, and Cs) and a bias current.
Its integral stage is `cascode16` with a single-unit tail and sink (not sized for the mismatch
window), and its output stage is the `plain` pair, with a second pair from n3 for the proportional
path. Both pairs drive n3 from one load, and Cs is drawn as 10 x 10 um MIM units on vs. It has no
clamp, because the clamp's edges need references that are not yet designed.

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.2 V, pfet loads and their n-well |
| `vss` | supply | ground, nfet body, the capacitor's bottom plate |
| `vcm` | input | 0.7 V, the pairs' reference gates and the unused drains |
| `n3` | input and output | node 3, sensed by the integral stage and the proportional pair, driven by both output pairs |
| `ib` | input | ibias into the servo's own diode of eight 1/16 um units |
| `vcn` | input | gate bias of the integral stage's nfet cascodes |
| `vs` | output | the servo capacitor's node |

Every bias copy is a whole number of 1/16 um units, so gi, gp and the limit must each be a whole
number of sixteenths, and a share such as g/20 is refused. Copies of other widths miss their ratio
(a 4.2/16 um copy of an 8/16 um diode carried 18 % less than its share at tt, 27 C). The function
also refuses an ibias at which any device would carry less than its floor from the table above.
The go of the plain pair is the limit's share of g, so the plan's go = g/8 cannot be asked for
with a limit of ibias.

With gi = gp = g/16, a limit of ibias and Cs = 20 pF at ibias of 1.7 nA, an operating point at tt,
27 C (`tests/test_servo.py`) holds V3 at -1.45 mV with no input and at -1.43 mV with 0.2 ibias
into node 3. Vs moves by 12.45 mV to carry that input, against a hand figure of
0.2 ibias / go = 0.2 x 2 n Ut = 13.45 mV at n = 1.3 (0.93 times). The netlist is not part of any
sign-off configuration.

## Misses and open points

- The integral stage at gi = g/16 holds V3 inside 10 mV at fs, 85 C, 1 kHz only without mismatch
  (9.51 mV for `direct16`, 8.26 mV for `cascode16`). With 4 sigma of its mismatch offset it reads
  17 to 25 mV. No candidate meets the window over mismatch.
- The range of Vs over which the integral stage stays within 1 mV of ideal is 70 to 170 mV from
  VCM, far from the 0.4 V that the plan's go = g/8 assumes.
- No output stage candidate gives go = g/8 with 0.76 ibias over 0.4 V. The plain pair gives go of
  about g with its limit at 98 to 99 % of ibias.
- The clamp's leak (5 to 12 pA) is of the order of the 10 pA leak that the point assumes, and its
  edges come from ideal sources.
- The floors of the bank itself are thin at the low end. A 4/2 um pair unit of the bank carries
  ibias/4 = 0.43 nA at 1.7 nA, under its sf, 85 C floor of 0.47 nA. The bank's pfet cascodes and
  the bench's diode for vcp are drawn from 0.5/1 um units, each of which leaks 6.2 nA at Vgs = 0 at
  fs, 85 C, more than the 1.7 to 2 nA a cascode carries.

## Not run

Mismatch was run at tt, 27 C and 1.7 nA only, on the integral stage only, with 40 samples. The
output stage and the clamp were not run over mismatch. The candidates were run alone, not in the
biquad, and not after extraction. The cascode biases, the clamp edges and the degeneration current
of `triode` come from ideal sources in the decks. No transient (start-up, recovery from a rail)
was run. The servo netlist was run at tt, 27 C only.
