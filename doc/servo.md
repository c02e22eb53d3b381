# DC servo building blocks

The biquad's DC servo holds the redundant state q = C1 V1 + C3 V3 by sensing V3 (node 3 against
VCM) and injecting a current into node 3. It is built from three blocks. An integral stage of
transconductance gi puts gi V3 onto the servo capacitor Cs. An output stage turns the capacitor's
voltage Vs into go Vs, adds the proportional path gp V3 and drives node 3, limited at Ilim. A clamp
keeps Vs inside the output stage's range, so that the capacitor recovers quickly after start-up or
a large step. The servo is drawn with gi = 2/29 g onto Cs = 600 pF, gp = g/29 and go = 1.1 g into
node 3, with Ilim = 1.1 ibias, where g = 2 pi f0 C and ibias = 2 n Ut g. Its output stage is linear
over about 2 n Ut of Vs either side of VCM, and the clamp holds Vs just outside that range. The
behavioural study of the biquad first chose go = g/7 over 0.49 V of Vs with 80 pF. The output
stage candidates below show why no weak-inversion stage gives that, and the servo took the
plain pair's go of about g with a capacitor seven times larger instead (section The servo
netlist).

This note characterises the candidates for each block in transistors of the kit, then the servo
netlist that is built from the chosen ones. The decks hold ideal sources only as bias and stimulus.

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
`taskset -c 0,1`. Two such runs gave identical figures and took 238 s and 211 s (`run_time_s`).

The integral and output decks carry a lone copy of the main transconductor's input device (nfet
16/2 um, gate at VCM, drain 0.15 V above its source, as the sizing places it) at ibias, and g is
taken as ibias/(2 n Ut) with that device's n at the run's corner and temperature. Each gain is
reported against its target share of this g.

## Tail bias

Every candidate is biased as the transconductor bank now is. Its diode, every tail copy and every
sink each sit under an nfet cascode whose gate is on a `vct` line, and `ib` enters at the drain of
the diode's cascode, which is also the diode's gate. `vct` comes from a diode-connected kit device
of the cascode's size that carries one unit's current with its source 4.5 Ut above ground, so every
unit's drain sits at 4.5 Ut at every corner and temperature. The integral stages use 1/16 um units
under 1/20 um cascodes, and the output stages use the bank's 4/16 um units under 2/4 um cascodes.
The old scheme held the diode's drain at the main pair's source voltage through a replica of the
main input device, and held each sink's drain there through replica pair devices.

The move changed the figures of the old candidates as follows, from the last characterisation to
this one.

| figure | before | now | reason |
|---|---|---|---|
| gi/target of `direct16` at 1.7 nA | 1.01 to 1.09 | 1.01 to 1.02 | the diode's and the tail's drains now sit at the same voltage |
| gi/target of `cascode16` at 1.7 nA | 1.03 to 1.14 | 1.09 to 1.12 | as above |
| \|offset\| at 1.7 nA, `direct16`, `direct8`, `cascode16` | 2.98, 1.58, 2.07 mV | 2.34, 1.42, 1.54 mV | tail and sink drains now match |
| \|offset\| of `direct8` at 26 nA | 2.02 mV | 0.87 mV | as above |
| mismatch sigma, `direct16`, `divider8`, `cascode16` | 3.87, 3.20, 2.29 mV | 3.99, 2.51, 2.55 mV | the same seeds on the new bias (the drop of `divider8` was not traced) |
| limit of `plain` | 98.0 to 98.7 % | 99.9 to 100 % | cascoded tails |
| room of `plain` at 1.7 nA | 7.92 Ut | 1.52 Ut (diode cascode, sf 85 C) | the new room also counts the diode's cascode |
| room of `diode` at 1.7 nA | 0.81 Ut | 0.028 Ut (tail cascode, fs -20 C) | the degeneration diode leaves the tail cascode no room |

The windows of the old candidates hardly moved (9.51 to 9.14 mV for `direct16`, 8.26 to 7.75 mV
for `cascode16`), and none of them meets the window with mismatch, before or after. The offset is
now read as the output current at balance over gi rather than as the zero crossing, because a
stage whose pair leaves saturation may not cross zero within the sweep. At tt, 27 C the two readings
of `direct16`, `direct8` and `cascode16` agree within 0.4 uV.

The new scheme has one weak point, which the bank shares. The diode's cascode has as little as
1.59 Ut of room with eight units (sf, 85 C, 1.7 nA) and 0.53 Ut with the 29 units of `mirror15`,
because a unit's Vgs at these currents comes close to the 8.5 Ut that the cascode's source and its
own room need, and closest at ibias/29. The diode then runs at a slightly different drain voltage from its copies. Every room column
below counts it.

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
| nfet 1/160 (8 units) | 0.785 | 7.85 | 0.173 | 1.47 | 1.08 (sf) |
| nfet 2/4 (bank tail cascode) | 3.73 | 37.3 | 0.961 | 1.26 | 14.9 (sf) |
| pfet 3/80 (bank load, 4 units) | 89.1 | 891 | 14.5 | 1.98 | 89.1 (fs) |
| pfet 0.5/1 (bank cascode) | 6,190 | 61,900 | 829 | 2.42 | 6,190 (fs) |
| pfet 0.42/20 | 83.9 | 839 | 13.2 | 2.07 | 83.9 (fs) |
| pfet 1/20 | 181 | 1,810 | 29.0 | 2.03 | 181 (fs) |
| pfet 0.42/80 (4 units) | 25.7 | 257 | 3.69 | 2.26 | 25.7 (fs) |
| pfet 1/80 (4 units) | 55.5 | 555 | 8.21 | 2.19 | 55.5 (fs) |
| pfet 0.42/160 (8 units) | 13.9 | 139 | 1.95 | 2.32 | 13.9 (fs) |
| pfet 1/160 (8 units) | 29.5 | 295 | 4.28 | 2.23 | 29.5 (fs) |
| pfet 0.42/320 (16 units) | 8.0 | 80 | 1.08 | 2.40 | 8.0 (fs) |
| pfet 0.42/1280 (64 units) | 4.76 | 47.6 | 0.501 | 3.07 | 4.76 (fs) |

A chain is a series stack of 0.42/20 or 1/20 um units with one gate, the project's way of drawing
a long device. n is Id/(gm Ut) with gm taken from two more copies whose gates sit 1 mV either side.

