# Behavioural study of the biquad

The biquad is three lossless integrators on grounded 5 pF capacitors with a DC servo that senses
node 3 and injects into it (bhiquad: architecture, section 6). Its equations, mode table, servo and
large-signal limits are checked here on an ideal model in ngspice. The model is a bench of the plan
and never a signed-off block. Its servo point is the one that the servo's transistors are drawn to,
checked with the leaks and the off-current floor of real devices (bhiquad: architecture, section 12,
Servo in transistors).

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
`slim` ibias. At the drawn point go is 1.1 g and Ilim is 1.1 ibias, so go/Ilim equals
g/ibias = 1/(2 n Ut) and the stage follows Vs exactly as the output pair's own tanh. The clamp on
Vs is an ideal soft clamp, not a model of the drawn clamp. It sits where go alone drives the
output stage to the edge of its linear range (go Vs = Ilim), which at the drawn point is the pair's
2 n Ut, 67.25 mV from VCM. Vs therefore never winds up past the voltage that the stage can use. A
transistor clamp must hold Vs near there with less than a few pA of current inside that range, as
this one does. `--clamp` moves the model's clamp to a fixed voltage to show what an edge farther
out costs (run K).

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

Three requirements bound the point before any response is read, and the stages that can be built
fix two more.

| requirement | rule | bound at the drawn point |
|---|---|---|
| leak | 10 pA on Cs moves V3 by at most 5 mV at 1 kHz, half the op window | gi at least g/15.7 |
| device floor | no servo gain below the gm of an nfet 4/16 um at ten times its fs, 85 C off-current | every gain at least g/39.6 |
| output limit | 0.76 ibias (0.4 ibias for AP at a DC input of 0.2 ibias, plus 4 sigma of 4.5 % of ibias on each of nodes 1 and 3) inside tanh(1) | Ilim at least 0.998 ibias |
| output stage | a weak-inversion pair's limit over its go is 2 n Ut, so go = (tail/ibias) g and Ilim/go = 2 n Ut | go = Ilim g/ibias |
| units | every stage's tail is a whole number of units against its own diode at ibias | shares k/29 on the integral side, k/20 on the output side |

The leak bound keeps the other half of the 10 mV op window for the servo pair's own offset. The floor
is set at 1 kHz, where g is smallest (31.4 nS).

The model's default point is the servo as drawn in `bhiquad/circuits/servo.py`. Its integral pair
sits on a tail of 2 units of the 29-unit diode (gi = 2/29 g = g/14.5) and its proportional pair on
2 units with one side into node 3 (gp = g/29). The output pair sits on a tail of 22 units against
its own 10-unit diode, with one side into node 3, so go = 1.1 g and Ilim = 1.1 ibias (`ko` = 1/1.1,
`slim` = 1.1). Cs is 600 pF of nfet MOS capacitance. `bhiquad/sizing.py` reads the same figures
from the servo's module, and `tests/test_biquad_study.py` holds the model's point to them.

The servo's two poles lie near w0/sqrt(ki ko Cs/C). The proportional path moves f0 and Q by about
-gp/(2 g Q) and lifts AP by about twice the LP error below f0, while the floor keeps gp at g/39.6 or
more. No point inside the bounds passes every response check at Q = 1, as the runs below show.

