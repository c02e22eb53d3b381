Design review
=============

The findings R1 to R11 come from the plan's own design review (Design review of the architecture),
made before any design work. Each finding below has a failing case, a severity
(high breaks a binding row or the flow, medium breaks a project row, a stretch row or a planted
fault), the fix that the plan took, and the test or run that covers it. A finding without a covering
test or run yet stays in ``signoff/pending`` as ``review:Rn``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 1:1:1:1 mirror drawn as ABCD puts the outputs' centroids one to three pitches from the
       reference, and D doubled as the dummy letter.
     - high
     - Every device is split into two half-width units in mirrored order (ABCDDCBA), and the dummy
       is ``.``.
     - ``tests/test_mirror.py``: the exact command gives four devices whose centroids coincide
       within one database unit, taken from the plan and from the drawn gates; likewise 1:1, 1:2,
       1:3, 2:3 and 1:1:1:1 with 0, 1 and 2 dummies.
   * - R2
     - About 2.8 nS per output and the DIBL copy gain turn an ideal Q series 1 to 16 into 0.96 to
       9.83 (halving errors up to 18.8 %) and put f0 18 % above the formula.
     - high
     - Cascoded or long outputs (copy gain within 2 %, node conductance under 0.7 % of g) and a
       sizing model with losses and copy gains read from ``.op``.
     - Partly: the sizing module's ``conductance`` and ``copy_gain`` checks
       (``tests/test_sizing.py``), and the transconductor bank's rows ``gout`` (at most 0.35 % of
       gm per output, met with 0.319 % at worst in ``signoff run signoff/mo_ota.toml``) and
       ``gm_spread`` (2 %) over five corners, three
       temperatures and 2 to 22 nA (``signoff run signoff/mo_ota.toml``). The Q sweep is not built. The mirror tile's own row shows the effect it
       guards against (7 to 14 % copy error at L = 2 um, ``signoff run signoff/tiles.toml``).
   * - R3
     - A passive tie for the floating integrator state needs about 150 nS to hold 20 mV against
       1 nA of offset, as large as g, and an AC tie at f0/20 costs 0.89 dB of LP gain.
     - high
     - A proportional-integral DC servo into node 3.
     - Behavioural study (``make study``, checks ``r3`` and the DC steps): the servo holds every
       node inside +-2 n Ut after a DC step of 0.2 ibias in LP, BP, BR and AP. Waits for
       transistors: the servo's transistor form (S3) and the op bench.
   * - R4
     - A doubled gm1 leg is trimmed away by the trimmed rows, and a netlister that followed the
       drawing would let LVS pass it.
     - medium
     - Untrimmed f0 and Q rows at tt, 27 C, and a netlister that writes intent, never geometry.
     - Not yet: the netlister half is built (``bhiquad/netlist.py`` reads only the placement plan);
       the fault and the untrimmed rows wait for the biquad.
   * - R5
     - The demo's 20 nA Q bias through a 1:1 Q OTA gives Q of 0.54 at 5 kHz.
     - medium
     - A 1:4 tail copy in the Q OTA, so Q is about 2.
     - Superseded by Change 1, whose Q law is (iref/iq)(n3/n1): the demo dry run gives Q of 1.99 (with losses) at the
       demo point (``tests/test_sizing.py`` checks 1.8 to 2.2), and the behavioural study's ``r5`` reads 1.996 (``make study``).
   * - R6
     - pfet leakage at fs and ff, 85 C: a W = L = 8 um diode at 0.75 nA sits at 14 mV and its copy
       gives 2.6 times its current.
     - high
     - pfet loads and copies with W/L of 0.1 or less, and a sizing check of 4 Ut of gate drive on
       every diode at the lowest bias.
     - Partly: the sizing's ``gate_drive_*`` checks over five corners and three temperatures, and
       the bank's ``drive`` row (at least 4 Ut at 2 nA, 85 C at every corner; 5.96 Ut at worst in ``signoff run signoff/mo_ota.toml``).
       Waits for the biquad: the Q sweep at fs and ff 85 C.
   * - R7
     - OTA2 and OTA3 clip at 0.2 Ib below f0 (THD 7.3 % LP, 5.8 % BR, 48 % AP, behavioural).
     - medium
     - The THD bench measures every mode in its passband and takes the worst; the datasheet gives
       each mode's 1 % input.
     - Behavioural study (check ``r7``, a listed miss against the stretch row as the plan expects):
       THD per mode in its passband, AP at f0/10, f0 and 10 f0 (S4), and each mode's input for 1 %
       THD. Waits for transistors: the THD bench.
   * - R8
     - BP drifts at DC too, and a tie at f0/20 saturates for DC inputs above Ib/20.
     - high
     - The servo, with an output stage sized for 0.2 Ib.
     - Behavioural study (check ``r8``): a DC step of 0.2 ibias settles in all five modes at every
       f0 and Q, with the servo stage limited at 0.5 ibias. Waits for transistors.
   * - R9
     - 864 units of W = L = 2 um put the biquad's benches at 80 to 100 minutes on two cores.
     - high
     - Few large units, one trim per condition, short transients, a table of measured run times.
     - Partly: the transconductor bank holds 122 transistors, dummies included (``make check-ring``), and the
       run times of the tiles and the bank are in *Sign-off run times*. Not yet for the biquad.
   * - R10
     - With pfet output copies and a pfet turn-around in the bias path, sigma(f0) is 5.9 % at
       50 um2 per device.
     - high
     - All tails on one shared nfet diode, a 3 % target and one 200-sample run outside CI.
     - Partly: the sizing's Pelgrom budget (1.68 % with nfet tails only, Change 1, from the demo
       dry run ``bhiquad build biquad --f0 5k --c 5p --qbias 20n --inputs 3 --dry-run``), compared with
       a 40-sample mismatch run in ``benches/sizing_compare.py``. Waits for the biquad: the mc bench
       and the 200-sample run.
   * - R11
     - A tie of g/20 against 0.5 nA of offset leaves 63 mV on node 3, and a 20 mV window costs 8.5 %
       of gm.
     - high
     - The servo and a 10 mV op window.
     - Partly: the behavioural study's offsets (check ``r11``, a listed miss at 1 kHz, where 2 nA
       of offset exceeds the servo stage) and the sizing's ``op_window`` check (4 sigma under
       10 mV). Waits for transistors: the op bench over 40 samples.