The pfet off-current is mostly a channel current and scales with W/L down to about 0.42/320 um,
so a pfet floor can be lowered only by a longer, narrower device. Beyond that it stops falling. A
fit of a + b/L to the 0.42/320 and 0.42/1280 um chains gives a = 3.7 pA, a part that does not
depend on L and that no 0.42 um wide pfet escapes, so no pfet floor falls below about 37 pA. The
nfet off-current of the small sizes is mostly junction leakage, which does not scale with L, so no
nfet floor falls much below 7 pA.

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

Every candidate is an nfet pair with n3 on one gate and VCM on the other, and the current into the
output (toward Cs) rises with V3. The first four take only the B side of a 4/16 um pair into the
output against a separate pfet load, so gi is a quarter of the tail's I/(n Ut). `mirror15` takes both
sides through a pfet mirror.

| candidate | gi target | tail | pair | loads | notes |
|---|---|---|---|---|---|
| `direct16` | g/16 | one 1/16 um unit of an 8-unit diode, ibias/8 | 4/16 um | pfet 0.42/320 um current source at ibias/16 | the A side's drain at VCM |
| `direct8` | g/8 | two units, ibias/4 | 4/16 um | the same chain at ibias/8 | |
| `divider8` | g/8 | four units, ibias/2 | 4/16 um | pfet 0.42/80 um diodes, 1:4 copies of 0.42/320 um | B copy sources, A copy sinks through an nfet 1/16 um mirror |
| `cascode16` | g/16 | two parallel chains of two units | 4/16 um | as `direct16` | nfet 1/20 um cascodes on both drains, tail and sink of four times the area |
| `mirror15` | g/15 | two 1/16 um units of a 29-unit diode, ibias/14.5 | two parallel chains of eight 1/20 um units (2/160 um) | a pfet mirror, each side one chain of 64 units of 0.42/20 um (0.42/1280 um) | no sink and no load reference |

The load reference of the direct candidates is a 0.42/160 um chain fed by a sink equal to the
tail. The cascodes of `cascode16` take their gate from a 1/20 um diode at the pair side's current
with its source 0.15 V above a lone pair device's source. No pfet cascode is used, because a pfet of
the bank's cascode size (0.5/1 um) has a floor of 62 nA.

The figures are taken over the 15 conditions of corner and temperature. The current/floor column
is the least ratio of any device's current to its floor. The range is the least excursion of the
output from VCM (up or down) over which the output current moves by less than gi times 1 mV. The
window is |offset| + 10 pA/gi, the V3 error at fs and sf, 85 C, and the next column adds 4 sigma of
the mismatch offset. The room is the least drain-source voltage of a saturated device at balance.
The gate area counts every device of the candidate as the deck draws it, its own diode included.

| candidate | ibias, nA | gi/target | current/floor | 10 pA/gi, mV | gout at VCM, pS | range, mV | \|offset\|, mV | window, mV | window + 4 sigma, mV | room, Ut | gate area, um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `direct16` | 1.7 | 1.01 to 1.02 | 1.27 | 6.81 | 17.5 | 70 | 2.34 | 9.14 | 25.1 | 1.59 | 690 |
| `direct16` | 26 | 0.97 to 0.99 | 19.4 | 0.48 | 228 | 100 | 0.49 | 0.91 | 16.9 | 4.40 | 690 |
| `direct8` | 1.7 | 0.99 to 1.01 | 2.54 | 3.45 | 32.7 | 80 | 1.42 | 4.87 | 16.2 | 1.59 | 762 |
| `direct8` | 26 | 0.92 to 0.96 | 38.7 | 0.25 | 447 | 70 | 0.87 | 1.10 | 12.4 | 4.38 | 762 |
| `divider8` | 1.7 | 1.02 to 1.06 | 1.38 | 3.34 | 39.2 | 100 | 5.40 | 8.65 | 18.7 | 1.59 | 928 |
| `divider8` | 26 | 0.22 to 0.90 | 19.9 | 0.80 | 468 | 20 | 12.7 | 4.89 | 14.9 | 1.10 | 928 |
| `cascode16` | 1.7 | 1.09 to 1.12 | 1.39 | 6.21 | 4.88 | 90 | 1.54 | 7.75 | 17.9 | 1.59 | 866 |
| `cascode16` | 26 | 1.05 to 1.08 | 21.4 | 0.44 | 14.0 | 170 | 0.61 | 1.01 | 11.2 | 4.49 | 866 |
| `mirror15` | 1.7 | 1.00 to 1.08 | 1.30 | 6.17 | 5.92 | 160 | 0.97 | 7.15 | 9.46 | 0.53 | 2,831 |
| `mirror15` | 26 | 0.12 to 0.87 | 11.5 | 2.77 | 56.1 | 110 | 192 | 58.9 | 61.2 | 0.80 | 2,831 |

`mirror15` holds V3 inside the 10 mV window at fs and sf, 85 C and 1.7 nA with 4 sigma of its
mismatch offset (9.46 mV), and no other candidate does (12.4 to 25.1 mV). It gets there by three
choices. The pfet mirror puts both sides of the pair into the output, so the tail's error is common
to both sides and drops out, and no sink or load reference adds its own. Taking both sides also
doubles gi for a given tail, so each bias error counts once rather than twice at the input. Each
device is then made as large as its floor allows. An nfet pair side carries ibias/29 (59 pA at
1.7 nA), and the least ratio to the floor is 1.30 (the copy at ss, -20 C). A pfet of 0.42 um width
cannot be shorter than about 640 um at that current, because of the 3.7 pA that its drain leaks
at any length, and a wider one cannot carry it at all. The 1,280 um chain leaves 1.2 to 1.3 times
its floor. The pair's 2/160 um keeps its junction leakage low and its
area at 320 um2. Its systematic offset is under 1 mV, against 1.4 to 5.4 mV for the others, because
the mirror's two halves sit at nearly equal drain voltages.

The margin is thin. The 40-sample sigma has a standard error of about 11 %, and a sigma 2
standard errors higher (0.71 mV) would bring the window to 10.0 mV. The cost is area. The pair and
mirror take 1,715 um2, the 29-unit diode with its cascodes another 1,044 um2, against 690 to
930 um2 for the whole of each other candidate. `tests/test_servo_blocks.py` reruns the integral
deck at sf, 85 C and checks this window with the sigma above, and it holds the miss at 26 nA
described next as an expected failure.