| | g/7 point (run O) | 30/29 point (run P) | drawn point (run A) | 300 pF (run I) | 1.2 nF (run J) |
|---|---|---|---|---|---|
| gp (proportional, V3 into node 3) | g/32 | g/29 | g/29 | g/29 | g/29 |
| gi (integral, V3 onto Cs) | g/15 | 2/29 g | 2/29 g | 2/29 g | 2/29 g |
| go (Vs into node 3) | g/7 | 30/29 g | 1.1 g | 30/29 g | 30/29 g |
| Cs | 80 pF (16 C) | 600 pF (120 C) | 600 pF (120 C) | 300 pF (60 C) | 1.2 nF (240 C) |
| output limit Ilim, clamp | 1.05 ibias, 494 mV | 30/29 ibias, 67.25 mV | 1.1 ibias, 67.25 mV | 30/29 ibias, 67.25 mV | 30/29 ibias, 67.25 mV |
| servo corners at 5 kHz, Q = 2 | 123 Hz, damping 0.64 | 123 Hz, damping 0.71 | 127 Hz, damping 0.69 | 174 Hz, damping 0.50 | 79 and 96 Hz, real |
| V3 from the leak at 1 kHz | 4.77 mV | 4.62 mV | 4.62 mV | 4.62 mV | 4.62 mV |
| smallest gain at 1 kHz against the floor | 0.98 nS, pass | 1.08 nS, pass | 1.08 nS, pass | 1.08 nS, pass | 1.08 nS, pass |
| worst AP response error at Q = 1, 2 | 0.55, 0.33 dB | 0.60, 0.36 dB | 0.60, 0.36 dB | 0.67, 0.36 dB | 0.57, 0.36 dB |
| BP bump at Q = 1, 2 | 0.43, 0.28 dB | 0.31, 0.15 dB | 0.33, 0.17 dB | 1.66, 1.45 dB | 0.24, 0.09 dB |
| BP f0 and Q at Q = 1 | -1.62 %, 0.984 | -1.78 %, 0.983 | -1.78 %, 0.983 | -1.82 %, 0.982 | -1.76 %, 0.983 |
| LP passband at Q = 1, 2 | 0.33, 0.22 dB | 0.35, 0.23 dB | 0.35, 0.23 dB | 0.43, 0.25 dB | 0.34, 0.22 dB |
| output stage's reach at tanh(1) | 0.80 ibias | 0.788 ibias | 0.838 ibias | 0.788 ibias | 0.788 ibias |
| least servo range | | 0.770 ibias | 0.818 ibias | | |
| start-up return at 5 kHz, Q = 2 | 15.6 ms | 15.2 ms | 15.0 ms | 11.6 ms | 25.1 ms |
| misses (expected) at 5 kHz, Q = 1 to 8 | 24 (4) | 21 (4) | 21 (4) | 29 (4) | 25 (4) |

Run A's and run P's figures at 5 kHz are those of their 5 kHz conditions, and run M repeats run P's
alone with the same 21 misses. Runs I and J vary Cs about the 30/29 point, and their columns are
left as they were measured there.

The drawn point differs from the 30/29 point only in go and the limit, both 6 % larger. The servo's
corner moves from 122 to 126 Hz and its damping from 0.707 to 0.686, because ki ko Cs/C falls from
1682 to 1582. The responses and the passband move by under 0.02 dB, except BP. Its response error
at Q = 1 grows from 0.294 to 0.327 dB, and its bump by 0.01 to 0.02 dB at every Q, which still
passes from Q = 2 up. The same 21 checks miss at 5 kHz.
The larger limit raises the output stage's reach at tanh(1) from 0.788 to 0.838 ibias, so the servo
range check now passes with 7.7 % to spare instead of 1.3 %. Run N showed that an output pair on
as many units as the diode (go = g, Ilim = ibias) leaves 0.758 ibias at the edge of AP's range and
misses `servo_range` at every condition, so the output tail needs more units than its diode.

At the 30/29 point, run I halves Cs. Its servo pair is less damped (0.50), and BP's bump reads
1.66 dB at Q = 1 and 0.76 dB even at Q = 8, so it lists 29 misses at 5 kHz. Run J doubles Cs. Its
servo poles split into two real ones (79 and 96 Hz at Q = 2, where the hand figure gives a double
pole at 86 Hz), so the `servo_hand` check misses at Q = 1, 2 and 4, BP's response at Q = 8 reads
-0.22 dB from the formula, the start-up takes 25 ms, and it lists 25 misses. 600 pF is the Cs of the
three with the fewest misses, and the largest of them that fits the servo's own hand figure.

The corners follow a hand figure. Below f0, node 3 looks like its own capacitor C, so the loop through
gi onto Cs and back through go closes at w0/sqrt(ki ko Cs/C), 125.7 Hz at 5 kHz, and the
proportional path on C gives a damping of sqrt(ki ko Cs/C)/(2 kp), 0.686. The state matrix reads
126.0 to 128.0 Hz and 0.6848 to 0.6856 from Q = 8 to 1, and the check `servo_hand` holds both within
5 % at each Q.

## The servo capacitor in MOS

The servo capacitor is drawn as nfet_01v8_lvt MOS capacitors with the gate on Vs and source, drain
and body on VSS. The servo draws units of 50/20 um, because the kit's combined models take L only up
to 20 um. `benches/mos_cap.sp` holds one 10/10 um unit with its gate at 0.6, 0.7 and 0.8 V
(VCM +- 0.1 V) and reads its capacitance from the gate current of a 1 kHz AC analysis.
`python3 benches/biquad_model/mos_cap.py` runs the deck at every corner and prints the table.

