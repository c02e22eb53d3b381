# Changes to the plan

The plan of the biquad (bhiquad: architecture) is changed here where a review case showed that it
cannot meet the specification. Each change gets its own design review, recorded in the design
review table.

## Change 1: transconductors without mirrors in the signal path, and a Q bias that does not follow f0

### Why

The second review found two faults that come from the plan's multi-output OTA itself.

- S1. Every output of the plan's OTA passes through a pfet mirror, and half of them through an nfet
  turn-around too. With 64 um2 devices the mirror poles sit 7 to 14 times above f0, and their lag of
  0.224 rad in the g1-g2 loop turns a Q of 8 into an oscillator. The ratio of pole to f0 is
  (n_p/n_in)(C/Cnode), so neither bias nor tuning moves it, and the device area that the f0 sigma
  budget needs fixes Cnode. The halving row needs under 0.02 rad.
- S2. The Q OTA's tail is a 1:4 copy of the Q bias, so Q = 4 (ibias/iq)(n3/n1) follows the main bias
  and thus f0, while Q must be set by one bias and be independent of f0.

### What changes

Each integrator transconductor becomes a bank of nfet differential pairs (pair tile) that share one
input: the integrator node V_k on gate A and VCM on gate B. Each pair gives two outputs straight from
its drains, each through an nfet cascode, and each drain has a cascoded pfet current source of half
the tail as its load. The current into the output node is the load current minus the drain current.

| output | drain | current into the node | transconductance |
|---|---|---|---|
| inverting | A | -(I_tail/2) tanh(V_k/(2 n Ut)) | -I_tail/(4 n Ut) |
| non-inverting | B | +(I_tail/2) tanh(V_k/(2 n Ut)) | +I_tail/(4 n Ut) |

An output that the biquad does not use goes to the VCM port, so both drains of every pair sit at
the same voltage.

| transconductor | pairs | outputs used |
|---|---|---|
| OTA1 (g1) | 1 | one non-inverting (to node 2) |
| OTA2 (g2) | 2 | one inverting (to node 1), two non-inverting (to node 3 and to out) |
| OTA3 (g3 = gb) | 2 | one non-inverting (to node 1), two inverting (to node 3 and to out) |

Every tail is a 1:2 copy of one shared nfet diode fed by the main bias ibias, so I_tail = 2 ibias
and g = ibias/(2 n Ut), as in the plan, and the largest output current is ibias, as in the plan. So
f0 against ibias, the THD input of 0.2 ibias and the large-signal limits stay as planned. gm depends
only on the tail current and n, and a pair's offset or a load's error gives a DC offset current, not
a gain error. The mismatch budget of f0 therefore holds only the nfet tail copies and the shared
diode, with no pfet copy.

The signal now passes through no mirror. Between an integrator node and the next one lie only the
pair's gate and the source node of a small cascode, whose pole lies above 1 MHz at 5 kHz biases
(a 1 um by 1 um cascode at 5 nA). The sizing module computes the loop's excess phase at f0 from .op
figures and refuses a sizing above 0.02 rad.

The Q transconductor's tails follow the main bias times the Q bias over a fixed reference:
I_tail3 = 2 ibias iq / iref, made by a weak-inversion translinear loop of four nfet devices of the
mirror tile. The reference iref is a new bias input, drawn from VDD by the bench like the other two,
so the supply row counts it. Then

    Q = g/gb = (iref/iq) (n3/n1)

which does not depend on ibias. Halving iq doubles Q, as the halving row asks, and iref of 40 nA
puts the demo's Q bias of 20 nA at Q of about 2. The biquad's ports become
`vdd vss vcm ibias iq iref in1 in2 in3 out`.

### What does not change

The three-integrator equations and the mode table, the grounded capacitors, the DC servo into node 3
(its transistor form is still open, case S3), the weak-inversion sizing of gm from .op, the
gate-drive rule of 4 Ut for every diode, the long and narrow pfet devices, and the specification's
rows and limits.

### Project rows that this change adds

- Q at a fixed iq over the tuning sweep (case S2) within 10 % of its value at 5 kHz.
- The loop's excess phase at f0, from the sizing module's figures, under 0.02 rad (case S1).
- Every integrator node's DC within the 10 mV op window at every corner and mismatch sample, which
  now also holds the load-against-tail offset currents.