`mirror15` fails at 26 nA. A chain of 64 pfet units needs 0.93 to 0.95 V of Vsg at ibias/29 of 26 nA
(0.9 nA, sf and ss, -20 C), which pulls the A side's drain down to within 0.8 to 2.3 Ut of the
pair's source at ss and sf, so the pair leaves saturation there and gi falls to 0.12 to 0.53 of its
target. At tt,
ff and fs the pair keeps 4.3 Ut or more, but gi is still 0.76 to 0.87 of target, outside the 10 %
allowed, against 1.00 to 1.08 at 1.7 nA. No ratio of diode to tail units centres both ends within
10 %. An nfet follower that lowers the mirror's gate below its drain was tried on a draft of the
stage. It found no balance within 40 mV at ff and fs, 85 C, and at tt, 27 C it left the mirror
5.9 Ut of room and 3.6 mV of offset, because the follower's source sits far above its body, so
its Vgs with body effect comes close to the chain's Vsg. A wider mirror or a second parallel chain would fix
26 nA and break the floor at 1.7 nA.

The divider buys nothing. Its copies carry the same ibias/16 as the direct loads, so the floors do
not improve, and every copy's error reaches the input as it would at the pair. At 26 nA its pfet
diodes (0.42/80 um at ibias/4, about 6.5 nA) run well above weak inversion, and at sf, -20 C gi
falls to 0.22 of its target. The cause was not traced further.

The output range is narrow. Without cascodes it is set by the output conductance itself. At
1.7 nA, 17.5 pS against gi of 1.5 nS moves V3 by 1 mV for every 85 mV of Vs, so the range is 70 to
100 mV from VCM. The cascodes of `cascode16` and the long devices of `mirror15` cut gout by 3 to
16 times, and the range grows to 90 to 170 mV. Note that this range is also the range of Vs that
the output stage can use.

### Offset over mismatch

Each `mismatch_NAME.sp` run holds 5 copies of one candidate at tt, 27 C and ibias of 1.7 nA, each
with its output turned back onto its own n3 through a gain of 10, so one operating point gives
every copy's input offset. Eight seeds give 40 samples a candidate. The hand figure adds in
quadrature the pair (sqrt(2) sigma(Vt)) and the current errors of the bias devices. Each error is
sigma(Vt)/(n Ut) of its device, with the MISMATCH constants of `bhiquad/pdk/sky130.py` and n from
the tt, 27 C leakage run, and reaches the input as 2 n Ut times that error in the B-side
candidates (tail, sink, load and reference), and as n Ut times it in `mirror15` (the two mirror
halves only), with the pair's n.

| candidate | sigma, mV | mean, mV | Pelgrom, mV | ratio |
|---|---|---|---|---|
| `direct16` | 3.99 | -1.63 | 4.20 | 0.95 |
| `direct8` | 2.83 | -1.74 | 3.39 | 0.84 |
| `divider8` | 2.51 | 4.41 | 2.86 | 0.88 |
| `cascode16` | 2.55 | -1.12 | 2.89 | 0.88 |
| `mirror15` | 0.579 | -0.090 | 0.531 | 1.09 |

The simulated and hand figures agree within 2 standard errors for every candidate. For `mirror15`
the hand figure splits into 0.43 mV from the pair and 0.31 mV from the mirror, whose large n (3.1
for the 0.42/1280 um chain) makes its current error small for its Vt error.

## Output stage

Each candidate drives an output held at VCM, as node 3 sits. The bias follows the bank as described
under Tail bias: a diode of two 4/16 um units, tails and a sink of 4/16 um units, each under a 2/4 um
cascode on `vct`, and load chains of four 3/20 um pfet units. The pair devices of the nfet
candidates are four 4/16 um units a side, limited at ibias.

| candidate | design | target go |
|---|---|---|
| `plain` | one pair on a tail of 2 ibias | g |
| `triode` | split tails of ibias, a 1/20 um nfet between the sources, its gate from a diode of its own size at ibias/16 whose source sits at a replica pair source | g/8 |
| `diode` | one pair on a tail of 2 ibias, a diode-connected pair device under each input device | g/2.3, the most a single diode can give |
| `well` | a well-input pfet pair (1/80 um chains) on a pfet tail of ibias, each input in its own n-well (Vs and VCM) with its gate on ground, each drain into an nfet diode, the A copy sinking from the output and the B copy reaching it through a pfet mirror (1/80 um) | g/7 |
| `well_diode` | `well` with a pfet diode (1/80 um, in one n-well on the tail node) under each input | g/7 |

In the well-input pair the n-well is the input, and its transconductance is the body effect's
(n - 1)/n of the source's. The output swings by the whole tail, so the limit is the tail of ibias.

Vs is swept 0.5 V either side of VCM. The 1 % figure is the least |Vs - VCM| at which the output's
change departs by 1 % from go (Vs - VCM). The tanh(1) figure is the least |Vs - VCM| at which the
output reaches 0.7616 of the smaller of its currents at the ends of the sweep, which is the limit.
The study's stage, 1.05 ibias tanh(go Vs/(1.05 ibias)) at go = g/7, gives 0.71 ibias at 0.4 V and
0.80 ibias at 0.49 V, and the column at 0.4 V compares with the first. The room is the least
drain-source voltage of a saturated device at balance. The input columns give the current that the
stage draws from Vs at VCM and its greatest magnitude over the sweep, which Cs would have to supply.

| candidate | ibias, nA | go/g | limit, % of ibias | 1 %, mV | tanh(1), mV | at 0.4 V, % | room, Ut | current/floor | input at VCM, pA | input peak, pA | gate area, um2 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `plain` | 1.7 | 0.96 to 0.99 | 100 | 10 | 56 | 100 | 1.52 | 1.90 | 0 | 0 | 1,568 |
| `plain` | 26 | 0.87 to 0.93 | 99.9 | 14 | 64 | 99.9 | 4.39 | 29.1 | 0 | 0 | 1,568 |
| `triode` | 1.7 | 0.122 to 0.130 | 6.72 | 2 | 18 | 6.72 | 1.52 | 1.90 | 0 | 0 | 2,008 |
| `triode` | 26 | 0.119 to 0.125 | 6.72 | 2 | 22 | 6.67 | 4.39 | 29.1 | 0 | 0 | 2,008 |
| `diode` | 1.7 | 0.095 to 0.451 | 12.1 | 2 | 42 | 12.1 | 0.028 | 1.90 | 0 | 0 | 2,080 |
| `diode` | 26 | 0.0008 to 0.377 | 0.09 | 2 | 36 | 0.09 | 0.005 | 4.16 | 0 | 0 | 2,080 |
| `well` | 1.7 | 0.099 to 0.156 | 9.24 | 22 | 28 | 41.0 | 1.52 | 1.53 | 3.65 | 1,491 | 1,600 |
| `well` | 26 | 0.042 to 0.074 | 1.94 | 44 | 14 | 13.0 | 4.46 | 23.1 | 2.24 | 24,690 | 1,600 |
| `well_diode` | 1.7 | 0.016 to 0.068 | 2.02 | 10 | 50 | 7.69 | 0.43 | 0.34 | 3.65 | 745 | 1,760 |
| `well_diode` | 26 | 0.0012 to 0.026 | 0.23 | 8 | 76 | 0.54 | 0.053 | 0.37 | 2.25 | 1,708 | 1,760 |