| corner | -20 C, 0.6 / 0.7 / 0.8 V | 27 C | 85 C (fF/um2) |
|---|---|---|---|
| tt | 6.976, 7.254, 7.410 | 6.929, 7.201, 7.363 | 6.882, 7.142, 7.309 |
| ss | 6.898, 7.211, 7.383 | 6.857, 7.157, 7.336 | 6.816, 7.099, 7.280 |
| ff | 7.045, 7.293, 7.434 | 6.995, 7.240, 7.389 | 6.943, 7.182, 7.336 |
| sf | 7.070, 7.305, 7.441 | 7.018, 7.253, 7.397 | 6.965, 7.195, 7.344 |
| fs | 6.865, 7.194, 7.374 | 6.826, 7.140, 7.326 | 6.789, 7.083, 7.270 |

The least density is 6.789 fF/um2 (fs, 85 C, 0.6 V) and the greatest 7.441 fF/um2 (sf, -20 C,
0.8 V). The servo's module takes the least, so 600 pF takes 89 units of 50/20 um, 89,000 um2 of gate.
Over the +-0.1 V of the table the capacitance moves by about -4 % and +2.5 % from its value at VCM,
and the servo's corner by about half as much the other way.

The drawn unit reads slightly denser than the deck's. A one-off run of the same deck with w=50 l=20
(a copy outside the project, at fs, tt and sf only) read a least density of 6.812 fF/um2 (fs, 85 C,
0.6 V) and a greatest of 7.458 fF/um2 (sf, -20 C, 0.8 V). The 10/10 um figure therefore counts the
89 units 0.3 % low, and they hold at least 604 pF.

The card's oxide gives the hand figure. The unit's bin of nfet_01v8_lvt has toxe = 4.148 nm and
epsrox = 3.9, so Cox = 8.325 fF/um2. The deck reads 0.865 Cox at tt, 27 C, 0.7 V, the depth of the
inversion charge and the gate's depletion taking the rest. The script checks that ratio against
0.7 to 1.3, which catches a factor of 2 either way.

The gate leak at 0.8 V and 85 C reads 0 A at every corner. The card sets igcmod = 0 and igbmod = 0
in each of its 40 bins, so the kit's model has no gate tunnelling current, and the deck cannot tell
how much of the servo's 10 pA leak budget 89,000 um2 of thin oxide uses. That figure must come from
a measured source before the capacitor is drawn this large.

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
| `--kp`, `--ki`, `--ko` | servo gains as g/k, instead of the model's 29, 14.5 and 1/1.1 |
| `--cs` | servo capacitor (for example `600p`), instead of the model's |
| `--slim` | servo output limit in units of ibias, instead of the model's 1.1 |
| `--clamp` | servo capacitor's clamp in V from VCM (for example `100m`), instead of Ilim/go |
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
| A | `make study` (`python3 benches/biquad_model/run_study.py`) | 259 s, 107 s | 600 | 69 | 12 |

Run A is the drawn point, run twice through `make study`, which printed the same figures both
times. Each run used two decks at once, one ngspice thread each (ngspice-45), pinned to two cores
of a shared machine. The first run spent 421 s of deck time in the THD benches, 40 s in the DC
steps, 20 s in start-up, 11 s in the modes benches and 9 s in the rest, and the second 169 s,
15 s, 8 s, 4 s and 4 s. The decks are the same in both, so the difference comes from the machine.

The runs below were made while the model's defaults were the 30/29 point (go = 30/29 g,
Ilim = 30/29 ibias, the rest as now). To repeat them now, add `--ko 0.96666666667 --slim 1.0344827586`
for every one of these that a command leaves out.
Runs I to N were made with `--out` set to a scratch folder of their own, which changes no figure.

| run | command | wall time | checks | misses | expected |
|---|---|---|---|---|---|
| P | `python3 benches/biquad_model/run_study.py` | 199 s, 184 s | 600 | 69 | 12 |
| I | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --cs 300p` | 38 s | 208 | 29 | 4 |
| J | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --cs 1.2n` | 40 s | 208 | 25 | 4 |
| K | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --clamp 100m` | 40 s | 208 | 21 | 4 |
| L | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --tail-ratio 200` | 88 s | 208 | 19 | 4 |
| M | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --cs 600p` | 36 s | 208 | 21 | 4 |
| N | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --ko 1 --slim 1` | 40 s | 208 | 29 | 4 |

The runs below were made while the model's defaults were the g/7 point (gp = g/32, gi = g/15,
go = g/7, Cs = 80 pF, Ilim = 1.05 ibias, the clamp at Ilim/go). To repeat them now, add
`--kp 32 --ki 15 --ko 7 --cs 80p --slim 1.05` for every one of these that a command leaves out.

