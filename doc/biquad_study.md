# Behavioural study of the biquad

The biquad is three lossless integrators on grounded 5 pF capacitors with a DC servo that senses
node 3 and injects into it (bhiquad: architecture, section 6). Before any transistor is drawn, its
equations, mode table, servo and large-signal limits are checked here on an ideal model in ngspice.
The model is a bench of the plan and never a signed-off block.

## The model

Every integrator output is an ideal transconductor with a tanh limit, as the changed transconductors
look from outside (Changes to the plan, change 1). An output of a transconductor biased at I carries
I tanh(V/(2 n Ut)), so its gm is I/(2 n Ut) and its largest current is I. The model lives in
`benches/biquad_model/biquad.cir`.

| quantity | value |
|---|---|
| slope factor n, temperature | 1.3, 27 C (Ut = 25.87 mV, 2 n Ut = 67.25 mV) |
| VDD, VCM | 1.2 V, 0.6 V (the transistor design uses 0.7 V; in this model VCM only sets the rail margins) |
| C1 = C2 = C3, servo capacitor Cs | 5 pF each |
| g1 = g2 = g | 2 pi f0 C (157.1 nS at 5 kHz) |
| ibias | 2 n Ut g (10.56 nA at 5 kHz), the limit of every OTA1 and OTA2 output |
| gb = g/Q | Q transconductor, biased at ibias/Q, which is also the limit of its outputs |
| rails | a soft clamp of 10 uS with a 2 mV knee below VSS and above VDD on nodes 1, 2, 3 and s |
| leak | 1 fS from nodes 1, 2, 3 and s to VCM, and 1e-18 S from every node to ground |

The input is one current source whose copies go into node 3 (in1), node 1 (in2) and the output
(in3) with the weights of the mode table. The output is held at VCM by a 0 V source whose current
is read.

| mode | in1 | in2 | in3 | DC gain |
|---|---|---|---|---|
| LP | 0 | 1 | 0 | 1 |
| HP | 1 | -1 | 1 | 0 |
| BP | 1 | 0 | 0 | 0 |
| BR | 1 | 0 | 1 | 1 |
| AP | 2 | 0 | 1 | 1 |

The servo has an integral stage of transconductance gi from V3 onto Cs, and one output stage into
node 3 that sums a proportional path gp from V3 and a path go from the servo capacitor's voltage Vs.
The output stage carries Ilim tanh((gp V3 + go Vs)/Ilim), where the limit Ilim is 0.5 ibias (`slim`
in the model). AP draws twice its DC input from the servo, so a DC input of 0.2 ibias needs exactly
0.4 ibias (Second review of the biquad plan, case 3). The limit is set above that need to give the
stage margin.

The leaks are there for the solver. Without a path to VCM the operating point of nodes 1, 2 and s
is singular, and without the small shunt the operating point at a large DC input lands on a rail.
The leak moves V3 by Vs times 1 fS/gi. After a DC step of 0.2 ibias at 1 kHz this is 0.057 mV in LP,
BP and BR and 0.147 mV in AP.

## Servo point

The plan states the servo as an integral transconductance of g/100 on 5 pF plus a proportional
g/50, and gives no gain for the stage that turns the capacitor's voltage into current. The second
review's estimate of an integral gm near g/4000 behind an output stage of 0.4 g (Second review of
the biquad plan, case 3) keeps gi go = (g/100)^2, so the plan's point is taken here as go = g/100,
with the output stage limited at 0.4 ibias. The study ran that point first (run B) and it missed the
checks described below. The chosen gains were then tried at the same limit (run C), and the chosen
point keeps those gains and raises the limit to 0.5 ibias (run A).

| | plan's point | first try | chosen point |
|---|---|---|---|
| gp (proportional, V3 into node 3) | g/50 | g/125 | g/125 |
| gi (integral, V3 onto Cs) | g/100 | g/12500 | g/12500 |
| go (Vs into node 3) | g/100 | g/10 | g/10 |
| Cs, output limit | 5 pF, 0.4 ibias | 5 pF, 0.4 ibias | 5 pF, 0.5 ibias |
| servo corners at 5 kHz, Q = 2 (real) | 46.8 and 54.0 Hz | 5.86 and 34.3 Hz | 5.86 and 34.3 Hz |
| run, misses over the 12 conditions | B, 76 | C, 20 | A, 6 |

