# Behavioural study of the biquad

The biquad is three lossless integrators on grounded 5 pF capacitors with a DC servo that senses
node 3 and injects into it (bhiquad: architecture, section 6). Before any transistor is drawn, its
equations, mode table, servo and large-signal limits are checked here on an ideal model in ngspice.
The model is a bench of the plan and never a signed-off block. The servo point is chosen here with
the leaks and the off-current floor of real devices (bhiquad: architecture, section 12, Servo in
transistors).

## The model

Every integrator output is an ideal transconductor with a tanh limit, as the changed transconductors
look from outside (Changes to the plan, change 1). An output of a transconductor biased at I carries
I tanh(V/(2 n Ut)), so its gm is I/(2 n Ut) and its largest current is I. The model lives in
`benches/biquad_model/biquad.cir`.

| quantity | value |
|---|---|
| slope factor n, temperature | 1.3, 27 C (Ut = 25.87 mV, 2 n Ut = 67.25 mV) |
| VDD, VCM | 1.2 V, 0.6 V (the transistor design uses 0.7 V, and in this model VCM only sets the rail margins) |
| C1 = C2 = C3 | 5 pF each |
| g1 = g2 = g | 2 pi f0 C (157.1 nS at 5 kHz) |
| ibias | 2 n Ut g (10.56 nA at 5 kHz), the limit of every OTA1 and OTA2 output |
| gb = g/Q | Q transconductor, biased at ibias/Q, which is also the limit of its outputs |
| rails | a soft clamp of 10 uS with a 2 mV knee below VSS and above VDD on nodes 1, 2, 3 and s |
| servo capacitor clamp | a soft clamp of 10 uS with a 1 mV knee at VCM +- Ilim/go on node s |
| servo leaks | 10 pA into the servo capacitor and 10 pA into node 3 (`ileak`, `lsign`) |
| tail leak | a current tail2 g V2 drawn from every output of OTA2 and tail3 g V3 from every output of OTA3, 0 unless a case sets it |
| solver leak | 1 fS from nodes 1, 2, 3 and s to VCM, and 1e-18 S from every node to ground |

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

The servo has an integral stage of transconductance gi from V3 onto the servo capacitor Cs, and one
output stage into node 3 that sums a proportional path gp from V3 and a path go from the capacitor's
voltage Vs. The output stage carries Ilim tanh((gp V3 + go Vs)/Ilim), where the limit Ilim is
`slim` ibias. The clamp on Vs is an ideal soft clamp, not a model of a transistor clamp. It sits where
go alone drives the output stage to the edge of its linear range (go Vs = Ilim, 494 mV from VCM at
the chosen point), so Vs never winds up past the voltage that the stage can use. A transistor clamp
must hold Vs there with less than a few pA of current inside that range, as this one does.

The servo leaks stand for the off-currents of the servo's devices. In the plain run they flow into
the servo capacitor and into node 3. The reversed case (`lsign=-1`) draws them out. The integral
stage holds the servo capacitor's leak by moving V3 to -Ileak/gi, and the Q transconductor then holds
V2 at V3/Q. The output stage absorbs the leak into node 3 through a small shift of Vs, so that leak moves no
integrator node.

The tail leak is review finding P1. Each pair is driven single-ended, so its source follows half the
node voltage, and the tail's drain conductance adds a common-mode current to both sides of the pair.
Every output of the OTA, of either sense, therefore loses the same current. The model takes the
assembled biquad's values per output, tail2 = 2.1 nS/157.1 nS and tail3 = 1.05 nS/157.1 nS.

The solver leak is there for ngspice. Without a path to VCM the operating point of nodes 1, 2 and s
is singular, and without the small shunt the operating point at a large DC input lands on a rail.

## Servo point

Four requirements bound the point before any response is read.

| requirement | rule | bound at the chosen point |
|---|---|---|
| leak | 10 pA on Cs moves V3 by at most 5 mV at 1 kHz, half the op window | gi at least g/15.7 |
| device floor | no servo gain below the gm of an nfet 4/16 um at ten times its fs, 85 C off-current | every gain at least g/39.6 |
| output limit | 0.76 ibias (0.4 ibias for AP at a DC input of 0.2 ibias, plus 4 sigma of 4.5 % of ibias on each of nodes 1 and 3) inside tanh(1) | Ilim at least 0.998 ibias |
| servo range | that current, plus the leak, with Vs 0.1 V clear of the rails | Ilim/go at most about 0.5 V |

The leak bound keeps the other half of the 10 mV op window for the servo pair's own offset. The floor
is set at 1 kHz, where g is smallest (31.4 nS). The range bound is the model's, with VCM at 0.6 V.