| run | command | wall time | checks | misses | expected |
|---|---|---|---|---|---|
| O | `python3 benches/biquad_model/run_study.py` | 131 s | 600 | 75 | 12 |
| B | `python3 benches/biquad_model/run_study.py --kp 20 --ki 16 --ko 8 --cs 20p --out build/biquad_study_plan` | 138 s | 596 | 148 | 12 |
| C | `python3 benches/biquad_model/run_study.py --kp 100 --cs 640p --out build/biquad_study_slow` | 139 s | 596 | 176 | 12 |
| D | `python3 benches/biquad_model/run_study.py --f0 5k --q 1,2,4,8 --tail-ratio 200 --out build/biquad_study_tail200` | 45 s | 204 | 22 | 4 |
| E | `python3 benches/biquad_model/run_study.py --cs 40p --f0 5k --q 1,2,4,8 --out build/biquad_study_cs40p` | 42 s | 204 | 30 | 4 |
| F | `python3 benches/biquad_model/run_study.py --cs 160p --f0 5k --q 1,2,4,8 --out build/biquad_study_cs160p` | 39 s | 204 | 21 | 4 |
| G | `python3 benches/biquad_model/run_study.py --kp 125 --ki 12500 --ko 10 --cs 5p --slim 0.5 --f0 5k --q 2 --out build/biquad_study_old` | 9 s | 57 | 36 | 1 |
| H | as G with `--leak 0 --out build/biquad_study_old_noleak` | 16 s | 57 | 23 | 1 |

Runs B to H were made before the four `servo_hand` checks were added, and run O is from a repeat
after them, which listed the same count of misses. At the g/7 point the plan's point (run B)
reproduced the plan's own figures (Q of 0.974 at a nominal 1, f0 2.66 % low at Q = 1, LP 0.55 dB
off in its passband, AP 0.97 dB off). The slow point (run C, gp = g/100, Cs = 640 pF) passed every
response check except BP's bump at Q = 1 and 2, with gp below the floor and a start-up that did not
return within 400 periods. Runs G and H take the earlier study's point (gp = g/125, gi = g/12500,
go = g/10, Cs = 5 pF, 0.5 ibias).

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
| 1 | 0.311, 0.316, 0.327, 0.311, 0.602 | 0.311, 0.316, 0.327, 0.311, 0.602 | -1.78 % | 0.9829 |
| 2 | 0.184, 0.187, 0.184, 0.184, 0.360 | 0.157, 0.160, 0.168, 0.157, 0.309 | -0.88 % | 1.9840 |
| 4 | 0.098, 0.100, 0.098, 0.098, 0.194 | 0.079, 0.080, 0.090, 0.079, 0.156 | -0.43 % | 3.9856 |
| 8 | 0.050, 0.051, 0.052, 0.050, 0.099 | 0.039, 0.040, 0.052, 0.039, 0.078 | -0.22 % | 7.9886 |

The figures are at 5 kHz. At 1 kHz the leak's shift of V3 changes a few of the worst errors by up to 0.05 dB
(HP at Q = 1 reads 0.366 dB and at Q = 2 0.208 dB, BP at Q = 2 0.160 dB and at Q = 4 0.065 dB), and
BP's f0 at Q = 1 reads -2.00 %.

The bounds are 0.2 dB for the response error, the bump and the DC gain, and 1 % for BP's f0 and Q.
Q = 1 misses every response and bump check and the f0 check, and Q = 2 misses on AP's response and
bump, on LP's passband, and on HP's response at 1 kHz. Q = 4 and 8 pass. The proportional path sets the errors at
f0/10 and above, where they fall as 1/Q, and the servo's peak near f0/39 adds to the bumps. LP, BR
and AP have a DC gain of 1.0000 and HP and BP one of at most 6e-8.

The runner also builds the linear state matrix of nodes 1, 2, 3 and s, with each tanh's slope taken
at the deck's own operating point, and checks that its response agrees with ngspice's within
0.01 dB (it agrees within 0.00011 dB at every point). It finds the eigenvalues from the
characteristic polynomial by Durand-Kerner. The largest real part is -0.0175 to -0.0173 times
2 pi f0, which is the servo's pair, so every pole lies in the left half plane.

## Passband and the tails' leak

The passband figure is LP's worst deviation from the mode table's DC gain (0 dB) on a log grid of 20
points a decade from f0/1000 to f0/10. It is checked against 0.2 dB, as the other response figures
are, in the plain case and in two tail cases at every condition. The leak case takes the assembled
biquad's tail leak and is kept to show the dip, so its miss is expected and counted apart. The fix
case sets each output's tail leak 30 times below gp, the rule of bhiquad: architecture, section 12,
Passband below the servo's corner.