Second review
-------------

A second reading of the plan raised four cases. Each was run on the shortest bench that shows it
(``python3 benches/review/run_review.py``, about 20 s, decks in ``benches/review``), and all four
held. The runs and their figures are in *Second review of the biquad plan*. None of the parts they concern is
built yet, so each rule below is written into the pending row of that part and is checked when the
part is built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - S1
     - Mirror poles lag the g1 and g2 loop by 0.224 rad at 5 kHz with 64 um2 devices (tt, 27 C),
       so a Q set to 8 rings with a negative Q (-11.2) and Q of 2 reads 3.58. The Q OTA's own pole
       alone turns Q of 8 into 16.7. The ratio of pole to f0 does not move with bias.
     - high
     - The Q equation of the sizing module carries the loop's excess phase at f0
       (1/Q = gb/g - lag, plus the losses). The summed lag of g1 and g2 at f0 stays under 0.02 rad
       at every corner for the halving row up to Q of 8, and the Q OTA's lag is counted at the
       highest Q. Topology, C and device areas are chosen together against Q, halving, f0 sigma,
       supply and area before layout.
     - Not yet: pending rows ``sizing:gm`` and ``biquad:spec:halving*``.
   * - S2
     - At a fixed Q bias the plan's Q follows f0: 0.40, 2.00 and 4.00 at 1, 5 and 10 kHz
       (behavioural), though Q must not depend on f0. No row of the plan sees it.
     - high
     - The Q OTA's tail follows the main bias times the Q bias over a fixed reference
       (a weak-inversion translinear loop), and a project row holds Q at a fixed Q bias over the
       tuning sweep. This changes the plan's Q OTA, so it gets its own design review when it is
       drawn.
     - Not yet: the Q transconductor is part of the biquad, pending row ``biquad:spec:*``.
   * - S3
     - At fs, 85 C a W/L = 0.1 pfet leaks 243 pA at Vgs = 0, 19 times one side of the plan's
       servo at 1 kHz (12.6 pA). Its diode sits at 1.7 mV and copies 20 times its input.
     - high
     - The servo's low gain comes from attenuation or scaling at normal bias, every servo mirror
       keeps 4 Ut of gate drive against leakage at fs and ff, 85 C, and the output stage carries
       0.4 Ib (AP feeds 2 Iin into node 3). It is proved in transistors at fs, 85 C, 1 kHz before
       layout.
     - Not yet: pending rows ``bench:redundant_state`` and ``review:R3``.
   * - S4
     - The plan's THD set measures AP only at f0. At the linear range that brings LP and BR just
       under 1 %, AP at f0/10 reads 5.7 % while the set reads 0.98 % (behavioural).
     - medium
     - The THD bench measures AP at f0/10, f0 and 10 f0, and the THD row and the datasheet's AP
       input for 1 % THD take the worst of the three.
     - Not yet: pending rows ``biquad:spec:thd*`` and ``review:R7``.