Within these bounds the servo's two poles lie near w0/sqrt(ki ko Cs/C), and ki ko can be at most
about 120. The proportional path moves f0 and Q by about -gp/(2 g Q) and lifts AP by about twice the
LP error below f0, while the floor keeps gp at g/39.6 or more. Only Cs is left to slow the servo,
and it costs area. No point inside the bounds passes every response check at Q = 1, as the runs
below show.

| | plan's point (run B) | chosen point (run A) | slow point (run C) |
|---|---|---|---|
| gp (proportional, V3 into node 3) | g/20 | g/32 | g/100 |
| gi (integral, V3 onto Cs) | g/16 | g/15 | g/15 |
| go (Vs into node 3) | g/8 | g/7 | g/7 |
| Cs | 20 pF (4 C) | 80 pF (16 C) | 640 pF (128 C) |
| output limit Ilim, clamp | 1.05 ibias, 565 mV | 1.05 ibias, 494 mV | 1.05 ibias, 494 mV |
| servo corners at 5 kHz, Q = 2 | 224 Hz, damping 0.56 | 123 Hz, damping 0.64 | 43 Hz, damping 0.58 |
| V3 from the leak at 1 kHz | 5.09 mV (miss) | 4.77 mV | 4.77 mV |
| smallest gain at 1 kHz against the floor | 1.57 nS, pass | 0.98 nS, pass | 0.31 nS, miss |
| worst AP response error at Q = 1, 2 | 0.97, 0.52 dB | 0.55, 0.33 dB | 0.17, 0.10 dB |
| BP f0 and Q at Q = 1 | -2.66 %, 0.974 | -1.62 %, 0.984 | -0.51 %, 0.995 |
| LP passband at Q = 1, 2 | 0.55, 0.33 dB | 0.33, 0.22 dB | 0.13, 0.12 dB |
| start-up return at 5 kHz, Q = 2 | 7.0 ms | 15.6 ms | not returned within 400 periods |
| misses (expected) over the 12 conditions | 148 (12) | 75 (12) | 176 (12) |

The plan's point reproduces the plan's own figures (Q of 0.974 at a nominal 1, f0 2.66 % low at
Q = 1, LP 0.55 dB off in its passband, AP 0.97 dB off), and misses for three more reasons. Its gi
of g/16 puts the leak's shift at 1 kHz at 5.09 mV, its go of g/8 puts the clamp 35 mV from the rails so that the
servo reaches only 0.742 ibias, and BP's response error is 0.53 to 0.98 dB at every Q, because its
small Cs leaves the servo's peak near f0/22.

The chosen point keeps gi and go at the edge of their bounds (g/15 and g/7) and gp at g/32, 24 % above
the floor. Cs of 16 C (80 pF) is a compromise between the servo's peak and area. With 8 C (run E)
BP's response error reads 0.90 dB at Q = 1 and 0.62 dB at Q = 8 and its bump 2.3 dB at Q = 1, and
the 5 kHz conditions list 30 misses. With 32 C (run F) BP's bump at Q = 1 falls from 0.43 to 0.24 dB
and the other errors by at most 0.11 dB, and they list 21 misses, against 24 for 16 C (run A's misses
at 5 kHz with its summaries). The limit of 1.05 ibias gives 0.80 ibias at tanh(1), which leaves room
for the leak and 5 % of margin over the 0.76 ibias need. The corners are a damped pair (damping 0.64)
rather than two real poles, which would need Cs of about 39 C. The bump check covers their peaking.

The corners follow a hand figure. Below f0, node 3 looks like its own capacitor C, so the loop through
gi onto Cs and back through go closes at w0/sqrt(ki ko Cs/C), 122.0 Hz at 5 kHz, and the
proportional path on C gives a damping of sqrt(ki ko Cs/C)/(2 kp), 0.640. The state matrix reads
122.2 to 124.0 Hz and 0.638 to 0.640 from Q = 8 to 1, and the check `servo_hand` holds both within
5 % at each Q.

The slow point (run C) shows what the responses need. With gp at g/100 and Cs at 128 C, every
response check passes except BP's bump at Q = 1 and 2. Its gp is below the floor, its 640 pF
will not fit the area, and its servo does not settle within the step and start-up benches' 400
periods.

For `bhiquad/sizing.py`, the chosen point reads as follows.

| constant | value |
|---|---|
| SERVO_INTEGRAL | 1/15 |
| SERVO_PROPORTIONAL | 1/32 |
| SERVO_OUTPUT | 1/7 |
| SERVO_CAPACITOR | 80e-12 |
| SERVO_LIMIT | 1.05 |

## Running the study