| Q | plain (dB) | tail leak (dB, at) | fix, gp/30 (dB, at) | fix, gp/200 (dB, run L, 30/29 point) |
|---|---|---|---|---|
| 1 | +0.354 at f0/10 | -6.79 at f0/40 | -0.965 at f0/45 | +0.334 at f0/10 |
| 2 | +0.230 at f0/10 | -5.12 at f0/40 | -0.769 at f0/40 | +0.212 at f0/10 |
| 4 | +0.161 at f0/10 | -4.14 at f0/40 | -0.673 at f0/40 | +0.145 at f0/10 |
| 8 | +0.125 at f0/10 | -3.61 at f0/40 | -0.624 at f0/40 | +0.110 at f0/10 |

The fix at gp/30 leaves a dip of 0.62 to 0.97 dB at every condition, so the 30-times rule does not
remove the dip in this model. Well below f0 the LP response is (1 - 2 e)(sC + Y)/(sC + Y + G), with
Y the servo's admittance, e = tail2 and G = 2 (tail2 gb + tail3 g). |sC + Y| is smallest at the
servo's corner, where it equals gp, so the dip there is 20 log(gp/(gp + G)) plus 20 log(1 - 2 e).
At Q = 2 this gives -5.22 dB for the leak case (the model reads -5.12 dB) and -0.85 dB for the fix
(the model reads -0.77 dB). go does not enter it, so the drawn point's dip is the 30/29 point's. The runner's tests check this formula against the state matrix. A dip
under 0.2 dB needs G below gp/43, which is each output's leak below about gp/170 at Q = 1. At gp/200
(run L) the dip is gone and the figure is the plain case's lift at f0/10.

The assembled biquad read -7.6 dB at 15 Hz at the earliest servo point (Second review, finding P1).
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
| LP | 8.9 to 13.6 (V2), 13.7 to 18.5 with the leaks reversed | 14.0, 4.3, 5.1, 6.4 | 11.9 to 12.8 | pass |
| HP | 13.7 to 18.5 (V2), 8.9 to 13.6 with the leaks reversed | 0.26, 0.56, 1.3, 2.5 | -0.43 to 0.43 | pass |
| BP | 0.923 (V3), 4.62 at 1 kHz | 4.2, 4.3, 4.7, 5.2 | 11.9 to 12.8 | pass |
| BR | 0.923 (V3), 4.62 at 1 kHz | 4.2, 4.3, 4.7, 5.2 | 11.9 to 12.8 | pass |
| AP | 0.923 (V3), 4.62 at 1 kHz | 5.4, 5.2, 5.8, 6.7 | 25.1 to 26.1 | pass |

The worst nodes and Vs span the three f0 and both leak directions. Every step passes. Settling
times are five times longer at 1 kHz (68 ms for LP at Q = 1) and half as long at 10 kHz, and every
one is under 69 periods of f0. In BP, BR and AP the settled V3 is the leak's shift. While the servo
catches up, node 3 swings up to 264 mV from VCM in LP, BP and BR and up to 525 mV in AP, 75 mV from
a rail, and the OTAs clip. This is expected, because only the servo drains the floating state. AP
needs 0.4 ibias from the servo at this input, which the output stage gives with Vs about 26 mV from
VCM, 39 % of its clamp.

## Start-up

Every integrator node and the servo capacitor start at VDD, and then at VSS, with no input. The
rail clamps hold the integrator nodes within 1 mV of their rail at the start, and the servo
capacitor's clamp pulls Vs to 67.25 mV from VCM at once. A start passes when every integrator node
ends within 1 mV of the operating point that the leaks set, Vs ends at least 0.1 V from a rail, and
nothing moves over the last tenth. The return time is the last moment any integrator node lies more
than 6 mV (1 % of 0.6 V) from that operating point.

| f0 | return from VDD, Q = 1, 2, 4, 8 (ms) | return from VSS, Q = 1, 2, 4, 8 (ms) | slew of Cs from its clamp (ms) |
|---|---|---|---|
| 1 kHz | 90.0, 74.5, 77.1, 80.2 | 90.0, 74.3, 76.9, 79.7 | 31.0 |
| 5 kHz | 18.2, 15.0, 15.6, 16.2 | 18.2, 15.0, 15.6, 16.1 | 6.21 |
| 10 kHz | 9.21, 7.56, 7.90, 8.16 | 9.21, 7.55, 7.89, 8.15 | 3.10 |

