# Second review of the biquad plan

The biquad is planned as three multi-output OTAs in weak inversion driving 5 pF grounded capacitors,
with f0 = g/(2 pi C) set by the main bias and Q = g/gb set by the Q OTA. The OTA and the biquad are not
built yet, so the four cases of the second review were run against the plan with the kit's device models where a
device decides the case, and with a behavioural biquad (ideal VCCS or tanh-limited VCCS, 5 pF) where
only the equations of the plan (bhiquad: architecture) do. The behavioural decks are benches of the
plan, never a signed-off block.

Every figure below comes from one command, run from the project root in about 25 s:

    python3 benches/review/run_review.py

It runs the five decks in `benches/review` one after the other (ngspice-45, one thread, sky130A models)
and prints each figure as `name = value`. Each deck also runs alone with `ngspice -b DECK` from
`benches/review`, and the section of each case names its deck.

| case | verdict | deciding figure |
|---|---|---|
| 1. Mirror lag makes the biquad oscillate at Q = 8 | holds | Q of 8 reads -11.2 (growing), Q of 2 reads 3.58 |
| 2. Q follows f0 at a fixed Q bias | holds | Q of 0.40, 2.00 and 4.00 at 1, 5 and 10 kHz |
| 3. Servo tails below leakage | holds | 243 pA of pfet leakage against a 12.6 pA servo side |
| 4. THD bench skips AP at f0/10 | holds | AP at f0/10 reads 5.7 % where the plan's set reads 0.98 % (3.5 times the linear range) |

## 1. Mirror gate capacitance

`mirror_pole.sp` (tt, 27 C) biases 64 um2 lvt devices (W = L = 8 um) at 5.3 nA a side, which is half
of the 10.6 nA main bias that gives 5 kHz. It measures each gate's capacitance from an AC gate current
with the drain at VCM, and each mirror's node capacitance, pole and copy phase at 5 kHz with an AC
current into the diode.

| device | Cgg | per area | diode gm |
|---|---|---|---|
| pfet_01v8_lvt, W = L = 8 um | 130 fF | 2.03 fF/um2 | 108.9 nS (n = 1.88), 0.70 g |
| nfet_01v8_lvt, W = L = 8 um | 229 fF | 3.58 fF/um2 | 156.2 nS (n = 1.31) |
| pfet_01v8_lvt, W = 2 um, L = 20 um | 96 fF | 2.40 fF/um2 | |

| mirror | gates | side current | node capacitance | pole | lag at 5 kHz |
|---|---|---|---|---|---|
| OTA1 pfet load | 2 | 5.3 nA | 255 fF | 68.2 kHz | 0.075 rad |
| OTA2 pfet load | 4 | 5.3 nA | 515 fF | 33.7 kHz | 0.149 rad |
| Q OTA pfet load, Q = 2 | 4 | 2.65 nA | 509 fF | 18.0 kHz | 0.274 rad |
| Q OTA pfet load, Q = 8 | 4 | 0.66 nA | 506 fF | 4.95 kHz | 0.796 rad |
| nfet turn-around | 2 | 5.3 nA | 397 fF | 63.1 kHz | 0.091 rad |

`lag_biquad.sp` puts these poles as single-pole lags on the OTAs of an ideal biquad (C = 5 pF,
g = 2 pi f0 C, gb = g/Q), rings it from V2 = 1 V and reads Q from the decrement of two cycles. A
negative Q means the pole pair lies in the right half plane and the ringing grows.

| lags included | Q set to 2 | f0 | Q set to 8 | f0 |
|---|---|---|---|---|
| none | 2.00 | 5000 Hz | 8.00 | 5000 Hz |
| Q OTA only | 2.04 | 5415 Hz | 16.7 | 5163 Hz |
| OTA1 and OTA2 | 3.58 | 4905 Hz | -11.2 | 4910 Hz |
| all three | 3.91 | 5267 Hz | -6.61 | 5053 Hz |

The case holds. The reviewer's 0.13 pF a gate and lags of 0.07 and 0.14 rad match the kit, and the
first-order law 1/Q = gb/g - (lag1 + lag2), with 0.224 rad, predicts 1/Q within 0.011 of the ringing
(0.276 against 0.279 at Q = 2, -0.099 against -0.089 at Q = 8). The node capacitance hardly moves
with current (509 fF at 2.65 nA, 506 fF at 0.66 nA) while the diode gm follows it, so the ratio of pole
to f0 is fixed by C, the node capacitance and n, and the bias cannot move it. Three things make the
plan worse than this model. The Q OTA's own pole falls with its bias, so its lag grows with Q and alone
turns Q = 8 into 16.7. The nfet turn-around adds 0.091 rad to the half of each output that passes
through it. The input pair's drains and the wiring load the pfet diode too, and were left out.

The suggested fix is supported: the lag belongs in the Q equation of the plan (section 7, Q with
losses). With 1/Q = gb/g - lag, a 10 % halving error between Q and 2Q allows a loop lag of 0.083/Q, so
0.021 rad for a series that ends at Q = 8 and 0.010 rad for one that ends at 16. The measured 0.224 rad
is 10.8 and 21.5 times too large, beyond the 5 to 10 times that the case estimates. The OTA must therefore
keep the summed excess phase of g1 and g2 at f0 under 0.02 rad at every corner (less the share that the
other losses take), and its description must count the Q OTA's lag at the highest Q.

## 2. Q against f0 at a fixed Q bias

