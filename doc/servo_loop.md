# Servo loop on node 3

Below f0 node 3 of the biquad looks like its capacitor C alone, and the DC servo closes a loop
around it. The servo's integral stage puts gi V3 onto the servo capacitor Cs, and its output and
proportional pairs draw go Vs + gp V3 out of node 3. Node 3 then behaves as a parallel resonator:

    V3 / I = s / (C (s^2 + s gp/C + gi go/(C Cs)))

Its impedance peaks at the loop's corner w_c = sqrt(gi go/(C Cs)), where it reads 1/gp, and the
damping is zeta = gp / (2 sqrt(C gi go/Cs)). Two benches measure this loop on the servo netlist of
`bhiquad.circuits.servo` with C = 5 pF at node 3, and a runner compares the figures with these
formulas. The ideal sources and the 5 pF capacitor belong to the benches, not to the block.

## Running the benches

You run both benches from the repository root:

    build/venv/bin/python benches/servo_loop.py --cores 2,3

The runner writes the servo netlist into each run folder under `build/servo_loop/` (or `--out`),
runs two jobs at a time with one ngspice thread each, and pins each worker to one of the two cores
given. It prints every figure as `JOB.NAME = value`, the hand figures, the two tables below and one
`check NAME: pass|MISS` line per hand comparison. It exits with 1 when a run fails, when a figure is
missing, repeated or unreadable, when node 3 has not returned within the run, or when a check
misses. `--quick` leaves out the transients at 1.7 nA, and `--no-clamp` runs the impedance without
the clamp. The whole run takes about 15 minutes on two cores of a shared machine, and the wall
times in the tables are from such a run. The tests are in `tests/test_servo_loop.py` and take about
3 minutes, 48 s of it in one AC run and 2 minutes in one 60 ms transient. That transient costs
about as much as the 1 s run without the clamp, and why was not traced.

| deck | instances of `servo` | what it prints |
|---|---|---|
| `benches/servo_ac.sp` | vs driven with n3 held, n3 driven with vs held, the loop on C with an AC current into n3, and one lone 50/20 um capacitor unit | g, gi, gp and go at 10 mHz, the capacitance on vs and on n3 and of one unit at 10 Hz, the peak of \|V3/I\| over 1 Hz to 10 kHz (100 points a decade) and its half-power edges, and the integral stage's gain and phase at the peak |
| `benches/servo_tran.sp` | the loop on C started with vs at ground, with vs at VDD, stepped by 0.4 ibias into n3, held at that input, and two with n3 held 50 mV either side of VCM | the rests from the operating point, the clamp edges, and for each start the last time node 3 leaves 1 mV of its rest, how far it ends from it, and the peak excursion |

Both decks take the main bias as `ib` and bias the tail cascodes as `benches/servo_gain.sp` does,
with one `vct` line per servo so that no instance disturbs another. g = ibias/(2 n Ut) is taken from
a lone 16/2 um input device. The start-ups hold vs at its rail and n3 at VCM in the operating point
(`.ic`) and release them at t = 0. The 5 kHz bias is 10.1 nA, at which the AC deck reads
f0 = 5007 Hz at tt, 27 C.

## Impedance

Every figure below is from `benches/servo_loop.py --cores 2,3` with the clamp, at tt, 27 C. Cs is the
netlist's 89 units times the unit's capacitance, and C on node 3 is the bench's 5 pF plus the servo's
own capacitance there. The damping is taken from the height of the peak, 1/(2 w_c C |Z|peak),
because the height follows the conductance that the loop leaves at the corner, and the width is given
for comparison.

| ibias, nA | f0, Hz | gi/g | gp/g | go/g | Cs, pF | C on node 3, pF | corner, Hz | hand, Hz | damping (height) | damping (width) | hand | wall, s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 10.1 | 5007 | 0.0600 | 0.0411 | 1.017 | 642.5 | 5.956 | 87.79 | 99.99 | 0.790 | 0.639 | 0.864 | 70 |
| 1.7 | 871.6 | 0.0691 | 0.0430 | 1.071 | 642.5 | 5.841 | 18.60 | 19.36 | 0.752 | 0.692 | 0.829 | 94 |
| 26 | 12,506 | 0.0536 | 0.0402 | 0.985 | 642.5 | 6.239 | 189.8 | 226.9 | 0.856 | 0.677 | 0.889 | 87 |