The plan's point missed for two reasons (run B).

- The proportional path puts a real pole at gp/C = f0/50, which lifts the response below f0. AP at
  Q = 1 reads 0.34 dB above the formula at f0/5, and f0 and Q at Q = 1 move by 1.009 %.
- With go = g/100 the output stage reaches only 0.09 ibias before Vs meets a rail, so a DC step of
  0.2 ibias in LP, BP, BR and AP puts node 3 at a rail. The 2 nA of a 1 nA offset per node moves V3
  by 30 mV at 10 kHz and by 140 to 595 mV at 1 and 5 kHz.

Its corners (46.8 and 54.0 Hz) also differ from the 7 and 95 Hz that the plan gives, so the plan's
figures come from an output gain that the plan does not state.

The chosen point was set in four steps. gp = g/125 keeps the worst response error and bump at
Q = 1 at 0.14 dB, under the 0.2 dB bound. go = g/10 lets the output stage reach the edge of its
linear range (0.5 ibias tanh(1) = 0.381 ibias) with Vs 0.34 V from VCM, inside the rails.
gi = g/12500 then puts both servo poles on the real axis, with the slow one near f0/850. The product
gi go over gp sets the slow pole, while gi alone sets how fast Cs recovers from a rail (about
Cs/gi), which is what limits start-up. The corners hardly move with Q (5.856 to 5.858 Hz and 34.43
to 34.18 Hz from Q = 1 to 8 at 5 kHz).

Last, the limit was raised from 0.4 to 0.5 ibias. A tanh stage limited at 0.4 ibias only approaches
the 0.4 ibias that AP needs at a DC input of 0.2 ibias, and in run C every AP step put node 3 at a
rail. At 0.5 ibias the stage delivers the need at a drive (gp V3 + go Vs)/Ilim of atanh(0.8) = 1.10,
with Vs 369 mV from VCM, and every AP step passes (DC step, below).

## Running the study

From the project root:

    python3 benches/biquad_model/run_study.py

`make study` runs the same command. The script needs only Python 3 and ngspice. For every f0 (1, 5
and 10 kHz) and Q (1, 2, 4 and 8) it writes one wrapper deck per bench into `build/biquad_study/`,
which includes the bench deck from `benches/biquad_model/` and sets the condition and servo point,
and runs it with `ngspice -b` on one thread. Each bench deck also runs alone at the demo point
(`cd benches/biquad_model && ngspice -b modes.sp`).

| option | meaning |
|---|---|
| `--f0 1k,5k,10k` | f0 list (the demo point 5 kHz, Q = 2 always runs) |
| `--q 1,2,4,8` | Q list |
| `--kp`, `--ki`, `--ko` | servo gains as g/k, instead of the model's |
| `--slim` | servo output limit in units of ibias, instead of the model's 0.5 |
| `--out` | run folder (default `build/biquad_study`) |

The script prints every figure it judges as `name = value`, named by condition
(`f5k_q2.lp.dc_gain`), one line per check as `check NAME: pass|MISS (figure vs bound)`, and a count
of checks and misses at the end. Each deck's name and run time go to standard error as it runs. The
script also writes the figure and check lines to `study.txt` and each deck's ngspice output to a
`.log` file in the run folder. A miss is printed and counted but does not change the exit status. A
missing figure, an unreadable value, an ngspice error or a run at the wrong condition stops the
study with exit status 2.

The runner's own tests are in `tests/test_biquad_study.py`, so `make test` runs them with the rest
of the project's tests. They run alone with
`build/venv/bin/python -m pytest -q tests/test_biquad_study.py`.

| run | command | wall time | checks | misses |
|---|---|---|---|---|
| A | `python3 benches/biquad_model/run_study.py` | 114 s | 369 | 6 |
| B | `python3 benches/biquad_model/run_study.py --kp 50 --ki 100 --ko 100 --slim 0.4 --out build/biquad_study_plan` | 106 s | 369 | 76 |
| C | `python3 benches/biquad_model/run_study.py --slim 0.4 --out build/biquad_study_slim04` | 125 s | 369 | 20 |

Each run used one ngspice thread (ngspice-45) on the shared machine. Run A spent 63 s in the THD
benches, 39 s in start-up, 9 s in the DC steps and 3 s in the rest. Run C spent 20 s in the DC
steps. An earlier run of the chosen point, made with `--slim 0.5` while the model still read 0.4,
took 105 s and gave the same figures.