Every start returns in both leak directions, with every node within 3 uV of its operating point at
the end. The return takes 74 to 92 periods of f0 (at 5 kHz, 15.0 to 18.2 ms of simulated time). The
slew is the servo point's own return figure, Cs (Ilim/go)/(gi VCM), the time the integral stage needs
to bring Vs back from its clamp while node 3 sits at a rail. It does not depend on go, because the
clamp sits at Ilim/go. The return is 2.4 to 2.9 times the slew, because the biquad then rings down
through the servo's pair. Q = 1 takes the longest, where the 30/29 point returned in 16.2 ms at
5 kHz (run P) and the drawn point takes 18.2 ms. With the clamp at a fixed 100 mV (run K, at the
30/29 point) the slew at 5 kHz grows to 9.23 ms and the return to 18.5 to 19.8 ms, 21 % longer,
with the same checks and misses. A clamp edge farther out than Ilim/go therefore costs start-up
time in proportion and nothing else in this model. The point of the earliest study took 0.48 to
0.62 s a start at 5 kHz, about 30 times longer, because its Cs recovered from the rail through
g/12500.

## Harmonic distortion

A cosine input of 0.2 ibias drives each mode in its passband, and AP at f0/10, f0 and 10 f0. Every
transient starts at the operating point without input. THD is summed over harmonics 2 to 10 from a
DFT of whole periods after settling.

| Q | LP, f0/10 | BR, f0/10 | BP, f0 at 1, 5, 10 kHz | HP, 10 f0 | AP, f0/10 | AP, f0 at 1, 5, 10 kHz | AP, 10 f0 |
|---|---|---|---|---|---|---|---|
| 1 | 119 % | 16.8 % | 0.753, 0.262, 0.230 % | 0.0015 % | 147 % | 2.96, 1.56, 1.50 % | 0.006 % |
| 2 | 7.84 % | 6.40 % | 0.471, 0.244, 0.234 % | 0.0009 % | 52.6 % | 2.08, 1.55, 1.53 % | 0.003 % |
| 4 | 3.97 % | 3.46 % | 0.314, 0.236, 0.233 % | 0.0005 % | 25.1 % | 1.60, 1.46, 1.46 % | 0.002 % |
| 8 | 2.08 % | 1.74 % | 0.251, 0.229, 0.228 % | 0.0004 % | 10.1 % | 1.26, 1.24, 1.24 % | 0.0009 % |

The other columns are at 5 kHz. LP, BR and AP at f0/10 read within 3 % of their value at the other
f0, except AP at Q = 8 (11.4 % at 1 kHz). The leak holds V3 off VCM by 4.6 mV at 1 kHz and 0.92 mV at
5 kHz, so the Q transconductor's tanh is worked off its centre and BP and AP at f0 gain a second
harmonic that grows as f0 falls. At Q = 2, 5 kHz, LP reads 7.84 % against the second review's
case 4 (8.07 %), and BR at f0/10, BP at f0 and AP at f0/10 read 6.40 %, 0.244 % and 52.6 % against
its 6.10 %, 0.23 % and 51.5 %. The larger go moves LP, BR and AP at f0/10 up by 1 to 3 % of their
readings against the 30/29 point (run P), and leaves BP, HP and AP at f0 and 10 f0 as they were. Below f0 the Q transconductor carries V3 = (f0/f)(Iin/g), which is twice its
linear range at f0/10 and 0.2 ibias whatever Q is, and at Q = 1 OTA2 carries the same. The worst
mode is AP at f0/10 at every Q.

The input for 1 % THD is found by seven bisection steps on a log scale between 0.01 and 1 ibias.
Each figure is the largest input known to stay within 1 %, at most 3.7 % below the true point.

| Q | LP | BR | BP | HP | AP (worst of three) | AP, f0 | AP, 10 f0 |
|---|---|---|---|---|---|---|---|
| 1 | 0.054 | 0.120 | 0.470 (0.264) | above 1 | 0.050 (f0/10) | 0.149 to 0.154 (0.065) | above 1 |
| 2 | 0.056 | 0.058 (0.056) | 0.470 (0.379) | above 1 | 0.020 (0.019), f0/10 | 0.149 (0.104) | above 1 |
| 4 | 0.078 | 0.081 | 0.487 (0.470) | above 1 | 0.026, f0/10 | 0.154 (0.138) | above 1 |
| 8 | 0.124 | 0.129 | 0.542 | above 1 | 0.039, f0/10 | 0.165 (0.160) | above 1 |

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
| LP | 0.692 to 0.778 | OTA2, which carries the output, shifted by the leak's V2 |
| HP | 0.692 to 0.830 | OTA2 (V2 = 2 n Ut atanh(Iin/ibias)), shifted by the leak's V2 |
| BP | 0.818 to 0.838 | the servo, which carries the whole input |
| BR | 0.818 to 0.838 | the servo |
| AP | 0.409 to 0.419 | the servo, which carries twice the input |

