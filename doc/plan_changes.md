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

### Review of Change 1

A fresh review of this change against the plan and the limits (decks in `benches/review_change1`,
`benches/review_change1/run.sh all`, about 2 minutes) found four faults, recorded as C1-1 to C1-4
in the design review table. The change now reads as follows where they touched it.

- The Q tail's translinear loop is the alternating form: the two raised devices share one source
  node held by a narrow feedback sink, ibias and iref sit on grounded diodes, and the raised output
  is turned around through a pfet mirror into the Q tail's diode. In the review's decks it gave
  halving errors of 1.2 to 2.8 % and moved Q by 3.3 to 6.8 % over the tuning sweep. The four nfets
  of one mirror tile cannot form the loop, because their sources all sit on VSS. Its devices must be
  in weak inversion at 48 nA and keep 4 Ut at 1.5 nA, and that sizing is still open.
- The input devices are small (W = 12 um, L = 2 um), because their gate-drain capacitance, not the
  cascode's junctions, sets the excess phase (0.019 to 0.025 rad at 5 kHz with 64 um2 devices).
  The sizing module counts cdg and cdd of the input device in the lag.
- Every load reference and every tail copy is Vds-matched by a replica to the device it copies,
  because a plain chain gave 2.9 to 6.6 mV of systematic offset at the nodes. The node DC budget is
  4 sigma under the 10 mV window.
- The Q tail's diode is W = 4 um, L = 16 um, so it keeps 4 Ut at the lowest Q tail.
- The node-1 and node-3 outputs of OTA2 and of OTA3 each come from the two drains of one pair, as
  the table above has them, which keeps the redundant state's pole at zero and leaves it to the
  servo. Outputs from separate pairs would push it into the right half plane in half of the
  mismatch samples.

### VCM

The bank of Change 1 puts the input device, its nfet cascode and the output between the pair's
source and VCM. At VCM = 0.6 V the cascode kept only 1.5 Ut at 2 nA and 85 C, and the output
conductance missed its limit at sf and ff, so VCM is 0.7 V, which leaves 0.5 V to the pfet load
and its cascode. The behavioural study's model keeps 0.6 V; in that ideal model VCM only sets how
far the rails are, and its rail margins are the only figures that would move.