Runs B and C were made while the model's limit was still 0.4 ibias, B with the gains on the command
line and C as the plain command into the default folder. The commands in the table give the same
settings with the present model. They were not rerun in full. A one-off run of each at 5 kHz, Q = 2
only (`--f0 5k --q 2`, into a scratch folder) repeated run B's figures for that condition line for
line, and for run C the figures that this guide quotes at that condition.

Every gain in the model is a fraction of g = 2 pi f0 C with C fixed, so the model scales exactly
with f0. The three f0 give the same figures in units of f0 to the printed digits, except for the
times (which scale as 1/f0), the fixed 1 nA offset, the leak and the notch depth, and the tables
below say where they differ. All figures are from run A unless a table or sentence names another
run.

## Small-signal response

The response is read by AC analysis at 0.1, 0.5, 1, 2 and 10 f0 and compared with the formula's
magnitude, skipping points where the formula is below -40 dB (the BR notch at f0). The bump is the
largest excess of |H| over the formula below f0/5 (20 points per decade from 1e-5 f0). The DC gain
is read from the operating point at an input of 0.01 ibias.

| Q | response error LP, HP, BP, BR, AP (dB) | bump LP, HP, BP, BR, AP (dB) | BP f0 | BP Q |
|---|---|---|---|---|
| 1 | 0.070, 0.071, 0.064, 0.070, 0.138 | 0.070, 0.071, 0.065, 0.070, 0.138 | -0.40 % | 0.9960 |
| 2 | 0.042, 0.043, 0.041, 0.042, 0.083 | 0.036, 0.037, 0.031, 0.036, 0.071 | -0.20 % | 1.9961 |
| 4 | 0.023, 0.024, 0.022, 0.023, 0.045 | 0.018, 0.019, 0.013, 0.018, 0.036 | -0.10 % | 3.9962 |
| 8 | 0.012, 0.013, -0.012, 0.012, 0.023 | 0.009, 0.010, 0.004, 0.009, 0.018 | -0.05 % | 7.9964 |

The bounds are 0.2 dB for the response error, the bump and the DC gain, and 1 % for BP's f0 and Q,
the plan's claim for its servo. Every condition passes. The bump is largest at f0/5 in every mode,
where the servo's proportional pole still shapes the response. Below f0/50, where the servo's
corners lie, the excess is at most 0.124 dB (AP, Q = 1). LP, BR and AP have a DC gain of 1.0000 and
HP and BP one of at most 6e-8, as the mode table gives. The BR notch at f0 reads -126 to -164 dB.

Note that the proportional path is a conductance of g/125 on node 3, yet BP's Q at Q = 8 reads
7.9964. A conductance on node 3 alone gives the floating state a real pole near gp/C and moves f0
and Q each by about -gp/(2 g Q), which is -0.40 % at Q = 1 and -0.05 % at Q = 8 in the table. It
does not add gp/g to 1/Q, as the loss formula of the plan counts node 3's conductance (bhiquad:
architecture, section 7). With the plan's g/50 that formula would put Q = 8 at 6.9, where the model
reads 7.992 (run B).

The runner also builds the linear state matrix of nodes 1, 2, 3 and s, checks that its response
agrees with ngspice's within 0.01 dB (it agrees within 0.0013 dB at every point), and finds its
eigenvalues from the characteristic polynomial by Durand-Kerner. The largest real part is
-1.17e-3 times 2 pi f0 at every condition, which is the slow servo pole, so every pole lies in the
left half plane.

## DC step

A step of 0.2 ibias is applied in each mode from every node at VCM, as the mode table applies it.
The step passes when every integrator node ends inside +-2 n Ut (67.25 mV) of VCM, every node
including Vs ends at least 0.1 V from a rail, and no node moves by more than 0.01 mV over the last
tenth of the run. The settling time is the last moment the output lies more than 1 % of the step
from its final value.