The ranges span the three f0, every Q and both leak directions.

The servo range check takes the current that the servo carries at the edge of BP, BR and AP (LP is
left out, because OTA2 limits it). It must be at least 0.76 ibias. It reads 0.818 to 0.838 ibias at
every condition and leak direction, against the stage's 0.838 ibias at tanh(1), so the least margin
is 7.7 % (1.3 % at the 30/29 point, run P). LP and HP read the same figures with the leak directions
swapped. The leaks' shift of V3 moves them, because OTA2 also carries V3/Q, by up to 0.09 ibias at
1 kHz, Q = 1.

## Leaks and offsets

With no input the operating point holds V3 at -Ileak/gi. The leak check compares it with that hand
value (within 5 %) and with the 5 mV bound.

| f0 | V3 with 10 pA in (mV) | hand value (mV) | Vs (mV) | result |
|---|---|---|---|---|
| 1 kHz | -4.615 | -4.615 | 0.43 | pass |
| 5 kHz | -0.923 | -0.923 | 0.087 | pass |
| 10 kHz | -0.462 | -0.462 | 0.043 | pass |

The reversed case reads the same values with the opposite sign. The earliest point could not hold the
leak at all. Its hand value at 5 kHz is 796 mV, and the model put V3 at the rail (597 mV, run G).

Then a 1 nA current into each of nodes 1, 2 and 3 is added. OTA1 holds node 2's and the servo holds
nodes 1 and 3 (2 nA together). V1 moves by -2 n Ut atanh(1 nA/ibias), V2 by
2 n Ut atanh((1 nA + (ibias/Q) tanh(V3/(2 n Ut)))/ibias) with V3 at the leak's shift, and V3 stays
at that shift within 0.1 mV.