The corner at 5 kHz is 88 Hz, not the 120 Hz that the behavioural point gives. Three things pull it
down. gi is 0.060 g rather than 2/29 g (13 % low), the servo adds 0.96 pF of its own to node 3, and
the integral stage's pfet mirror lags at the corner. The AC deck reads the stage's gain at the peak
as 0.82 of its DC value with a phase of -20.7 degrees. With that gain and phase put into the formula
(w_c scales by sqrt(|gi| cos phi), and the conductance at the peak falls by w_c C tan phi), the hand
figures agree with the measured corner within 0.5 % and the damping within 2.2 % at all three biases.
Against the plain hand figure from DC gains the measured corner lies 4 to 16 % low and the damping
4 to 9 % low, and the lag grows with the bias (-12.5 degrees at 1.7 nA, -22.4 degrees at 26 nA).

The gains agree with those of `benches/servo_gain.sp` in the sign-off run of `signoff run
signoff/biquad.toml` (build/signoff/biquad) at tt, 27 C (gi +0.2 %, gp +24.7 %, go -2.6 % from their
shares at 1.7 nA, and -22.3 %, +16.7 %, -10.5 % at 26 nA), although that deck takes them from a 1 mV
difference and this one from an AC run at 10 mHz. Cs from the unit count agrees with the capacitance
on vs within 0.3 %. Without the clamp (`benches/servo_loop.py --cores 2,3 --no-clamp --quick`) the
corners read 87.84, 18.60 and 190.0 Hz, within 0.1 % of the table, and the damping moves by 0.3 % at
most, in about half the wall time (44 to 48 s). With vs at rest the clamp adds only 1.3 pF to vs at
5 kHz.

| check | band | why |
|---|---|---|
| corner against the hand figure from DC gains | 0.80 to 1.15 | holds the mirror's 4 to 16 %, and rejects a factor of 2 in gi, go or Cs (0.59 to 0.68, or 1.18 to 1.36) |
| damping (height) against the hand figure | 0.75 to 1.15 | rejects gp doubled, halved or swapped with go |
| corner and damping with the mirror's lag put in | 0.95 to 1.05 | the formula then holds to about 2 % |

## Start-up and DC step

Each return time is the last time node 3 leaves 1 mV of its rest, counted from the start or from
the step, and the run stops well after it (0.3 s at 5 kHz with the clamp, 1 s without, 1.5 s at
1.7 nA). The rest of a start-up is the operating point with no input, and the rest after the step
is the operating point with 0.4 ibias held in node 3. Periods are of 5 kHz.

| clamp | ibias, nA | temp, C | from ground, ms (periods) | from VDD, ms (periods) | step, ms (periods) | step peak, mV | wall, s |
|---|---|---|---|---|---|---|---|
| yes | 10.1 | 27 | 77.44 (387) | 44.64 (223) | 41.94 (210) | 425 | 269 |
| no | 10.1 | 27 | 351.9 (1760) | 490.1 (2450) | 41.81 (209) | 428 | 138 |
| yes | 1.7 | -20 | 107.3 (536) | 300.1 (1500) | 147.2 (736) | 448 | 345 |
| yes | 1.7 | 85 | 351.5 (1757) | 99.12 (496) | 188.4 (942) | 441 | 236 |

Every start and the step swing node 3 by 0.26 to 0.51 V, far outside the integral stage's linear
range, so the stage slews Cs at its limit current (2/29 ibias, 1.08 V/s at 5 kHz) for most of the
return. The clamp cuts the start-ups at 5 kHz from 352 and 490 ms to 77 and 45 ms, because it brings
vs from the rail to its edge (-106 and +110 mV at tt, 27 C) or past it within 2 ms, and the integral
stage slews only the rest of the way. It leaves the step unchanged (42 ms), because the step moves vs
by only 26 mV. It doubles the transient's wall time (269 s for 0.3 s against 138 s for 1 s without
it).