| mode | worst settled node (mV) | settling time at 5 kHz, Q = 1, 2, 4, 8 (ms) | Vs (mV) | result |
|---|---|---|---|---|
| LP | 13.6 to 13.7 (V2) | 613, 121, 137, 153 | 142 | pass |
| HP | 13.6 (V2) | 0.31, 1.05, 4.5, 15.3 | 0 | pass |
| BP | 0.011 (V3), 0.057 at 1 kHz | 107, 127, 139, 154 | 142 | pass |
| BR | 0.011 (V3), 0.057 at 1 kHz | 107, 128, 138, 153 | 142 | pass |
| AP | 0.029 (V3), 0.147 at 1 kHz | 264, 276, 284, 299 | 369 | pass |

Settling times are five times longer at 1 kHz and half as long at 10 kHz. While the servo catches
up, node 3 swings to within 10 mV of a rail in every LP, BP, BR and AP step except LP at Q = 1, and
the OTAs clip. This is expected, because only the servo drains the floating state. At Q = 1 in LP,
node 3 stays within 155 mV, the integral stage charges Cs more slowly, and settling takes five times
longer. In BP, BR and AP the settled V3 is the leak's offset described under The model.

At a DC input of 0.2 ibias AP needs exactly 0.4 ibias from the servo. With the limit at 0.5 ibias
the output stage delivers it at a drive (gp V3 + go Vs)/Ilim of 1.10, Vs settles 369 mV from
VCM and 0.23 V clear of its rail, and every AP step passes. Note that this drive lies past tanh(1),
the edge of the stage's linear range that the DC input range uses, so AP's step of 0.2 ibias is just
outside AP's DC input range of 0.189 ibias. The step check bounds the nodes and the rails but not
the drive.

With the limit at 0.4 ibias (run C) AP missed at every condition. Vs ran to its rail (581 to
586 mV), the output stage gave 0.39 ibias, and the remainder drove node 3 to the rail (580 to
599 mV). The servo's output stage therefore needs margin above 0.4 ibias.

## Start-up

Every integrator node and the servo capacitor start at VDD, and then at VSS, with no input. The
clamp holds each node within 9 mV of its rail at the start. A start passes when every integrator
node ends within 1 mV of VCM, Vs ends at least 0.1 V from a rail, and nothing moves over the last
tenth. The return time is the last moment any integrator node lies more than 6 mV (1 % of 0.6 V)
from VCM.

| f0 | return from VDD, Q = 1, 2, 4, 8 (s) | return from VSS, Q = 1, 2, 4, 8 (s) | worst node at the end |
|---|---|---|---|
| 1 kHz | 2.39, 2.84, 2.98, 3.06 | 2.38, 2.79, 2.91, 3.01 | 0.24 uV |
| 5 kHz | 0.477, 0.572, 0.598, 0.621 | 0.477, 0.557, 0.584, 0.603 | 0.05 uV |
| 10 kHz | 0.239, 0.286, 0.299, 0.308 | 0.238, 0.278, 0.292, 0.302 | 0.02 uV |

Every start returns, with Vs within 0.02 uV of VCM at the end. The time is about 2400 to 3100
periods of f0 and is set by Cs recovering from its rail through the integral stage. At Q of 2 and
more the biquad rings at full swing while node 3 is pinned by the servo, and the ring stops once the
servo lets go. The plan's point returns about 25 times faster (0.021 to 0.024 s at 5 kHz, run B),
because its integral gain is 125 times larger.

Note that the ring is a large-signal effect whose timing depends on the solver's tolerance. A
one-off run of the start-up deck at the chosen point, 5 kHz, Q = 8, outside the study, gave these
return times.