From the project root:

    python3 benches/biquad_model/run_study.py

`make study` runs the same command. The script needs Python 3, ngspice and the kit's models under
`PDK_ROOT` (for the off-current floor). For every f0 (1, 5 and 10 kHz) and Q (1, 2, 4 and 8) it
writes one wrapper deck per bench and case into `build/biquad_study/`, which includes the bench deck
from `benches/biquad_model/` and sets the condition, the servo point and the case. It runs them with
`ngspice -b`, one thread a deck and two decks at once. Each bench deck other than `floor.sp` also
runs alone at the demo point (`cd benches/biquad_model && ngspice -b modes.sp`).

| option | meaning |
|---|---|
| `--f0 1k,5k,10k` | f0 list (the demo point 5 kHz, Q = 2 always runs) |
| `--q 1,2,4,8` | Q list |
| `--kp`, `--ki`, `--ko` | servo gains as g/k, instead of the model's |
| `--cs` | servo capacitor (for example `80p`), instead of the model's |
| `--slim` | servo output limit in units of ibias, instead of the model's 1.05 |
| `--leak` | servo leak in A, instead of the model's 10 pA |
| `--tail-ratio` | gp over each output's tail leak in the fixed tail case, 30 unless given |
| `--jobs` | decks run at once, 2 unless given |
| `--out` | run folder (default `build/biquad_study`) |

Every condition runs six benches in the plain case, the step, start-up, offset and range benches
again with the leaks reversed, and the modes bench in two tail cases. The script prints every figure
it judges as `name = value`, named by condition and case (`f5k_q2.reversed.ap.step_vs_mv`), one line
per check as `check NAME: pass|MISS (figure vs bound)`, and a count of checks, misses and expected
misses at the end. Each deck's name and run time go to standard error as it finishes. The script
also writes the figure and check lines to `study.txt` and each deck's ngspice output to a `.log`
file in the run folder. A miss is printed and counted but does not change the exit status. A missing
figure, an unreadable value, an ngspice error, missing kit models or a run at the wrong condition or
leak stops the study with exit status 2.

The runner's own tests are in `tests/test_biquad_study.py`, so `make test` runs them with the rest
of the project's tests. They run alone with
`build/venv/bin/python -m pytest -q tests/test_biquad_study.py`.