The plain pair behaves as a weak-inversion pair should. It reaches go of about g, holds its limit
within 0.1 % of ibias at every corner and temperature, and reaches tanh(1) of its limit 56 to 64 mV
from VCM. Its own floors hold with 1.9 times to spare, the least at the pfet load. Its least room is
the diode's cascode (1.52 Ut, sf, 85 C), and its tail and tail cascode keep 4.45 and 8.8 Ut.

The well-input pair comes closest to the study's stage, but only at 1.7 nA and only above VCM.
The table below gives it at every condition. The room columns are the pfet tail, the B input (from
the tail node to its drain, which the A input matches at balance), the bias sink and its cascode,
and the diode's cascode.

| ibias, nA | corner, temperature | go/g | at +0.5 V, % | at -0.5 V, % | at +0.4 V, % | at -0.4 V, % | 1 %, mV | tanh(1), mV | input at VCM, pA | input peak, pA | tail, Ut | B input, Ut | sink, Ut | sink cascode, Ut | diode cascode, Ut |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.7 | tt, -20 C | 0.127 | 85.4 | -79 | 75.1 | -82.3 | 40 | 262 | 1.65 | 290 | 29.4 | 11.9 | 4.58 | 26.7 | 10.2 |
| 1.7 | tt, 27 C | 0.135 | 81.8 | -90.3 | 70.8 | -78.4 | 46 | 300 | 2.25 | 13.5 | 27.8 | 9.17 | 4.6 | 25.5 | 5.93 |
| 1.7 | tt, 85 C | 0.145 | 78.1 | -85.1 | 66.8 | -72.7 | 54 | 314 | 2.96 | 6.76 | 26.1 | 6.9 | 4.61 | 24.2 | 2.3 |
| 1.7 | ss, -20 C | 0.132 | 85.9 | -34.9 | 76 | -74 | 38 | 108 | 1.14 | 1,060 | 26.2 | 14.3 | 4.55 | 22.9 | 11.1 |
| 1.7 | ss, 27 C | 0.139 | 82.6 | -87.9 | 71.9 | -79.5 | 44 | 296 | 1.74 | 76.8 | 25 | 11.1 | 4.57 | 22.3 | 6.69 |
| 1.7 | ss, 85 C | 0.149 | 78.9 | -87 | 67.8 | -74.5 | 52 | 308 | 2.45 | 6.25 | 23.9 | 8.56 | 4.59 | 21.5 | 2.91 |
| 1.7 | ff, -20 C | 0.124 | 85 | -92 | 74.2 | -82.2 | 44 | 294 | 2.17 | 41.6 | 32.7 | 9.58 | 4.61 | 30.5 | 9.28 |
| 1.7 | ff, 27 C | 0.131 | 81 | -88 | 69.7 | -76.1 | 50 | 308 | 2.77 | 6.58 | 30.5 | 7.19 | 4.62 | 28.7 | 5.18 |
| 1.7 | ff, 85 C | 0.14 | 77.2 | -78.8 | 65.8 | -67.8 | 70 | 334 | 3.47 | 7.28 | 28.4 | 5.24 | 4.64 | 26.9 | 1.72 |
| 1.7 | sf, -20 C | 0.138 | 88.1 | -9.24 | 78.3 | -56.5 | 38 | 28 | 0.876 | 1,490 | 24.3 | 18.3 | 4.54 | 20.5 | 8.94 |
| 1.7 | sf, 27 C | 0.146 | 84.9 | -82.6 | 74.3 | -81.3 | 42 | 282 | 1.48 | 212 | 23.4 | 14.6 | 4.57 | 20.2 | 4.89 |
| 1.7 | sf, 85 C | 0.156 | 81.2 | -89.4 | 70.2 | -77.2 | 50 | 304 | 2.19 | 9.84 | 22.5 | 11.5 | 4.59 | 19.8 | 1.52 |
| 1.7 | fs, -20 C | 0.114 | 82.2 | -77.8 | 71.3 | -69.7 | 74 | 312 | 2.44 | 24.8 | 34.8 | 5.35 | 4.61 | 33.2 | 11.4 |
| 1.7 | fs, 27 C | 0.109 | 76.5 | -63 | 65 | -55.2 | 36 | 280 | 3.02 | 6.84 | 32.2 | 3.7 | 4.62 | 30.9 | 6.98 |
| 1.7 | fs, 85 C | 0.0986 | 68.5 | -47.3 | 56.4 | -41 | 22 | 254 | 3.65 | 7.5 | 29.6 | 2.54 | 4.64 | 28.7 | 3.15 |
| 26 | tt, -20 C | 0.061 | 47.6 | -23.5 | 39.1 | -36.6 | 66 | 166 | 0.524 | 15,200 | 21.7 | 15.9 | 4.49 | 18.2 | 14.2 |
| 26 | tt, 27 C | 0.0626 | 43.1 | -44.8 | 35.3 | -38.5 | 74 | 340 | 1.05 | 2,060 | 20.5 | 12.8 | 4.52 | 17.4 | 9.72 |
| 26 | tt, 85 C | 0.065 | 39 | -41.2 | 31.8 | -33.5 | 100 | 354 | 1.63 | 91.6 | 19.4 | 10.1 | 4.54 | 16.7 | 5.91 |
| 26 | ss, -20 C | 0.0646 | 49.9 | -5.27 | 41.1 | -23 | 62 | 36 | 0.434 | 22,300 | 18.7 | 18.1 | 4.46 | 14.6 | 15.1 |
| 26 | ss, 27 C | 0.0661 | 45 | -38.2 | 36.9 | -39.3 | 68 | 286 | 0.492 | 7,010 | 17.9 | 14.7 | 4.49 | 14.4 | 10.5 |
| 26 | ss, 85 C | 0.0687 | 40.7 | -44.5 | 33.2 | -36.2 | 80 | 342 | 1.13 | 375 | 17.2 | 11.7 | 4.52 | 14.2 | 6.55 |
| 26 | ff, -20 C | 0.0574 | 45.4 | -38.7 | 37.2 | -39.6 | 74 | 290 | 1.07 | 6,820 | 24.8 | 13.7 | 4.53 | 21.7 | 13.3 |
| 26 | ff, 27 C | 0.0588 | 41.2 | -42.9 | 33.6 | -35.4 | 96 | 354 | 1.55 | 447 | 23.1 | 11 | 4.55 | 20.4 | 8.97 |
| 26 | ff, 85 C | 0.0595 | 37 | -35.7 | 30 | -29.2 | 150 | 362 | 2.12 | 24.9 | 21.6 | 8.61 | 4.56 | 19.2 | 5.28 |
| 26 | sf, -20 C | 0.0703 | 53.6 | 1.94 | 44.3 | -13 | 58 | 14 | 2.01 | 24,700 | 17 | 21.9 | 4.46 | 12.3 | 12.9 |
| 26 | sf, 27 C | 0.0716 | 48.3 | -31.9 | 39.8 | -39.8 | 62 | 220 | 0.135 | 11,300 | 16.5 | 17.9 | 4.49 | 12.5 | 8.68 |
| 26 | sf, 85 C | 0.0742 | 43.6 | -48 | 35.7 | -39.4 | 72 | 338 | 0.883 | 797 | 16.1 | 14.3 | 4.52 | 12.6 | 5.04 |
| 26 | fs, -20 C | 0.0486 | 40.7 | -31.4 | 33.1 | -30.7 | 90 | 286 | 1.31 | 4,360 | 26.5 | 9.84 | 4.53 | 24.1 | 15.4 |
| 26 | fs, 27 C | 0.0456 | 35.5 | -29.8 | 28.5 | -24.8 | 50 | 320 | 1.74 | 289 | 24.4 | 7.87 | 4.55 | 22.4 | 10.8 |
| 26 | fs, 85 C | 0.0418 | 29.3 | -23.6 | 23.2 | -19.4 | 44 | 314 | 2.23 | 21.2 | 22.4 | 6.24 | 4.56 | 20.9 | 6.79 |