| reltol | 1e-7 | 1e-6 | 1e-5 (the study's) | 1e-4 | 1e-3 |
|---|---|---|---|---|---|
| return from VDD (s) | 0.627 | 0.626 | 0.621 | 0.639 | 0.679 |
| return from VSS (s) | 0.627 | 0.625 | 0.603 | 0.639 | 0.703 |

At the study's tolerance the return from VDD lies 1 % and the return from VSS 4 % below the tightest
run, so the start-up times are good to about 4 %.

## Harmonic distortion

A cosine input of 0.2 ibias drives each mode in its passband, and AP at f0/10, f0 and 10 f0. THD is
summed over harmonics 2 to 10 from a DFT of whole periods after settling.

| Q | LP, f0/10 | BR, f0/10 | BP, f0 | HP, 10 f0 | AP, f0/10 | AP, f0 | AP, 10 f0 |
|---|---|---|---|---|---|---|---|
| 1 | 104 % | 13.6 % | 0.221 % | 0.0004 % | 185 % (187 % at 1 kHz) | 1.49 % | 0.003 % |
| 2 | 8.02 % | 6.12 % | 0.231 % | 0.0003 % | 51.0 % | 1.53 % | 0.001 % |
| 4 | 3.88 % | 3.34 % | 0.233 % | 0.0003 % | 23.9 % | 1.46 % | 0.0007 % |
| 8 | 1.93 % | 1.71 % | 0.230 % | 0.0003 % | 13.4 % | 1.24 % | 0.0004 % |

At Q = 2 the model reproduces the second review's case 4 (8.07 % LP, 6.10 % BR, 0.23 % BP, 51.5 % AP
at f0/10, 1.53 % AP at f0) within 1 %. Below f0 the Q transconductor carries V3 = (f0/f)(Iin/g),
which is twice its linear range at f0/10 and 0.2 ibias whatever Q is, and at Q = 1 OTA2 carries the
same. The worst mode is AP at f0/10 at every Q. The table is the same as with the limit at 0.4 ibias
(run C) to the printed digits.

The input for 1 % THD is found by seven bisection steps on a log scale between 0.01 and 1 ibias.
Each figure is the largest input known to stay within 1 %, at most 3.7 % below the true point. The
figures are the same at every f0.

| Q | LP | BR | BP | HP | AP (worst of three) | AP, f0 | AP, 10 f0 |
|---|---|---|---|---|---|---|---|
| 1 | 0.058 | 0.124 | 0.470 | above 1 | 0.052 (f0/10) | 0.154 | above 1 |
| 2 | 0.056 | 0.060 | 0.470 | above 1 | 0.021 (f0/10) | 0.149 | above 1 |
| 4 | 0.078 | 0.081 | 0.487 | above 1 | 0.026 (f0/10) | 0.154 | above 1 |
| 8 | 0.124 | 0.129 | 0.523 | above 1 | 0.039 (f0/10) | 0.165 | above 1 |

The inputs are fractions of ibias. "Above 1" means that 1 ibias still reads under 1 %. THD
figures under 0.001 % (HP and AP at 10 f0) are at the bench's numerical floor, as described under
Time steps and stop times.

## DC input range

The DC input range is the largest DC input for which the operating point keeps every integrator
node inside +-2 n Ut, the servo's output stage inside its linear range (|gp V3 + go Vs| at most
Ilim, 0.5 ibias), every node 0.1 V clear of a rail, and the servo's current equal to the input's DC
share within 0.1 %. The last condition rejects an operating point that ngspice returns without
converging. Ten bisection steps between 0 and 1 ibias give a resolution of 0.001 ibias.

| mode | DC input range (fraction of ibias) | set by |
|---|---|---|
| LP | 0.380 | the servo, which carries the whole input |
| HP | 0.761 | OTA2 (V2 = 2 n Ut atanh(Iin/ibias)), the servo carries nothing |
| BP | 0.380 | the servo |
| BR | 0.380 | the servo |
| AP | 0.189 | the servo, which carries twice the input |

The range is the same at every f0 and Q. Where the servo sets it, it equals 0.5 tanh(1) = 0.381
within the resolution, and AP reaches about half of that. Under the same rule the plan's point
reaches only 0.073 (LP, BP, BR) and 0.036 (AP) in run B, and the limit of 0.4 ibias gave 0.304
(LP, BP, BR) and 0.151 (AP) in run C.

## Offsets

A 1 nA current into each of nodes 1, 2 and 3 is held by OTA1 (node 2) and by the servo (nodes 1 and
3, 2 nA together). The servo then holds V3 at VCM, and V1 and V2 move by 2 n Ut atanh(1 nA/ibias).

| f0 | V1 (mV) | V2 (mV) | V3 (mV) | Vs (mV) | hand value (mV) | result |
|---|---|---|---|---|---|---|
| 1 kHz | -34.6, or a rail at Q = 1 | 46 to 145, or a rail at Q = 1 | 323 at Q = 1, 594 (rail) at Q = 2 to 8 | 580 to 581 (rail) | 34.59 | MISS |
| 5 kHz | -6.385 | 6.39 | 0.011 | 134 | 6.385 | pass |
| 10 kHz | -3.185 | 3.19 | 0.003 | 64 | 3.185 | pass |