| f0 | V1 (mV) | V2 (mV), Q = 1 to 8 | V3 (mV) | Vs (mV) | hand V1 (mV) | result |
|---|---|---|---|---|---|---|
| 1 kHz | -34.6, a rail at Q = 1 | 46 to 145, a rail at Q = 1 | 588 (rail), 53 at Q = 1 | 63 to 65 (at the stage's limit) | -34.59 | MISS |
| 5 kHz | -6.385 | 5.46 to 6.27 | -0.923 | 11.8 | -6.385 | pass |
| 10 kHz | -3.185 | 2.72 to 3.13 | -0.462 | 5.85 | -3.185 | pass |

At 1 kHz ibias is 2.11 nA, so the 2 nA that the servo must carry is 0.95 ibias, above the
0.84 ibias that the output stage gives at its clamp, and both leak directions miss. The earlier
limits of 30/29, 1.05 and 0.5 ibias missed the same four conditions. At 5 and 10 kHz the nodes match
the hand values within 0.002 %. An offset that scales with the bias would read at 1 kHz as at 5 kHz, and the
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

The check holds every servo gain at 1 kHz against the nfet floor. The drawn point's gains there are
gp = 1.08 nS, gi = 2.17 nS and go = 34.6 nS, so gp sets the margin (36 %). The pfet chain's floor is
above gp and gi at 1 kHz and close to g itself (31.4 nS). A servo stage whose current flows through
3/80 um pfet chains therefore cannot reach the integral and proportional gains at 1 kHz, and every
device that carries those stages' current must leak no more than the nfet 4/16 um.

## Review findings

| finding | what this study shows | check | result |
|---|---|---|---|
| R3, the servo holds the floating state | a DC step of 0.2 ibias in LP, BP, BR and AP settles with every node inside +-2 n Ut at every condition and leak direction | `r3` | pass (worst node 18.5 mV against 67.25 mV) |
| R5, Q of about 2 at the demo point | BP at 5 kHz with gb = g/2 reads Q = 1.984, and (iref/iq)(n3/n1) = (40 nA/20 nA)(1) = 2 | `r5` | pass (0.80 % against 5 %) |
| R7, THD per mode in its passband | the table under Harmonic distortion, AP at three frequencies | `r7` | MISS (worst 147 % against the stretch row's 1 %) |
| R8, DC step in all five modes | the table under DC step | `r8` | pass (none of the 120 steps missed) |
| R11, node offsets | the table under Leaks and offsets | `r11` | MISS (1 kHz, eight conditions with both leak directions) |
| P1, passband with the tails' leak | the table under Passband and the tails' leak | `p1` | MISS (the fix at gp/30 leaves up to 0.97 dB) |
| P2, the servo built from real devices | the leak and floor checks | `*.leak`, `servo.floor` | pass |
| P9, the servo's range | the limit and servo range checks | `servo.limit`, `*.servo_range` | pass (0.838 and 0.818 ibias against 0.76 ibias) |
| P10, start-up and step time | the times under Misses and run time | none | 0.17 to 0.32 s a start, 0.13 to 0.26 s a step |

R7 misses as the plan expects, because the plan's remedy is the datasheet's 1 % input per mode and a
wider linear range, not a pass at 0.2 ibias.

## Misses and run time

Run A lists 69 misses and 12 expected misses, and each stays a miss.

| check | conditions | cause |
|---|---|---|
| `*.response`, `*.bump` in every mode, `*.lp.passband`, `*.f0_q` | Q = 1 at 1, 5 and 10 kHz (36) | the proportional path and the servo's peak, which the bounds on gi, go and gp leave |
| `*.ap.response`, `*.ap.bump`, `*.lp.passband`, `f1k_q2.hp.response` | Q = 2 (10, HP's response at 1 kHz only) | the same, at half the size |
| `*.tailfix.lp.passband` | all 12 | the 30-times rule leaves a dip of 0.62 to 0.97 dB |
| `f1k_q*.r11`, `f1k_q*.reversed.r11` | the four at 1 kHz, both leak directions (8) | 2 nA of offset against the servo's 0.84 ibias (1.77 nA) at its clamp |
| `r7`, `r11`, `p1` | summaries | the THD, the 1 kHz offsets and the tail fix |
| `*.tail.lp.passband` (expected) | all 12 | the tails' leak at the assembled biquad's value, 3.6 to 6.8 dB |

The drawn point misses the same 69 checks as the 30/29 point (run P). Against the g/7 point (run O,
75 misses), BP's response and bump at Q = 2 and BP's bump at Q = 4 pass, and HP's response at
1 kHz, Q = 2 (0.208 dB) is new.

The start-up and step benches run 400 periods of f0 (0.08 s at 5 kHz), because the drawn servo
returns within 92 periods. At 5 kHz, Q = 2 the start-up deck (two starts) took 0.65 s and the step
deck (five steps) 1.28 s of wall time on one ngspice thread in the first run A, and 0.33 s and
0.63 s in the second. One start therefore costs 0.17 to 0.32 s and one DC step 0.13 to 0.26 s, as at
the 30/29 point (0.17 to 0.37 s and 0.13 to 0.28 s, run P and its repeats). Over run A's 12
conditions and two leak directions the start-up decks took 20 s and 8 s and the step decks 40 s and
15 s. A servo as slow as run C's would need longer runs, because its start-up did not return within
the 400 periods.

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
study did for its long large-signal rings. The THD bench's 30 periods are about three time constants of the
drawn servo's pair (its damping 0.69 at f0/39). At the g/7 point (damping 0.64 at f0/41) a
one-off run of the THD deck at 5 kHz, Q = 1 with 60 periods instead, outside the study, moved BP at
f0 by 0.7 % and AP at f0 by 0.5 % of their readings, and the earlier settle of 3 Q periods read them
11 % and 9 % high. That run was not repeated at the later points. At 10 f0 the step of
1/200 is kept for run time, so THD figures under 0.001 % are at the bench's numerical floor.

## What waits for transistors

- The drawn servo (`bhiquad/circuits/servo.py`) run in the biquad against this model's figures,
  with every device at ten times its own off-current and the drawn clamp on its capacitor.
- The servo capacitor of 600 pF. As nfet MOS capacitors at the least density it is 89 units of
  50/20 um (89,000 um2 of gate, 143,700 um2 of tiles in the area estimate), 1.8 times the whole
  biquad's 50,000 um2 limit, so a capacitance multiplier or a smaller Cs with another way to slow
  the servo is needed. The kit's model has no gate leak for these units.
- The drawn clamp's edges and its own leak inside them, against the model's ideal clamp at Ilim/go.
  The model's output stage and clamp follow 2 n Ut at 27 C only, while the pair's range runs from
  56 to 80 mV over -20 to 85 C.
- The tail leak's real value per output, and a fix that keeps each output's leak below about gp/170.
- The op window of 10 mV at every corner, temperature and mismatch sample, with the real offset
  currents of the pairs and loads, and the AP step over the mismatch samples. The servo range at
  this point leaves 7.7 % over the 0.76 ibias need.
- The loop's excess phase, the output conductances and the copy errors, which the ideal model leaves
  out, and THD and the 1 % inputs with real pairs.
- Temperature, n and the corners. The study ran at 27 C and n = 1.3 only, except the floor deck.