At 1.7 nA its go is g/10 to g/6.4 (g/7 wanted), linear within 1 % over 22 to 74 mV, and its own
tanh(1) point lies 254 to 334 mV from VCM wherever its input well stays reverse-biased. With a tail
of ibias it gives 56 to 78 % of ibias at +0.4 V, against the 71 % of the study's stage, and 68 to
88 % at +0.5 V, so a tail of about 1.3 ibias would be needed to follow the study's curve at fs,
85 C, the condition that loses most. Below VCM it fails. Its tail node sits one pfet Vsg above
ground (0.44 to 0.67 V), so as Vs falls below VCM the A input's p+ source is forward-biased into its
well by up to that voltage less Vs. The tail node sits highest at -20 C, and there the output
collapses between 0.4 and 0.5 V below VCM (9 to 35 % of ibias at -0.5 V at sf and ss) and the
input draws up to 1.5 nA from Vs. At VCM the input well leaks 0.9 to 3.7 pA onto Cs, which comes on top of
the 10 pA that the point assumes. The pair B's room falls to 2.5 Ut at fs, 85 C. At 26 nA the 1/80 um
inputs leave weak inversion (13 nA a side), go falls to g/24 to g/13, and the forward current at
-0.5 V reaches 25 nA. The floors rule out a wider input device, because a 1/80 um pfet chain at
ibias/2 of 1.7 nA carries only 1.5 times its floor.

Note that the device model carries the junctions of source and drain to the n-well, but not the
junction of each input's own n-well to the substrate. That junction hangs on Vs too, so the leak
onto Cs above is a lower bound.

Source degeneration (`well_diode`) divides go by 2 to 6 more, to g/63 to g/15, and its diodes leave
the pfet tail 0.43 Ut of room at 1.7 nA and its devices at a third of their floor. It is not worth
pursuing.

The triode and diode candidates are unchanged in kind. The weak-inversion nfet between the split
tails gives the target go (0.12 g), but its current grows exponentially with the voltage across it,
so it is linear for only 2 mV and limits at 6.7 % of ibias. A strong-inversion resistor of g/7
(4.5 nS at 1 kHz) would need a W/L of about 3e-5, which cannot be drawn. The diode-degenerated
pair gives go of up to 0.45 g, but the diode's Vgs leaves the tail cascode no room
at fs, -20 C, and at 26 nA the tail leaves saturation.

No candidate gives go = g/7 with 0.80 ibias at 0.49 V either side of VCM. A multi-tanh arrangement
(pairs with offset inputs) was not tried, because offsets of 100 mV or more cannot come from area
ratios in weak inversion (a ratio of about 20 per 100 mV at n = 1.3) and would need level shifters of
their own. The servo point can instead use the plain pair's go of about g with a larger Cs or gp,
as bhiquad: architecture (section 12) allows.

## Clamp

The clamp holds Vs within about 80 to 155 mV of VCM, at every condition but one, with two
comparators, one for each edge, built by `bhiquad.circuits.clamp.clamp_lines(prefix)`. Each comparator is an nfet pair on a tail of four
bias units, with one side a single 1/20 um device and the other a chain of 1/20 um units. A pfet
mirror of 0.42/320 um chains takes the chain's current onto a switch node, which a sink of two
units pulls down. The chain's gate is on vs for the upper edge and on vcm for the lower edge. The pair trips where its two sides carry equal
currents, which is n Ut ln(K) from VCM for a chain of K units. The switch node then swings from
near ground to near VDD within a few mV of Vs and turns on the output device. The upper output is
an nfet chain of 0.42/80 um from vs to ground, and the lower output is a 4/16 um nfet follower from
VDD into vs.