At 1 kHz ibias is 2.11 nA, so the 2 nA that the servo must carry is above its limit of 1.06 nA.
At 5 and 10 kHz the nodes match the hand value within 0.2 %. An offset that scales with the bias
would read at 1 kHz as at 5 kHz. Whether the transistor offsets do is open, and the 10 mV op window
is checked on transistors.

## Review findings

| finding | what this study shows | check | result |
|---|---|---|---|
| R3, the servo holds the floating state | a DC step of 0.2 ibias in LP, BP, BR and AP settles with every node inside +-2 n Ut at every condition | `r3` | pass (worst node 13.69 mV against 67.25 mV) |
| R5, Q of about 2 at the demo point | BP at 5 kHz with gb = g/2 reads Q = 1.996, and (iref/iq)(n3/n1) = (40 nA/20 nA)(1) = 2 | `r5` | pass (0.19 % against 5 %) |
| R7, THD per mode in its passband | the table under Harmonic distortion, AP at three frequencies | `r7` | MISS (worst 187 % against the stretch row's 1 %) |
| R8, DC step in all five modes | the table under DC step | `r8` | pass (none of the 60 steps missed) |
| R11, node offsets | the table under Offsets | `r11` | MISS (1 kHz, four conditions) |

R7 misses as the plan expects, because the plan's remedy is the datasheet's 1 % input per mode and a
wider linear range, not a pass at 0.2 ibias. R3 and R8 missed in run C on the 12 AP steps and pass
with the limit at 0.5 ibias. The study does not cover the other findings.

## Misses

Run A lists 6 misses, and each stays a miss.

| check | conditions | cause |
|---|---|---|
| `f1k_q*.r11` | the four at 1 kHz | 2 nA of offset against a servo limit of 1.06 nA |
| `r7` | summary | THD of up to 187 % (AP, f0/10) at 0.2 ibias |
| `r11` | summary | the 1 kHz offsets |

Run C listed 14 more: `*.ap.step` at all 12 conditions, where the limit of 0.4 ibias equals AP's DC
need at 0.2 ibias, and `r3` and `r8` with them. At 1 kHz its servo limit was 0.85 nA.

## Time steps and stop times

Every time is a number of periods of f0, so every condition costs the same.

| bench | analysis | step and length |
|---|---|---|
| modes | operating point, AC | one point at each of 0.1, 0.5, 1, 2 and 10 f0, 20 points per decade from 1e-5 f0 to f0/5, 4001 points from 0.4 to 2.5 f0 for BP |
| step | transient | 8000 periods, largest step 1/4000 of the run, reltol 1e-5 |
| startup | transient | 8000 periods, largest step 1/4000 of the run, reltol 1e-5 |
| thd | transient | settle 3 Q periods of f0 (at least two input periods), keep two input periods and at least 1/f0, step 1/400 of an input period (1/200 at 10 f0), seven bisection steps |
| offset | operating point | one |
| range | operating point | ten bisection steps per mode |

The modes, THD, offset and range decks keep reltol at 1e-6, with abstol of 1e-18 A because the
servo's currents reach femtoamperes. Step and start-up relax reltol tenfold, because the large-signal ring while Cs
recovers takes most of their run. At 5 kHz, Q = 2, a step of 1/100 and 1/200 of a period read AP at
f0/10 4.5 % and 2.7 % below the 51.0 % of 1/400, hence 1/400. At 10 f0 the step of 1/200 is kept for
run time. There HP read 0.0023 %, 0.00033 % and 0.00017 % at 1/100, 1/200 and 1/400, so THD figures
under 0.001 % are at the bench's numerical floor. These comparisons were one-off runs of the THD
deck at the demo point with the step edited, outside the study.

## What waits for transistors

- The servo's transistor form (Second review of the biquad plan, case 3). Its integral stage at
  g/12500 is 12.6 pS at 5 kHz and 2.5 pS at 1 kHz, so it must come from attenuation or scaling, and
  its output stage must carry 0.5 ibias, above the 0.4 ibias that AP draws at a DC input of
  0.2 ibias.
- The op window of 10 mV at every corner, temperature and mismatch sample, with the real offset
  currents of the pairs and loads.
- The loop's excess phase, the output conductances and the copy errors, which the ideal model leaves
  out, and THD and the 1 % inputs with real pairs.
- Temperature, n and the corners. The study ran at 27 C and n = 1.3 only.