Review of Change 1
------------------

Change 1 of the plan (transconductors without mirrors in the signal path, and a Q tail that
follows the main bias times the Q bias) went to a fresh review session that had read only the
plan, the limits and the change, and that ran the decks below. The decks are in ``benches/review_change1`` (``run.sh all``, about
2 minutes). The change was amended for every finding, as the record of changes to the plan says.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1-1
     - Four nfets of a mirror tile cannot form the translinear loop. Stacked, body effect makes Q
       follow (iref/iq) to the power 0.84 (halving errors of 9.9 to 12.1 %), or Q moves 29 to 31 %
       over the tuning sweep; a shared raised source with a grounded output collapses.
     - high
     - The alternating loop with a shared raised source, ibias and iref on grounded diodes and a
       pfet turn-around of the output (halving 1.2 to 2.8 %, Q over tuning 3.3 to 6.8 %).
     - Not yet: the loop's sizing (weak inversion at 48 nA against 4 Ut at 1.5 nA) is open, in
       pending row ``biquad:spec:*``.
   * - C1-2
     - The input device's gate-drain capacitance (about 75 fF at 64 um2) keeps the loop's excess
       phase at 0.019 to 0.025 rad at 5 kHz, which breaks the halving row, and a sizing model of
       gm and junctions alone would predict 2 mrad.
     - high
     - Input devices of 24 um2, and the lag computed with cdg and cdd.
     - ``tests/test_sizing.py`` (the lag check), and the lag comparison of
       ``benches/sizing_compare.py``; the halving row waits for the biquad.
   * - C1-3
     - A load reference chain without Vds matching adds 0.48 to 0.72 nA by DIBL, so 1 to 6 of
       40 samples leave the 10 mV op window at 85 C.
     - medium
     - Vds-matched references for every load and tail copy, and a node DC budget of 4 sigma under
       10 mV.
     - The sizing's ``op_window`` check; the op bench waits for the biquad.
   * - C1-4
     - The Q tail's diode at 0.66 to 0.75 nA sits at 112 to 125 mV (sf and ff, 85 C), below 4 Ut.
     - medium
     - A W = 4 um, L = 16 um diode.
     - The sizing's ``gate_drive_dqtail`` check (5.9 Ut at the demo point).

Second round of the plan's review
---------------------------------