| part | upper edge | lower edge | current at the trip, share of ibias | floor, pA |
|---|---|---|---|---|
| tail | 4 units (1/16 um under 1/20 um) | 4 units | 1/29 a unit | 31.5 (unit), 26.7 (cascode) |
| pair, gate on vs | chain of 16 units of 1/20 um | 1/20 um | 2/29 | 10.8 (the 1/160 um chain bounds the longer chains), 26.7 |
| pair, gate on vcm | 1/20 um, drain at VDD | chain of 14 units of 1/20 um | 2/29 | 26.7, 10.8 |
| mirror, diode and copy | 0.42/320 um chains | 0.42/320 um chains | 2/29 | 80 |
| sink | 2 units on the switch node | 2 units | 1/29 a unit | 31.5, 26.7 |
| output | nfet 0.42/80 um, drain on vs | nfet 4/16 um, source on vs | | |

| port | function |
|---|---|
| `vdd` | 1.2 V, the mirrors' source and n-well, the lower follower's drain |
| `vss` | ground, every nfet body |
| `vcm` | 0.7 V, the reference gate of each pair |
| `vs` | the servo capacitor's node, sensed by the pair gates and driven by both outputs |
| `ib` | gate line of the servo's bias units |
| `vct` | gate line of the units' cascodes |

The clamp takes 12 of the servo's units (12/29 ibias, `BIAS_UNITS`) when a side trips and about
8 at rest, where the sinks carry only what the mirror copies pass. `FLOORS` lists each biased part
with its floor and its share at the trip, in the form that the servo's floor check reads. Away
from an edge a pair side, its mirror and its sink carry less by design. The tail carries four units
because of the mirror. A pfet at ibias/29 meets its floor only as a chain of about 0.42/1280 um,
and an earlier version of the deck with such mirrors on two-unit tails showed that at 26 nA their
Vsg leaves the upper pair's chain no room at ss and sf at every temperature. At 2/29 ibias a
0.42/320 um chain meets its floor with 1.43 times to spare and needs less Vsg.

A follower whose gate sits at a fixed voltage was not used. Its current rises e-fold per Ut, so
with an edge 100 mV from VCM it already passes exp(-100 mV / Ut) of the edge current at VCM, which
at 27 C is 2.5 pA at 1.7 nA and 38 pA at 26 nA, against the 10 pA that the servo point allows in
all. The comparators keep their outputs off until the trip. At rest the upper output's gate sits
within 10 mV of ground and the lower follower's gate about 0.7 V below vs, so only the two nfet
diffusions on vs leak, and no pfet junction faces vs.

### Characterisation

`clamp.sp` writes the subcircuit from `clamp_lines("clamp")` and biases it from a 29-unit diode
under cascodes at ibias, with `vct` made as in the other decks. At each ibias it sweeps Vs twice.
The leak is read over VCM +- 75 mV in 5 mV steps with a gmin of 1e-15 S, because ngspice's default
gmin puts 1 pS across every junction. The edges are read over VCM +- 400 mV in 0.5 mV steps at the
default gmin, each as the first point at which the clamp takes ibias/14.5, the integral stage's
whole tail, and an edge that is not reached reads 10 V past the sweep. The currents and room of
the biased devices are read at each edge, where the comparator must work. All figures come from
the command under Running the characterisation. Two runs of it gave identical clamp figures in
228.5 s and 316.0 s (`run_time_s`, the second on a busier machine), and a clamp run takes about
4 s.

A positive leak is drawn out of vs. Each figure is the greatest or least over the 15 conditions,
with the condition where it occurs.

| ibias, nA | leak at VCM, pA | at VCM + 50 mV, pA | at VCM - 50 mV, pA | at VCM with 1 pS gmin, pA | upper edge, mV | lower edge, mV | current/floor | room, Ut |
|---|---|---|---|---|---|---|---|---|
| 1.7 | 0.254 (sf, 85 C) | 0.305 (sf, 85 C) | 0.240 (sf, 85 C) | 1.73 (sf, 85 C) | 82.5 (ff, -20 C) to 106.5 (ss, 85 C) | 81.5 (ff, -20 C) to 105 (ss, 85 C) | 1.43 (upper mirror diode, fs, 85 C) | 4.42 (lower tail unit, fs, -20 C) |
| 26 | 0.256 (sf, 85 C) | 0.297 (sf, 85 C) | 0.241 (sf, 85 C) | 1.72 (sf, 85 C) | 111.5 (ff, -20 C) to 262.5 (sf, -20 C) | 112 (ff, -20 C) to 139 (fs, 85 C) | 22.4 (upper mirror diode, tt, 85 C) | 0.48 (upper chain, sf, -20 C) |

Within VCM +- 50 mV the leak reaches 0.305 pA and within VCM +- 75 mV 0.380 pA, both at sf, 85 C
and either ibias. At gi of 1.7 nS, 0.3 pA moves V3 by about 0.2 mV. The leak hardly depends on
ibias or Vs, because it is mostly the off current of the upper output, whose gate sits a few mV
above ground. With the default gmin it reads 1.72 to 1.73 pA, which is 1 pS across each of the
two diffusions on vs plus that off current.
Neither figure holds the kit's junction leakage, because the decks give no diffusion areas, so
the leak must be read again after extraction.

At 1.7 nA both edges lie inside 80 to 110 mV at every condition, above the output stage's need of
53 to 75 mV and inside the 160 mV range of `mirror15` at 1.7 nA. The least room there is the
4.5 Ut that `vct` sets for every unit. At 26 nA the pair runs in moderate inversion,
so n and the edges grow, to 111.5 to 142.5 mV at every condition but sf. The upper comparator
at sf leaves the least room, because its pfet diode needs a large Vsg at 26 nA while the chain's
source follows the short device on vcm. The rooms under 4 Ut at 26 nA are these.

| condition | upper edge, mV | upper chain, Ut | lower tail cascode, Ut |
|---|---|---|---|
| sf, -20 C | 262.5 | 0.48 | 4.21 |
| sf, 27 C | 155.5 | 1.66 | 3.81 |
| sf, 85 C | 151 | 2.72 | 3.33 |
| fs, -20 C to 85 C | 113 to 140.5 | 5.32 to 6.19 | 1.78 to 1.89 |
| ss, -20 C to 85 C | 117.5 to 142.5 | 4.04 to 4.98 | 1.94 to 2.19 |
| tt, -20 C to 85 C | 113 to 140 | 7.30 to 7.82 | 2.55 to 3.09 |
| ff, 27 C and 85 C | 123.5 and 139 | 7.41 and 6.72 | 3.61 and 3.18 |