| run | command | wall time | checks | misses | expected |
|---|---|---|---|---|---|
| A | `python3 benches/biquad_model/run_study.py` | 131 s | 600 | 75 | 12 |
| B | `python3 benches/biquad_model/run_study.py --kp 20 --ki 16 --ko 8 --cs 20p --out build/biquad_study_plan` | 138 s | 596 | 148 | 12 |
| C | `python3 benches/biquad_model/run_study.py --kp 100 --cs 640p --out build/biquad_study_slow` | 139 s | 596 | 176 | 12 |
| D | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --tail-ratio 200 --out build/biquad_study_tail200` | 45 s | 204 | 22 | 4 |
| E | `python3 benches/biquad_model/run_study.py --cs 40p --f0 5k --q 1,2,4,8 --out build/biquad_study_cs40p` | 42 s | 204 | 30 | 4 |
| F | `python3 benches/biquad_model/run_study.py --cs 160p --f0 5k --q 1,2,4,8 --out build/biquad_study_cs160p` | 39 s | 204 | 21 | 4 |
| G | `python3 benches/biquad_model/run_study.py --kp 125 --ki 12500 --ko 10 --cs 5p --slim 0.5 --f0 5k --q 2 --out build/biquad_study_old` | 9 s | 57 | 36 | 1 |
| H | as G with `--leak 0 --out build/biquad_study_old_noleak` | 16 s | 57 | 23 | 1 |

Each run used two decks at once, one ngspice thread each (ngspice-45), on a shared machine whose load
stood near 4 during the runs. Runs B to H were made before the four `servo_hand` checks were added,
and the row of run A is from a repeat after them, which listed the same count of misses. Run A spent 208 s of deck time in the THD benches, 20 s in the DC steps,
10 s in start-up, 6 s in the modes benches and 6 s in the rest. Runs G and H take the earlier study's
point (gp = g/125, gi = g/12500, go = g/10, Cs = 5 pF, 0.5 ibias).

Every gain in the model is a fraction of g = 2 pi f0 C with C fixed, so the model scales with f0
except through the servo leaks, the fixed 1 nA offset and the notch depth. The three f0 give the same
response figures to the printed digits, and the tables below say where they differ. All figures are
from run A unless a table or sentence names another run.

## Small-signal response

The response is read by AC analysis at 0.1, 0.5, 1, 2 and 10 f0 and compared with the formula's
magnitude, skipping points where the formula is below -40 dB (the BR notch at f0). The bump is the
largest excess of |H| over the formula below f0/5 (20 points per decade from 1e-5 f0). The DC gain
is read from the operating point at an input of 0.01 ibias. The AC analysis runs about the operating
point that the leaks set.

| Q | response error LP, HP, BP, BR, AP (dB) | bump LP, HP, BP, BR, AP (dB) | BP f0 | BP Q |
|---|---|---|---|---|
| 1 | 0.285, 0.290, 0.363, 0.285, 0.553 | 0.289, 0.290, 0.432, 0.289, 0.562 | -1.62 % | 0.9844 |
| 2 | 0.166, 0.169, 0.218, 0.166, 0.326 | 0.143, 0.145, 0.284, 0.143, 0.281 | -0.79 % | 1.9853 |
| 4 | 0.089, 0.091, 0.147, 0.089, 0.176 | 0.071, 0.073, 0.212, 0.071, 0.142 | -0.39 % | 3.9866 |
| 8 | 0.045, 0.047, 0.111, 0.045, 0.090 | 0.036, 0.037, 0.143, 0.036, 0.071 | -0.20 % | 7.9889 |

The figures are at 5 kHz. At 1 kHz the leak's shift of V3 changes a few of them by up to 0.06 dB
(HP at Q = 1 reads 0.343 dB, BP at Q = 2 0.186 dB), and BP's f0 at Q = 1 reads -1.85 %.

The bounds are 0.2 dB for the response error, the bump and the DC gain, and 1 % for BP's f0 and Q.
Q = 1 misses every response and bump check and the f0 check, Q = 2 misses on BP and AP, and Q = 4
misses on BP's bump at 5 and 10 kHz (0.212 and 0.213 dB). Q = 8 passes. The proportional path sets
the errors at f0/10 and above, where they fall as 1/Q, and BP's bump comes from the servo's peak
near f0/40. LP, BR and AP have a DC gain of 1.0000 and HP and BP one of at most 6e-8.

The runner also builds the linear state matrix of nodes 1, 2, 3 and s, with each tanh's slope taken
at the deck's own operating point, and checks that its response agrees with ngspice's within
0.01 dB (it agrees within 0.00012 dB at every point). It finds the eigenvalues from the
characteristic polynomial by Durand-Kerner. The largest real part is -0.0158 to -0.0156 times
2 pi f0, which is the servo's pair, so every pole lies in the left half plane.

## Passband and the tails' leak

The passband figure is LP's worst deviation from the mode table's DC gain (0 dB) on a log grid of 20
points a decade from f0/1000 to f0/10. It is checked against 0.2 dB, as the other response figures
are, in the plain case and in two tail cases at every condition. The leak case takes the assembled
biquad's tail leak and is kept to show the dip, so its miss is expected and counted apart. The fix
case sets each output's tail leak 30 times below gp, the rule of bhiquad: architecture, section 12,
Passband below the servo's corner.

| Q | plain (dB) | tail leak (dB, at) | fix, gp/30 (dB, at) | fix, gp/200 (dB, run D) |
|---|---|---|---|---|
| 1 | +0.328 at f0/10 | -7.25 at f0/40 | -0.961 at f0/45 | +0.312 at f0/10 |
| 2 | +0.217 at f0/10 | -5.49 at f0/40 | -0.765 at f0/45 | +0.203 at f0/10 |
| 4 | +0.155 at f0/10 | -4.46 at f0/40 | -0.666 at f0/40 | +0.142 at f0/10 |
| 8 | +0.122 at f0/10 | -3.89 at f0/40 | -0.619 at f0/40 | +0.109 at f0/10 |

The fix at gp/30 leaves a dip of 0.62 to 0.96 dB at every condition, so the 30-times rule does not
remove the dip in this model. Well below f0 the LP response is (1 - 2 e)(sC + Y)/(sC + Y + G), with
Y the servo's admittance, e = tail2 and G = 2 (tail2 gb + tail3 g). |sC + Y| is smallest at the
servo's corner, where it equals gp, so the dip there is 20 log(gp/(gp + G)) plus 20 log(1 - 2 e).
At Q = 2 this gives -5.60 dB for the leak case (the model reads -5.49 dB) and -0.85 dB for the fix
(the model reads -0.77 dB). The runner's tests check this formula against the state matrix. A dip
under 0.2 dB needs G below gp/43, which is each output's leak below about gp/170 at Q = 1. At gp/200
(run D) the dip is gone and the figure is the plain case's lift at f0/10.

The assembled biquad read -7.6 dB at 15 Hz at the earlier servo point (Second review, finding P1).
The model at that point, without the servo leaks (run H), reads -12.9 dB at 14.1 Hz, a G about 2.4
times the transistor run's. The review's 2.1 nS may be the tail's whole common-mode current rather
than each output's share, and half the value would put the model near the transistor figure. This
is not settled here, and the fix rule should be set on transistors.

## DC step

A step of 0.2 ibias is applied in each mode from every node at VCM, as the mode table applies it.
The step passes when every integrator node ends inside +-2 n Ut (67.25 mV) of VCM, every node
including Vs ends at least 0.1 V from a rail, and no node moves by more than 0.01 mV over the last
tenth of the run. The settling time is the last moment the output lies more than 1 % of the step
from its final value.

| mode | worst settled node (mV) | settling time at 5 kHz, Q = 1, 2, 4, 8 (ms) | Vs (mV) | result |
|---|---|---|---|---|
| LP | 8.7 to 13.6 (V2), 13.7 to 18.7 with the leaks reversed | 14.3, 4.4, 5.2, 6.6 | 92 to 99 | pass |
| HP | 13.7 to 18.7 (V2), 8.7 to 13.6 with the leaks reversed | 0.27, 0.57, 1.3, 2.5 | 0.3 to 3.3 | pass |
| BP | 0.955 (V3), 4.77 at 1 kHz | 4.5, 4.4, 4.8, 5.4 | 92 to 99 | pass |
| BR | 0.955 (V3), 4.77 at 1 kHz | 4.5, 4.4, 4.8, 5.4 | 92 to 99 | pass |
| AP | 0.955 (V3), 4.77 at 1 kHz | 5.5, 5.4, 6.0, 7.2 | 195 to 202 | pass |

The worst nodes and Vs span the three f0 and both leak directions. Every step passes. Settling
times are five times longer at 1 kHz (72 ms for LP at Q = 1) and half as long at 10 kHz, and every
one is under 80 periods of f0. In BP, BR and AP the settled V3 is the leak's shift. While the servo
catches up, node 3 swings up to 282 mV from VCM in LP, BP and BR and to within 40 mV of a rail in AP,
and the OTAs clip. This is expected, because only the servo drains the floating state. AP needs
0.4 ibias from the servo at this input, which the output stage gives with Vs about 200 mV from VCM,
0.40 V clear of its rail.

## Start-up

Every integrator node and the servo capacitor start at VDD, and then at VSS, with no input. The
rail clamps hold the integrator nodes within 1 mV of their rail at the start, and the servo
capacitor's clamp pulls Vs to 494 mV from VCM at once. A start passes when every integrator node ends
within 1 mV of the operating point that the leaks set, Vs ends at least 0.1 V from a rail, and nothing
moves over the last tenth. The return time is the last moment any integrator node lies more than
6 mV (1 % of 0.6 V) from that operating point.

| f0 | return from VDD, Q = 1, 2, 4, 8 (ms) | return from VSS, Q = 1, 2, 4, 8 (ms) | slew of Cs from its clamp (ms) |
|---|---|---|---|
| 1 kHz | 97.4, 78.4, 80.6, 83.9 | 97.0, 78.1, 80.3, 83.4 | 31.5 |
| 5 kHz | 19.5, 15.6, 16.1, 16.7 | 19.4, 15.6, 16.1, 16.7 | 6.29 |
| 10 kHz | 9.73, 7.82, 8.04, 8.36 | 9.72, 7.82, 8.03, 8.35 | 3.15 |

Every start returns in both leak directions, with every node within 3 uV of its operating point at
the end. The return takes 78 to 97 periods of f0. The slew is the servo point's own return figure,
Cs (Ilim/go)/(gi VCM), the time the integral stage needs to bring Vs back from its clamp while node 3
sits at a rail. The return is 2.5 to 3.1 times the slew, because the biquad then rings down through
the servo's pair. The earlier point took 0.48 to 0.62 s a start at 5 kHz, about 30 times longer,
because its Cs recovered from the rail through g/12500.

## Harmonic distortion

A cosine input of 0.2 ibias drives each mode in its passband, and AP at f0/10, f0 and 10 f0. Every
transient starts at the operating point without input. THD is summed over harmonics 2 to 10 from a
DFT of whole periods after settling.

| Q | LP, f0/10 | BR, f0/10 | BP, f0 at 1, 5, 10 kHz | HP, 10 f0 | AP, f0/10 | AP, f0 at 1, 5, 10 kHz | AP, 10 f0 |
|---|---|---|---|---|---|---|---|
| 1 | 120 % | 17.3 % | 0.776, 0.264, 0.231 % | 0.0016 % | 150 % | 3.04, 1.57, 1.50 % | 0.006 % |
| 2 | 8.07 % | 6.50 % | 0.483, 0.245, 0.234 % | 0.0009 % | 53.3 % | 2.11, 1.55, 1.53 % | 0.003 % |
| 4 | 4.06 % | 3.51 % | 0.319, 0.236, 0.233 % | 0.0005 % | 25.6 % | 1.61, 1.46, 1.46 % | 0.002 % |
| 8 | 2.15 % | 1.77 % | 0.253, 0.229, 0.229 % | 0.0004 % | 10.3 % | 1.26, 1.24, 1.24 % | 0.0009 % |

The other columns are at 5 kHz. LP, BR and AP at f0/10 read within 3 % of their value at the other
f0, except AP at Q = 8 (11.0 % at 1 kHz). The leak holds V3 off VCM by 4.8 mV at 1 kHz and 0.95 mV at
5 kHz, so the Q transconductor's tanh is worked off its centre and BP and AP at f0 gain a second
harmonic that grows as f0 falls. At Q = 2, 5 kHz, LP reads as the second review's case 4 (8.07 %),
while BR, BP and AP at f0/10 read 6.5 %, 6.5 % and 3.5 % above its 6.10 %, 0.23 % and 51.5 %.
Below f0 the Q transconductor carries V3 = (f0/f)(Iin/g), which is twice its linear range at f0/10
and 0.2 ibias whatever Q is, and at Q = 1 OTA2 carries the same. The worst mode is AP at f0/10 at
every Q.

The input for 1 % THD is found by seven bisection steps on a log scale between 0.01 and 1 ibias.
Each figure is the largest input known to stay within 1 %, at most 3.7 % below the true point.

| Q | LP | BR | BP | HP | AP (worst of three) | AP, f0 | AP, 10 f0 |
|---|---|---|---|---|---|---|---|
| 1 | 0.054 | 0.120 (0.115) | 0.470 (0.255) | above 1 | 0.050 (f0/10) | 0.149 to 0.154 (0.063) | above 1 |
| 2 | 0.056 | 0.056 | 0.470 (0.365) | above 1 | 0.020 (0.019), f0/10 | 0.149 (0.100) | above 1 |
| 4 | 0.078 (0.075) | 0.078 | 0.487 (0.453) | above 1 | 0.026 (0.025), f0/10 | 0.154 (0.133) | above 1 |
| 8 | 0.120 | 0.129 | 0.542 | above 1 | 0.039 (0.038), f0/10 | 0.165 (0.160) | above 1 |

The inputs are fractions of ibias at 5 and 10 kHz, which agree, with 1 kHz in parentheses where it
differs. "Above 1" means that 1 ibias still reads under 1 %. THD figures under 0.001 % are at the bench's numerical floor, as described under
Time steps and stop times.

## DC input range

The DC input range is the largest DC input for which the operating point keeps every integrator
node inside +-2 n Ut, the servo's output stage inside its linear range (|gp V3 + go Vs| at most
Ilim), every node 0.1 V clear of a rail, and the servo's current equal to the input's DC share and
the leak within 0.1 %. The last condition rejects an operating point that ngspice returns without
converging. Ten bisection steps between 0 and 1 ibias give a resolution of 0.001 ibias.

| mode | DC input range (fraction of ibias) | set by |
|---|---|---|
| LP | 0.690 to 0.787 | OTA2, which carries the output, and the servo |
| HP | 0.690 to 0.832 | OTA2 (V2 = 2 n Ut atanh(Iin/ibias)), shifted by the leak's V2 |
| BP | 0.795 to 0.804 | the servo, which carries the whole input |
| BR | 0.795 to 0.804 | the servo |
| AP | 0.397 to 0.401 | the servo, which carries twice the input |

The ranges span the three f0, every Q and both leak directions.

The servo range check takes the current that the servo carries at the edge of BP, BR and AP (LP is
left out, because OTA2 limits it as well). It must be at least 0.76 ibias. It reads 0.795 to
0.803 ibias at every condition and leak direction, against the stage's 0.7997 ibias at tanh(1). The
leaks' shift of V3 moves LP and HP, whose OTA2 also carries V3/Q, by up to 0.07 ibias at 1 kHz,
Q = 1.

## Leaks and offsets

With no input the operating point holds V3 at -Ileak/gi. The leak check compares it with that hand
value (within 5 %) and with the 5 mV bound.

| f0 | V3 with 10 pA in (mV) | hand value (mV) | Vs (mV) | result |
|---|---|---|---|---|
| 1 kHz | -4.775 | -4.775 | 3.27 | pass |
| 5 kHz | -0.955 | -0.955 | 0.65 | pass |
| 10 kHz | -0.477 | -0.477 | 0.33 | pass |

The reversed case reads the same values with the opposite sign. The earlier point could not hold the
leak at all. Its hand value at 5 kHz is 796 mV, and the model put V3 at the rail (597 mV, run G).

Then a 1 nA current into each of nodes 1, 2 and 3 is added. OTA1 holds node 2's and the servo holds
nodes 1 and 3 (2 nA together). V1 moves by -2 n Ut atanh(1 nA/ibias), V2 by
2 n Ut atanh((1 nA + (ibias/Q) tanh(V3/(2 n Ut)))/ibias) with V3 at the leak's shift, and V3 stays
at that shift within 0.1 mV.

| f0 | V1 (mV) | V2 (mV), Q = 1 to 8 | V3 (mV) | Vs (mV) | hand V1 (mV) | result |
|---|---|---|---|---|---|---|
| 1 kHz | -34.6, a rail at Q = 1 | 46 to 145, a rail at Q = 1 | 590 (rail), 55 at Q = 1 | 490 to 492 (clamp) | -34.59 | MISS |
| 5 kHz | -6.385 | 5.42 to 6.26 | -0.955 | 90.8 | -6.385 | pass |
| 10 kHz | -3.185 | 2.71 to 3.13 | -0.477 | 45.0 | -3.185 | pass |

At 1 kHz ibias is 2.11 nA, so the 2 nA that the servo must carry is 0.95 ibias, above the
0.80 ibias that the output stage gives at its clamp, and both leak directions miss. The earlier limit
of 0.5 ibias (1.06 nA) missed the same four conditions. At 5 and 10 kHz the nodes match the hand
values within 0.001 %. An offset that scales with the bias would read at 1 kHz as at 5 kHz, and the
servo range above holds 0.76 ibias for such offsets. Whether the transistor offsets scale is open,
and the 10 mV op window is checked on transistors.

## Off-current floor

The floor deck (`benches/biquad_model/floor.sp`) runs once with the kit's fs section at 85 C, with
each device's gate at its source and its drain 1.2 V away. The gm of a device at ten times its
off-current is 10 I_off/(n Ut), with n = 1.3 and Ut = 30.86 mV at 85 C.

| device | off-current | floor gm |
|---|---|---|
| nfet_01v8_lvt 4/16 um | 3.19 pA | 0.794 nS |
| pfet_01v8_lvt chain of 4 x 3/20 um | 90.7 pA | 22.6 nS |

The check holds every servo gain at 1 kHz against the nfet floor. The chosen point's gains there are
gp = 0.98 nS, gi = 2.09 nS and go = 4.49 nS, so gp sets the margin (24 %). The pfet chain's floor is
above every servo gain at 1 kHz and close to g itself (31.4 nS). A servo stage whose current flows
through 3/80 um pfet chains therefore cannot reach these gains at 1 kHz, and every device that
carries a servo stage's current must leak no more than the nfet 4/16 um.

## Review findings

| finding | what this study shows | check | result |
|---|---|---|---|
| R3, the servo holds the floating state | a DC step of 0.2 ibias in LP, BP, BR and AP settles with every node inside +-2 n Ut at every condition and leak direction | `r3` | pass (worst node 18.7 mV against 67.25 mV) |
| R5, Q of about 2 at the demo point | BP at 5 kHz with gb = g/2 reads Q = 1.985, and (iref/iq)(n3/n1) = (40 nA/20 nA)(1) = 2 | `r5` | pass (0.74 % against 5 %) |
| R7, THD per mode in its passband | the table under Harmonic distortion, AP at three frequencies | `r7` | MISS (worst 150 % against the stretch row's 1 %) |
| R8, DC step in all five modes | the table under DC step | `r8` | pass (none of the 120 steps missed) |
| R11, node offsets | the table under Leaks and offsets | `r11` | MISS (1 kHz, eight conditions with both leak directions) |
| P1, passband with the tails' leak | the table under Passband and the tails' leak | `p1` | MISS (the fix at gp/30 leaves up to 0.96 dB) |
| P2, the servo built from real devices | the leak and floor checks | `*.leak`, `servo.floor` | pass |
| P9, the servo's range | the limit and servo range checks | `servo.limit`, `*.servo_range` | pass (0.7997 and 0.795 ibias against 0.76 ibias) |
| P10, start-up and step time | the times under Misses and run time | none | 0.19 to 0.42 s a start, 0.14 to 0.29 s a step |

R7 misses as the plan expects, because the plan's remedy is the datasheet's 1 % input per mode and a
wider linear range, not a pass at 0.2 ibias.

## Misses and run time

Run A lists 75 misses and 12 expected misses, and each stays a miss.

| check | conditions | cause |
|---|---|---|
| `*.response`, `*.bump` in every mode, `*.lp.passband`, `*.f0_q` | Q = 1 at 1, 5 and 10 kHz (36) | the proportional path and the servo's peak, which the bounds on gi, go and gp leave |
| `*.bp.bump`, `*.ap.response`, `*.ap.bump`, `*.lp.passband`, `*.bp.response` | Q = 2 (14, BP's response at 5 and 10 kHz only) | the same, at half the size |
| `*.bp.bump` | Q = 4 at 5 and 10 kHz (2) | the servo's peak, 0.21 dB |
| `*.tailfix.lp.passband` | all 12 | the 30-times rule leaves a dip of 0.62 to 0.96 dB |
| `f1k_q*.r11`, `f1k_q*.reversed.r11` | the four at 1 kHz, both leak directions (8) | 2 nA of offset against a servo limit of 0.80 ibias (1.69 nA) |
| `r7`, `r11`, `p1` | summaries | the THD, the 1 kHz offsets and the tail fix |
| `*.tail.lp.passband` (expected) | all 12 | the tails' leak at the assembled biquad's value, 3.9 to 7.3 dB |

The start-up and step benches run 400 periods of f0 (0.08 s at 5 kHz) instead of the earlier 8000,
because the chosen servo returns within 100 periods. At 5 kHz, Q = 2 the start-up deck (two starts)
took 0.37 s and the step deck (five steps) 0.75 s of wall time on one ngspice thread in run A. Six
one-off runs of the same two wrapper decks from `build/biquad_study/`, each pinned to one core of
the shared machine, took 0.41 to 0.83 s and 0.69 to 1.46 s. One start therefore costs 0.19 to 0.42 s
and one DC step 0.14 to 0.29 s. Over run A's 12 conditions and two leak directions the start-up
decks took 10 s and the step decks 20 s, against 39 s and 9 s for one direction at the earlier point
and length. A servo as slow as run C's would need longer runs, because its start-up did not return
within the 400 periods.

## Time steps and stop times

Every time is a number of periods of f0, so every condition costs the same.

| bench | analysis | step and length |
|---|---|---|
| floor | operating point | one, at fs, 85 C |
| modes | operating point, AC | one point at each of 0.1, 0.5, 1, 2 and 10 f0, 20 points per decade from 1e-5 f0 to f0/5 in every mode and from f0/1000 to f0/10 for LP, 4001 points from 0.4 to 2.5 f0 for BP |
| step | transient | 400 periods, largest step 1/4000 of the run, reltol 1e-5 |
| startup | operating point, transient | 400 periods, largest step 1/4000 of the run, reltol 1e-5 |
| thd | operating point, transient | settle 3 Q periods of f0, at least two input periods, and at least 30 periods of f0 for inputs at and below f0, keep two input periods and at least 1/f0, step 1/400 of an input period (1/200 at 10 f0), seven bisection steps |
| offset | operating point | two, with the leaks alone and with the offsets |
| range | operating point | ten bisection steps per mode |

The modes, THD, offset and range decks keep reltol at 1e-6, with abstol of 1e-18 A because the
solver leak's currents reach femtoamperes. Step and start-up relax reltol tenfold, as the earlier
study did for its long large-signal rings. The THD bench's 30 periods are three time constants of the
chosen servo's pair (its damping 0.64 at f0/41). A one-off run of the THD deck at 5 kHz, Q = 1 with
60 periods instead, outside the study, moved BP at f0 by 0.7 % and AP at f0 by 0.5 % of their
readings, and the earlier settle of 3 Q periods read them 11 % and 9 % high. At 10 f0 the step of
1/200 is kept for run time, so THD figures under 0.001 % are at the bench's numerical floor.

## What waits for transistors

- The servo's transistor form at gi = g/15, gp = g/32 and go = g/7, with every device at ten times
  its own off-current, the clamp on its capacitor, and 80 pF of integrating capacitance (MOS
  capacitance or a capacitance multiplier, because 80 pF of MIM is 40,000 um2).
- The tail leak's real value per output, and a fix that keeps each output's leak below about gp/170.
- The op window of 10 mV at every corner, temperature and mismatch sample, with the real offset
  currents of the pairs and loads, and the AP step over the mismatch samples.
- The loop's excess phase, the output conductances and the copy errors, which the ideal model leaves
  out, and THD and the 1 % inputs with real pairs.
- Temperature, n and the corners. The study ran at 27 C and n = 1.3 only, except the floor deck.