The plan's review was repeated on a schematic-level biquad assembled from the signed-off bank, with
ideal stand-ins for the Q tail, the cascode biases and the servo (Design review of the architecture,
second round). The rows below are the findings that the servo and the tails concern. The others
(P3 to P8) wait for the Q tail, the cascode-bias generator and the floorplan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Single-ended drive moves each pair's source by half the node voltage, and the tail's drain
       conductance leaks 2.1 nS (OTA2) and 1.05 nS (OTA3) into the outputs at 5 kHz, so LP dips by
       7.6 dB at 15 Hz.
     - high
     - A cascode on every tail copy, biased from ``vct``, and an LP passband figure read from
       f0/1000 to f0/10.
     - The bank's ``leak`` row (at most 0.052 % of gm per output, 30 times under gp = g/32 for a
       node of two outputs, and 33 times under the drawn servo's g/29) met with 0.0369 % at worst over five corners, three temperatures and
       2 to 22 nA, against 1.2 to 1.3 % without the cascodes (``signoff run signoff/mo_ota.toml``).
       The behavioural study's ``tail`` and ``tailfix`` cases and its ``lp.passband`` check
       (``make study``). Open: the study finds the 30-times rule too weak in its model (a dip of up
       to 0.96 dB remains), and the LP bench on transistors is not written.
   * - P2
     - The study's integral gain of g/12500 is 2.6 pS at 1 kHz, where 1 pA at the integrating node
       moves V3 by 0.38 V and an nfet of 4/16 um is off at 3 to 7 pA at 85 C.
     - high
     - A point chosen with 10 pA leaks on Cs and node 3 and every gain above the gm of a device at
       ten times its off-current. No output stage gives go = g/7 over 0.49 V, so the drawn servo
       takes go = 1.1 g with Cs = 600 pF of gate capacitance, gi = 2/29 g and gp = g/29
       (review of the servo change below).
     - The study's leak, floor and limit checks at the drawn point (``make study``). The servo
       netlist's rows ``servo_gi``, ``servo_gp``, ``servo_go``, ``servo_window`` and ``servo_room``
       at five corners, three temperatures, 1.7 and 26 nA (``signoff run signoff/biquad.toml``),
       and the floor check of ``bhiquad.circuits.servo`` (``tests/test_servo.py``). Open: gi at
       26 nA, gp, the window at 26 nA, ss and sf, and the diode cascode's room (``biquad:spec:*``).
   * - P9
     - Load and tail offsets into nodes 1 and 3 need about 0.58 ibias of servo range at 4 sigma
       besides the 0.4 ibias of AP, above the study's 0.5 ibias limit.
     - medium
     - An output limit of 1.1 ibias, so that 0.76 ibias lies inside tanh(1) with 10 % to spare.
     - The study's ``servo.limit`` and ``servo_range`` checks (``make study``), and the rows
       ``servo_reach`` (output current at either clamp edge) and ``servo_carry`` (V3 with 0.76
       ibias into or out of node 3) on the servo netlist. The AP step over the mismatch samples
       waits for the biquad.
   * - P10
     - Recovery of the servo capacitor from a rail takes 0.48 to 0.62 s a start at 5 kHz, about
       two hours of CI for the start-up and step benches.
     - high
     - A clamp on Vs just outside the output stage's range, and the return time printed as a
       figure of the point.
     - The study's return figure (15.0 ms at 5 kHz, Q = 2, ``make study``), the clamp rows
       ``servo_clamp_range`` and ``servo_reach``, and the transistor servo's timed start-up and
       step on 5 pF (*Servo loop on node 3*, ``benches/servo_loop.py``): 45 to 77 ms a start and
       42 ms a step at 5 kHz, 3 to 5 times the study's, because the clamp's comparators release
       late. Open under ``bench:redundant_state``.

Review of the servo change
--------------------------