The lower tail's cascode loses room because the pair's source follows Vs down to the lower edge.
The lower edge still reaches ibias/14.5 at every condition.

### Hand figure

At tt, 27 C and 1.7 nA the run gives n = Id/(gm Ut) of each short pair device at its edge, and
n Ut ln(K) gives the edge by hand. `tests/test_servo_clamp.py` holds the ratio between 0.9 and 1.1.

| edge | K | n | hand, mV | simulated, mV | ratio |
|---|---|---|---|---|---|
| upper | 16 | 1.310 | 93.9 | 93.0 | 0.99 |
| lower | 14 | 1.314 | 89.7 | 92.0 | 1.03 |

## The servo netlist

    bhiquad build servo --cs 600p --ib 1.7n --out build/blocks

writes `servo.spice`, one `.subckt servo` of kit devices from `bhiquad.circuits.servo.servo()`,
with the clamp of `bhiquad.circuits.clamp` inside. It has no layout yet.

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.2 V, pfet loads, mirrors and their n-wells |
| `vss` | supply | ground, every nfet body, the capacitor's channel |
| `vcm` | input | 0.7 V, the pairs' reference gates and the A sides' drains |
| `n3` | input and output | node 3, sensed by the integral stage and the proportional pair, driven by the output and proportional pairs |
| `ib` | input | ibias into the integral side's diode of 29 units of 1/16 um |
| `ibo` | input | ibias into the output side's diode of 10 units of 0.8/16 um |
| `vct` | input | gate line of every tail cascode, as the bank's |
| `vs` | output | the servo capacitor's node |

| block | design | share |
|---|---|---|
| integral stage | `mirror15`: a tail of 2 units, each pair side two chains of eight 1/20 um nfet units, a pfet mirror of 0.42/1280 um chains, both sides onto vs | gi = 2/29 g |
| output stage | a tail of 22 units of 0.8/16 um under 0.42/4 um cascodes (ibias/10 each), eight 4/16 um units a side, the B sides into n3 and the A sides into vcm, a load of 3/80 um pfet chains copying a sink of 11 units | go = 1.1 g, limit 1.1 ibias |
| proportional pair | a tail of 2 units, 1/20 um devices, the B side into n3, its half of the tail added to the load's reference | gp = g/29 |
| clamp | the two comparators of section Clamp | edges at about 80 to 110 mV at 1.7 nA |
| capacitor | 89 nfet units of 50/20 um, gate on vs, source, drain and body on vss | 600 pF at the least density |

The output side's units run at the bank's current density, so the bank's `vct` serves both sides.
Its limit is 1.1 ibias because the plain pair reaches only tanh(1) = 0.76 of its limit at the
study's range edge, and a limit of ibias would leave the servo at 0.76 ibias against a need of
0.76 ibias. The capacitor's units are 50/20 um because the kit's combined models take L only up
to 20 um, and with 10/10 um units the netlist had 1,015 devices and a DC bench of three copies took 7.4
minutes. The
least density over the corners and temperatures at VCM - 0.1 V is 6.789 fF/um2
(`benches/mos_cap.sp`), so the netlist rounds the unit count up at that density. The kit models no
gate tunnelling, so the capacitor's gate leak is unknown. The netlist has 554 devices.

`servo()` refuses an ibias at which a biased device would carry less than its floor (ten times
its greatest off-current over the corners at 85 C), which allows 1.7 nA. The clamp's outputs are
off inside its edges by design, so they are the one exception to that rule. Their current onto vs
is held instead by the op window, which the `servo_window` row reads with the clamp in place.

### Rows under sign-off

`signoff run signoff/biquad.toml` runs two benches on the servo's schematic at tt, ss, ff, sf and
fs, at -20, 27 and 85 C and at ibias of 1.7 and 26 nA only, the ends of the tuning sweep. `vct`
comes from two 2/4 um diodes at ibias with their source 4.5 Ut above ground, and g = ibias/(2 n Ut)
from a lone 16/2 um main input device and two copies 1 mV apart. `benches/servo_gain.sp` holds n3 and
vs by sources for the gains, then frees vs with node 3 50 mV off so that the clamp holds vs at
its edge, and holds vs at each edge for what the output carries there. `benches/servo_hold.sp`
closes the loop on node 3 and pushes 10 pA into vs and draws it out, with no input and with 0.76
ibias into node 3 and out of it. Every figure comes from a handful of operating points, because
under the sign-off's compatibility mode every point of a DC sweep through this netlist starts
gmin stepping afresh. The configuration sets gmin to 1e-14 S. At the default 1 pS, the gmin
across every junction adds up along the long chains to a share of their current, and gi read
8.6 % higher at tt, 27 C, 1.7 nA. At 1e-14 S gi moves 0.06 % from 1e-15 S, which took 25 times
longer.

The table gives each row's range over the 15 conditions at each ibias, from the run of that
command on this netlist (11.8 minutes on two cores).

| row | limit | 1.7 nA | 26 nA | misses |
|---|---|---|---|---|
| `servo_gi`, gi against 2/29 g | +-10 % | -10.1 (ss, -20 C) to -6.1 % | -88.5 (sf, -20 C) to -16.7 % | ss, -20 C at 1.7 nA, every condition at 26 nA |
| `servo_gp`, conductance on n3 against g/29 | +-10 % | +21.3 to +28.5 % (sf, 85 C) | +15.2 to +20.5 % | every condition |
| `servo_go`, go against 1.1 g | +-10 % | -1.9 to +0.1 % | -9.0 (ss, -20 C) to -4.3 % | none |
| `servo_reach`, output at either clamp edge over ibias | at least 76 % | 98.5 (fs, 85 C) to 102 % | 103 to 105 % | none |
| `servo_clamp_range`, gi at the nearer edge over gi at VCM | at least 90 % | 99.2 to 101 % | 95.0 (fs, 85 C) to 99.9 % | none |
| `servo_window`, V3 with 10 pA either way | at most 10 mV | 4.98 to 7.27 mV (fs, 85 C) | 0.78 to 491 mV (sf, -20 C) | ss and sf at 26 nA |
| `servo_carry`, V3 with 0.76 ibias either way and the leak | at most 10 mV | 5.04 to 7.36 mV (fs, 85 C) | 0.88 to 545 mV (sf, 85 C) | ss and sf at 26 nA |
| `servo_room`, least drain-source voltage over Ut | at least 4 | 0.33 (sf, 85 C) to 4.4 | 0.016 (sf, -20 C) to 4.36 | 24 of 30 |