The hand return time is the slew over the distance that the integral stage must move vs, at 2/29 ibias
into Cs, plus three loop time constants 1/(zeta w_c) (2.3 ms at 5 kHz). The distance is from the rail
to the rest without the clamp, from the clamp's edge to the rest with it, and the move of the rest for
the step. At 5 kHz it reads 468 ms from VDD without the clamp (1.05 times the measured 490 ms), 653 ms
from ground (0.54, presumably because the MOS capacitor holds less charge below its threshold than its
643 pF at VCM suggests, which was not measured), 31 ms for the step (1.34) and 105 ms from ground with
the clamp (0.74). Each must lie within a factor of 2. From VDD with the clamp the hand figure (109 ms)
does not apply. The clamp's comparator turns off slowly, so 2 ms after the start vs has fallen past
its edge and 27 mV past its rest, and the return takes 45 ms. The runner sees this from the gap of vs
to its rest 2 ms after the start (under half the edge's distance) and then leaves that start out of
the checks. From ground the clamp also carries vs 40 mV inside its edge within 2 ms, which is why that
start returns in 0.74 of its hand figure.

## Misses and weaknesses

- The return times are 3 to 5 times those of the behavioural study (15 to 16 ms a start, at most
  14 ms a step, at 5 kHz). With the clamp a start takes 45 to 77 ms and the step 42 ms, and at 1.7 nA
  they reach 351 ms (from ground, 85 C) and 188 ms.
- The clamp overshoots. Its comparators release late, so a start from VDD carries vs past the rest
  to the far side: 2 ms after the start vs sits 27 mV below its rest at 5 kHz, 165 mV below at 1.7 nA,
  85 C and 439 mV below at 1.7 nA, -20 C, beyond the lower edge (-82 mV), and that start then takes
  300 ms. From ground at 1.7 nA, 85 C vs sits 59 mV above its rest after 2 ms, and the start takes
  351 ms, 3.3 times as long as at -20 C. The return times therefore depend on the clamp's timing as
  much as on the slew of 2/29 ibias into 643 pF.
- gi and gp miss their shares at 26 nA as the sign-off rows read them at tt, 27 C (gi -22 %,
  gp +17 %), and gp is 25 % high at 1.7 nA, against 10 % allowed. The loop still has a damping
  of 0.75 to 0.86.
- A transient with the clamp takes 4 to 6 minutes of one core at each condition, so start-up and
  step benches at 15 conditions would take about 38 minutes on two cores.
- The clamp module was being finished while these runs were made. The runner prints the first 12
  digits of its SHA-1 on stderr, and the tables above are from the version that begins f5ac112cdc79.

## Not run

Only the tt corner was run. The impedance was run at 27 C only, and the transients at
5 kHz at 27 C only and at 1.7 nA at -20 and 85 C with the clamp only. Neither bench was run at
26 nA in the transient, over mismatch, or with the servo's leak of 10 pA. Node 3 is the bench's
capacitor alone, so the biquad's own transconductors, which load node 3 and close the loop through
nodes 1 and 2 above f0/10, are absent. Nothing was run after extraction.

Both benches run at ngspice's default gmin of 1 pS. The sign-off's servo benches run at 1e-14 S,
because the default adds up along the long chains to a share of their current, and there gi reads
8.4 % under its share at tt, 27 C, 1.7 nA, where these runs take it 0.2 % over (*DC servo building
blocks*, section The servo netlist). The hand comparisons use the gains of the same run, so they
hold either way, but the corners and return times above would move by a few percent.

These runs were made with four output pair units a side. The servo now has eight, which moved go
at tt, 27 C, 1.7 nA from 2.8 % to 0.7 % under its share in the sign-off's gain bench, so the
corners above would rise by about 1 %. The runs were not repeated.