The transistor blocks showed that no weak-inversion output stage gives go = g/7 over 0.49 V of
servo-capacitor swing, because a pair's limit over its transconductance is about 2 n Ut at any size.
The servo was therefore changed to an output pair with go = 1.1 g and a limit of 1.1 ibias, an
integral stage of gi = 2/29 g, a proportional pair of gp = g/29, Cs = 600 pF of nfet gate
capacitance to keep the servo's corner where the behavioural study put it, a transistor clamp on
vs, and every bias copy a whole unit of one of two diodes. One reviewer was given the plan
(bhiquad: architecture), the locked limits and the change, and nothing else. The findings below
are its own (SV1 to SV12, the reviewer's S-1 to S-12), with what the project did about each.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - Id
     - Finding
     - Severity
     - Action
     - Covered by
   * - SV1
     - A clamp edge inside the servo's travel leaks current onto Cs while the servo carries its
       load, so V3 moves by up to 2 n Ut exp(-distance/Ut) (30 mV at 85 C with 80 mV edges in the
       reviewer's model at 0.58 ibias).
     - high
     - The drawn clamp is a comparator of unequal pair lengths whose edge is n Ut ln(ratio), which
       rises with temperature as the output stage's need does. The servo's hold bench holds V3
       with the servo carrying 0.76 ibias, its whole need, with the 10 pA leak either way.
     - Row ``servo_carry`` (biquad configuration). Its figures are in *DC servo building
       blocks*, section The servo netlist.
   * - SV2
     - The edges' spread costs reach when hot and start-up time when cold.
     - high
     - Reach is a row. Start-up and the DC step are timed on transistors.
     - Row ``servo_reach``; *Servo loop on node 3*.
   * - SV3
     - A clamp is off at rest, so it cannot meet the rule that every servo transistor carries ten
       times its off-current, and the change gave no replacement bound.
     - high
     - The clamp's off devices are an exception to the floor rule. Its current onto Cs is bounded
       instead by the op window, which the ``servo_window`` row measures with the clamp in place
       and 10 pA more. Every biased clamp device keeps its floor at the edge where it trips.
     - Row ``servo_window``; the floor check of ``bhiquad.circuits.servo`` (``tests/test_servo.py``).
   * - SV4
     - 600 pF of gate capacitance needs about 88,000 um2, 1.8 times the 50,000 um2 area row on its
       own. MIM stacked over the MOS array gives about 9.2 fF/um2, and the plan's own point maps to
       Cs = 183 pF with the same poles.
     - high
     - Not taken yet. The area row stays open with the estimate in ``signoff/pending``.
     - Pending row ``biquad:spec:area*``.
   * - SV5
     - Small capacitor units make about 670 transistors and slow the benches.
     - high
     - The capacitor is 89 units of 50/20 um (the kit's combined models stop at L = 20 um).
     - The servo netlist has 554 devices with the clamp, still far over the biquad's budget of
       under 200 (pending ``review:R9``). Its benches' run time is in the run-time table.
   * - SV6
     - The 0.42/1280 um pfet mirror of the integral stage has its pole at 79 to 153 Hz, on the
       servo's corner, which lowers the damping to about 0.5.
     - medium
     - Not changed, because a shorter mirror drops below its floor at 1.7 nA. The corner and
       damping are measured on transistors against the hand figure.
     - *Servo loop on node 3* (``tests/test_servo_loop.py``): the corner and damping read 0.88
       and 0.91 of the hand figure at 5 kHz, and 1.00 and 0.99 with the mirror's lag put in.
   * - SV7
     - Cs no longer tracks C over the cap corners (-14 % to +17.5 % of Cs/C), and go droops along
       its tanh.
     - medium
     - Not modelled yet in the behavioural study, which runs only at 27 C and nominal capacitors.
     - Open, under ``bench:redundant_state``.
   * - SV8
     - The corner is w0 sqrt(ki ko C/Cs); the damping at gp = g/29 is 0.71; the LP bump below
       f0/30 is 0.22 dB.
     - low
     - The study's figures are restated for the drawn point.
     - *Behavioural study of the biquad* (``make study``).
   * - SV9
     - The kit models no gate tunnelling (igcmod = igbmod = 0), so no bench sees the MOS
       capacitor's gate leak.
     - medium
     - Source, drain and body of every capacitor unit sit on vss. The leak stays unknown.
     - Open, named in ``review:R3``.
   * - SV10
     - The output pair's and its load's offsets move vs's rest point inside its 36 to 51 mV of
       travel.
     - medium
     - The output pair is eight 4/16 um units a side (512 um2), and the reach row is taken at the
       clamp edges with the offsets in place.
     - Row ``servo_reach`` (nominal only; no mismatch run of the servo yet).
   * - SV11
     - The 29-unit diode at 1.7 nA keeps 4.3 Ut at sf, 85 C, 0.3 Ut over the rule.
     - low
     - The servo's bench reads the least room of every saturated device. The diode's cascode is
       the one that falls short.
     - Row ``servo_room``.
   * - SV12
     - With go of about g, ripple between VCM and VSS across Cs enters node 3 seven times more
       than at g/7; the servo adds about ibias of shot noise at node 3.
     - low
     - Left to the stretch benches.
     - Open, the stretch rows ``psrr`` and ``noise``.