At 1.7 nA the servo holds node 3 inside the op window at every condition, with the leak and with
its whole 0.76 ibias, and its output carries 98 % of ibias or more at the clamp's edges. The misses
have three causes. At 26 nA the integral stage's pfet mirror needs so much Vsg that its pair leaves
saturation at ss and sf, as in section Integral stage, and gi falls to 0.12 to 0.51 of its share,
so V3 leaves the window there. The same cause acts inside the sweep, where no row runs. At the
demo point's ibias (*Sizing the biquad*, section The demo point) gi misses at every condition, and
V3 leaves the window at sf, -20 C from that ibias up. gp is 15 to 29 % over its share at every
condition because the load's and the output pair's drain conductance on n3 add to the
proportional pair's, g/136 to g/102 at 1.7 nA. The room is short at the 29-unit diode's own
cascode, as in section Tail bias (0.33 Ut at sf, 85 C), and at 26 nA at the integral pair's A side. An earlier run of the same
command with four output pair units a side read go 7.8 to 14.2 % low at 26 nA, where each unit
carried 7 nA in moderate inversion, and the clamp range 70.3 % at fs, 27 C, 1.7 nA. Eight units a
side put both inside their limits.

A hand figure holds one point of each bench at tt, 27 C, 1.7 nA. 10 pA against gi of 2/29 g
(1.888 nS) gives 5.30 mV, and 5.78 mV with the gi that the gain bench reads (8.4 % under its
share). The hold bench reads 5.81 mV, the rest being the clamp's leak and the integral stage's
offset. To carry 0.76 ibias the output pair's vs must move by 0.76/1.1 x 2 n Ut = 46.5 mV at
n = 1.3 if the pair were linear, and by 2 n Ut atanh(0.76/1.1) = 57.1 mV along its tanh. The bench
reads 52.7 mV, between the two. `tests/test_servo.py` runs an operating point at tt, 27 C with 0.4 ibias
and holds the shift of vs within 15 % of the same hand figure (24.5 mV). The servo's loop on 5 pF,
its start-up and its DC step are compared with hand figures in the guide *Servo loop on node 3*.

## Misses and open points

- The servo netlist misses these rows of the biquad's configuration (section The servo netlist):
  gi at 26 nA (-16.7 to -88.5 %) and at ss, -20 C, 1.7 nA (-10.1 %), gp at every condition (+15 to
  +29 %), the window and the carry at 26 nA, ss and sf (up to 491 and 545 mV), and the room at 24
  of 30 conditions (0.016 to 3.96 Ut). The rows run at 1.7 and 26 nA only. Inside the sweep gi
  also misses at every condition at the demo point's ibias, and the window misses at sf, -20 C
  from that ibias up.
- All block decks of this note ran at ngspice's default gmin of 1 pS, which the servo netlist's
  benches found large against pA currents in long chains (gi 8.6 % apart). The off-currents of the
  small nfet sizes in section Off-current floors are mostly that gmin across the drain junction
  rather than the kit's junction leakage, because the decks give no diffusion areas.
- `mirror15` holds V3 inside the 10 mV window at fs and sf, 85 C and 1.7 nA with 4 sigma of its
  mismatch offset (9.46 mV), with 0.54 mV to spare, which is within the 40-sample sigma's
  uncertainty. It costs 2,831 um2 of gate.
- `mirror15` misses gi at 26 nA. Its pair leaves saturation at ss and sf (gi 0.12 to 0.53 of
  target), and where it stays saturated gi is 0.76 to 0.87 of target.
- The diode's cascode under the bank's `vct` scheme keeps 0.53 to 1.59 Ut of room at sf, 85 C,
  1.7 nA, under the 4 Ut that the other saturated devices keep.
- The range of Vs over which an integral stage stays within 1 mV of ideal is 70 to 170 mV from
  VCM, far from the 0.49 V that the study's go = g/7 assumes.
- No output stage candidate gives go = g/7 with 0.80 ibias at 0.49 V. The well-input pair gives
  go of g/10 to g/6.4 at 1.7 nA and 56 to 78 % of ibias at +0.4 V, but its input well forward-biases
  below VCM, its input leaks 0.9 to 3.7 pA onto Cs at VCM, and at 26 nA its go falls to g/24 to
  g/13. The plain pair gives go of about g with its limit at 99.9 to 100 % of ibias.
- The clamp's upper edge at 26 nA moves out to 262.5 mV at sf, -20 C, and to 151 and 155.5 mV at
  sf, 85 and 27 C, because the upper chain keeps 0.48 to 2.72 Ut of room below its pfet mirror.
  `tests/test_servo_clamp.py` holds the sf, -20 C case as a listed miss. At 26 nA the lower tail's
  cascode keeps 1.78 to 3.81 Ut at its edge, under 4 Ut, at every condition but sf and ff at -20 C.
- The clamp's edges at 26 nA (111.5 to 142.5 mV at every condition but sf) lie beyond the 110 mV
  range of `mirror15` at that ibias.
- The clamp takes 12/29 ibias when a side trips and about 8/29 at rest, which the servo's supply
  share must count.
- The floors of the bank itself are thin at the low end. A 4/2 um pair unit of the bank carries
  ibias/4 = 0.43 nA at 1.7 nA, under its sf, 85 C floor of 0.47 nA. The bank's pfet cascodes and
  the bench's diode for vcp are drawn from 0.5/1 um units, each of which leaks 6.2 nA at Vgs = 0 at
  fs, 85 C, more than the 1.7 to 2 nA a cascode carries.

## Not run

Mismatch was run at tt, 27 C and 1.7 nA only, on the integral stage only, with 40 samples. The
output stage and the clamp were not run over mismatch, so the rest offset of Vs that an output
stage's own offset causes is not known. The candidates were run alone, not in the biquad, and not
after extraction, so the junction of each well-input device's n-well to the substrate is missing.
The cascode biases, the `vct` lift and the degeneration current of `triode` come from ideal
sources in the decks. No transient (start-up, recovery from a rail) was run, so the clamp's loop
through its high-impedance switch node onto Cs has not been checked for stability or ringing.
The decks give no diffusion areas, so the clamp's leak holds no junction leakage of its own.
The servo netlist was run on its schematic only, without mismatch, and its benches give no
diffusion areas either.