With g = ibias/(2 n1 Ut) and gb = (iq/4)/(2 n3 Ut), the plan's Q = 4 (ibias/iq)(n3/n1) is proportional
to ibias, and so to f0, whenever iq is held. The run script evaluates the plan's law at iq = 20 nA,
and `q_tuning.sp` runs the behavioural BP with gb held at g(5 kHz)/2 while g follows f0.

| f0 | ibias | plan's Q | behavioural Q | BP centre |
|---|---|---|---|---|
| 1 kHz | 2.12 nA | 0.42 | 0.40 | 1000 Hz |
| 5 kHz | 10.6 nA | 2.12 | 2.00 | 5000 Hz |
| 10 kHz | 21.2 nA | 4.24 | 4.00 | 10000 Hz |

The case holds. The plan states only the converse, that f0 does not depend on the Q bias (section 6,
Biquad). No row of the
specification sees the effect, because the Q sweep holds the main bias and the BP centre used by the
tuning rows stays at f0 for any Q. The suggested fix is consistent with the model, since Q = g/gb stays
fixed when gb tracks g. The Q OTA's tail must then follow ibias times iq over a fixed reference across
1 to 10 kHz, and the new row (Q at a fixed iq over the tuning sweep) needs a bound written into the
project's configuration. Note that the tracking Q OTA's mirror pole then also scales with f0, so its lag
from case 1 stays with it.

## 3. DC servo tails and leakage

`servo_leakage.sp` (fs, 85 C) reads the drain current of devices held off at |Vds| = 0.6 V, drives a
2/20 pfet mirror with one servo side, and computes the tails of the plan's servo at f0 = 1 kHz,
C = 5 pF and n = 1.3 (Ut = 30.9 mV).

| figure | value |
|---|---|
| pfet_01v8_lvt W = 2 um, L = 20 um, Vgs = 0 | 243 pA |
| pfet_01v8_lvt W = L = 8 um, Vgs = 0 | 1483 pA |
| nfet_01v8_lvt W = 2 um, L = 20 um, Vgs = 0 | 1.4 pA |
| nfet_01v8_lvt W = L = 8 um, Vgs = 0 | 8.5 pA |
| g at 1 kHz, Ib = 2 n Ut g | 31.4 nS, 2.52 nA |
| tail of the g/100 OTA (one side) | 25.2 pA (12.6 pA) |
| tail of a g/4000 OTA | 0.63 pA |
| 2/20 pfet diode at 12.6 pA: source-gate voltage, copy current | 1.7 mV, 250 pA (19.9 times) |

The case holds. A W/L = 0.1 pfet leaks 243 pA, more than the 150 pA that the case scaled from the
plan (section 3), and 19 times a servo side. The diode sits at 1.7 mV instead of the 4 Ut
(123 mV) that the plan requires, and its copy passes 20 times its input, so the servo cannot hold V3.
The 8/8 figure reproduces the plan's 1.5 nA. The nfet figures are at fs only, where the nfet leaks far
less than the plan's 39 pA worst case. The case's output-range argument (an undegenerated weak-inversion OTA that can deliver
0.4 Ib has a gm of at least 0.4 g, which then forces an integral gm near g/4000) was not simulated,
because it depends on the servo's structure.

The suggested fix is supported in its direction. The servo's low gain must come from attenuation or
scaling at normal bias, and every servo mirror must keep 4 Ut of gate drive against its loads' leakage
at fs and ff, 85 C. With 2/20 pfet loads that means roughly 2 nA a side (243 pA times exp(4/n) with
n near 1.9), about 160 times the planned 12.6 pA. This figure is an
estimate from the leakage above, not a simulated mirror.

## 4. THD of AP below f0

`thd_tanh.sp` drives the behavioural biquad with tanh-limited OTAs (output Ib tanh(V/(2 n Ut)),
gm = Ib/(2 n Ut), f0 = 5 kHz, Q = 2, 5 pF) with a cosine input of 0.2 Ib and reads THD from ten harmonics
of the last period. A range factor widens each OTA's linear input at a fixed gm, as a degenerated pair
with a larger tail would. The servo is left out, because the cosine input gives the floating state no
mean, and its proportional path (g/50) would change node 3's swing at f0/10 by about 2 %.

| mode and frequency | range 1 | range 3.5 | range 10 |
|---|---|---|---|
| LP, f0/10 | 8.07 % | 0.98 % | 0.13 % |
| BR, f0/10 | 6.10 % | 0.90 % | 0.12 % |
| BP, f0 | 0.23 % | 0.020 % | 0.0025 % |
| HP, 10 f0 | 0.0002 % | 0.00001 % | 0.000002 % |
| AP, f0 | 1.53 % | 0.16 % | 0.020 % |
| AP, f0/10 | 51.5 % | 5.67 % | 0.92 % |
| AP, 10 f0 | 0.0013 % | 0.0001 % | 0.00001 % |
| worst of the plan's set (first five rows) | 8.07 % | 0.98 % | 0.13 % |

At range 1 the model reproduces the plan's large-signal figures (7.3 % LP, 5.8 % BR, 48 % AP at f0/10,
0.25 % BP) within 11 %. The case holds and is stronger than stated. At the range that brings LP
and BR just under 1 %, the plan's set reads 0.98 % and passes while AP at f0/10 reads 5.7 % (the case
estimated 4 %). AP at f0/10 needs about 10 times the linear range to reach 1 %, where LP and BR need
3.5 times. The suggested fix is supported: the THD bench must measure AP at f0/10, f0 and 10 f0, and
both the THD row and the datasheet's AP input for 1 % THD must take the worst of the three.
