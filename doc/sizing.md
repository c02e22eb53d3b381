# Sizing the biquad

The sizing module turns a centre frequency, the integrator capacitance and the Q bias into the
biquad's biases and device sizes, for the transconductors of Change 1 (pairs with current-source
loads, no mirror in the signal path, and a Q tail that follows the main bias times the Q bias over a
fixed reference). It reads every device figure from an ngspice operating point of the kit's models,
so n, the copy gain and the conductances are the devices' own at their bias and temperature.

    bhiquad build biquad --f0 5k --c 5p --qbias 20n --inputs 3 --dry-run

prints the sizing and builds nothing. When a check fails, the whole sizing is printed first, and
the command then exits with status 2 and the failed check's line. The biquad's layout is not built yet, so the command refuses
to run without `--dry-run`. From Python, `bhiquad.sizing.size(f0="5k", c="5p", qbias="20n")`
returns the result, and `bhiquad.sizing.report(result)` gives the same text. With `refuse=False`,
`size` returns a sizing that fails a check too, so you can read all of its figures.

| option | meaning |
|---|---|
| `--f0` | centre frequency, 1 to 10 kHz (`5k`) |
| `--c` | capacitance of each integrator, 0.5 to 50 pF, with its prefix (`5p`) |
| `--qbias` | Q bias current, 0.5 nA to 1 uA, with its prefix (`20n`) |
| `--iref` | fixed reference current of the Q transconductor (`40n`) |
| `--inputs` | current inputs of the biquad, which must be 3 |

A current or a capacitance without its prefix (`--qbias 20`) is refused, because it would mean
20 A. Every refusal names its argument and exits with status 2.

## What it computes

| figure | how |
|---|---|
| g | 2 pi f0 sqrt(C1 C2), where each node's capacitance holds the input gates that load it |
| ibias | 2 n1 Ut g, with n1 = Id/(gm Ut) of the input device at ibias (three passes) |
| Q tail | 2 ibias iq/iref, the translinear loop's output |
| Q ideal | (iref/iq)(n3/n1) |
| Q and f0 with losses | the pole pair of the linear model: three integrators, their node capacitances and conductances, one lag per transconductor and the servo |
| node conductance | each output's cascoded input device (half of it, as the pair's other side takes back the rest) and cascoded load, the lower device's conductance over the cascode's gm + gmbs |
| loop excess phase | 2 pi f0 times the cascode source nodes' time constants of g1 and g2. It counts the input device's drain and gate-drain capacitance and no wiring |
| sigma(f0)/f0 | Pelgrom: the shared diode counts fully, each tail copy through half of f0's logarithm |
| node DC sigma | the reading pair's offset, the Q pair's offset through g3/g, and each output's load error against its half tail over g |
| gate drive | |Vgs|/Ut of every diode at the lowest bias of the sweeps, over tt, ss, ff, sf, fs and -20, 27, 85 C |
| area | the planned outlines of the floorplan's tiles, the drawn servo's among them, and of the servo capacitor's MOS tiles, packed, with the MIM array over them (see below) |
| supply | every transconductor counted as a bank, with its cascode-bias diodes, the drawn servo's currents to ground and the Q tail (see below) |

The threshold mismatch comes from the kit's tt_mm section (sw_mm_vth0 of 5.456 mV um for the nfet
and 10.89 mV um for the pfet). The servo enters the linear model with the figures of the drawn
servo. The sizing keeps no servo constant of its own and reads each figure from
`bhiquad/circuits/servo.py` when it is needed, and `bhiquad.sizing.SERVO_INTEGRAL` and the others
below return the module's values. Every servo stage is a pair whose tail is a whole number of units
against its own diode at ibias:

| sizing name | servo module | value | stage |
|---|---|---|---|
| `SERVO_INTEGRAL` | `INTEGRAL_SHARE` | 2/29 | V3 onto the servo capacitor, both sides of a 2-unit tail through a mirror |
| `SERVO_PROPORTIONAL` | `PROPORTIONAL_SHARE` | 1/29 | V3 into node 3, one side of a 2-unit tail |
| `SERVO_OUTPUT` | `OUTPUT_SHARE` | 1.1 | the capacitor's voltage into node 3, one side of a 22-unit tail on a 10-unit diode |
| `SERVO_LIMIT` | `LIMIT_SHARE` | 1.1 | that stage's largest current, in units of ibias |
| `SERVO_CAPACITOR` | `CAPACITANCE` | 600e-12 | 89 nfet MOS capacitors of 50/20 um |

The area and supply estimates count the drawn servo and its clamp from the same modules
(`bhiquad/circuits/servo.py` and `bhiquad/circuits/clamp.py`), so a change there moves every
figure of the sizing. `tests/test_sizing.py` holds the sizing's figures equal to the module's.

## Checks

A sizing that fails any check is refused with the check's name.

| check | limit |
|---|---|
| `headroom` | every output cascode keeps at least 4 Ut between its source and the output at VCM, and the tail and its cascode keep 4 Ut each below the main pair's source |
| `sigma` | sigma(f0)/f0 at most 3 % (tt, 27 C) |
| `poles` | every pole of the linear model in the left half plane |
| `conductance` | the largest node conductance at most 0.7 % of g |
| `copy_gain` | the tail copy within 2 % of its ratio |
| `lag` | the g1-g2 loop's excess phase at f0 at most 0.02 rad |
| `op_window` | 4 sigma of a node's DC at most 10 mV |
| `area` | the estimate at most 50,000 um2 |
| `gate_drive_*` | every diode at least 4 Ut, at its worst corner and temperature |

## The demo point

At the demo point the dry run fails on its `area` check alone, and ends with

    bhiquad: error: area: 4.482e+05 against at most 5e+04 (estimate, um2): FAIL

The figures below are those that the same dry run printed before that line. VCM is 0.7 V.

| figure | value |
|---|---|
| g | 161.3 nS |
| ibias | 10.37 nA (n1 = 1.242) |
| Q tail | 10.37 nA (n3 = 1.222) |
| Q ideal, Q with losses | 1.968, 1.980 |
| f0 with losses | 4965 Hz |
| loop excess phase at f0 | 0.0064 rad, with no wiring counted. The extracted bank's wiring on its cascode sources makes the loop fail the `lag` check at this point |
| largest node conductance over g | 1.0e-3 (nodes 1 and 3) |
| largest real part of any pole over 2 pi f0 | -0.0178 (the servo's pole pair) |
| sigma(f0)/f0 | 1.68 % |
| node DC sigma | 2.36 mV (4 sigma 9.4 mV) |
| least cascode room | 4.48 Ut (the tail under its cascode) |
| area estimate | 455,381 um2 (fails the 50,000 um2 limit) |
| supply estimate | 312.8 nA |
| least gate drive | 5.08 Ut (Q load reference, fs, 85 C) |

Every other check passed. The devices are listed below.

| device | type | W (um) | L (um) |
|---|---|---|---|
| shared diode | nfet_01v8_lvt | 8 | 16 |
| tail (1:2) | nfet_01v8_lvt | 2 x 8 side by side | 16 |
| tail cascode (the diode's cascode is one of the two) | nfet_01v8_lvt | 2 x 4 side by side | 4 |
| input device (each side) | nfet_01v8_lvt | 16 | 2 |
| cascodes | nfet_01v8_lvt, pfet_01v8_lvt | 1 | 1 |
| main load and its reference | pfet_01v8_lvt | 3 | 4 x 20 in series |
| Q load | pfet_01v8_lvt | 1.5 | 4 x 20 in series |
| translinear loop | nfet_01v8_lvt | 8 | 8 |
| Q tail diode and the Q tails | nfet_01v8_lvt | 4 | 16 |

The input devices are small (32 um2) because their gate-drain capacitance sets the loop's excess
phase, and their offset only moves the nodes' DC. The op window sets the loads' size. A load's
current error against its half tail reads at the node as 2 n1 Ut times that error, so the loads
carry most of the node's DC sigma. They are four units of L = 20 um in series, because the kit's
models stop at L = 20 um and the loads must stay long and narrow (W/L of 0.0375, and 0.019 for the Q
loads) against leakage at fs and ff, 85 C. Each load and its reference sit 0.2 V below VDD. The
shared diode, each tail copy and each load reference's sink sit under cascodes on one gate, which
holds their drains at 4.5 Ut, so the copies gain nothing from DIBL. The diode takes its gate from
its cascode's drain. The tail cascodes keep the pair's source from moving the tail's current, which
the biquad's single-ended drive would otherwise turn into a common-mode current in every output
(finding P1).

Note that the sizing refuses f0 = 1 kHz as a nominal point: the Q sweep down from there leaves the
Q load reference at 2.0 Ut (fs, 85 C). The translinear loop's devices are a first choice; the
design review of Change 1 found that they must be in weak inversion at 48 nA and keep 4 Ut at
1.5 nA, which this size does not prove (finding C1-1).

## Area estimate

The biquad is not a stack of banks. Its floorplan holds one array a device kind across every
transconductor, and the MIM capacitors lie over the transistor arrays. The estimate plans each of
these tiles with the project's own tile functions at the sizing's sizes, draws it, and takes its
outline. The tiles are then packed by width, and the area is the larger of the packed transistor
tiles with their routing and the MIM array.

| tile | devices | unit (W/L, um) |
|---|---|---|
| `biquad_tails` | the shared main diode, every main tail, the Q tail diode and the Q tails, and the sink of every load reference, in two rows, the second reversed | nfet 4/16 |
| `biquad_tcascode` | a cascode on vct over every device of `biquad_tails`, of as many units, and the one bias diode of vct, placed as `biquad_tails` | nfet 2/4 |
| `biquad_translinear` | the six devices of the Q tail's translinear loop, one mirrored row | nfet 4/8 |
| `biquad_ncascode`, `biquad_pcascode` | a cascode per pair drain and per reference branch, and each transconductor's cascode-bias diode, one mirrored row | nfet 0.5/1, pfet 0.5/1 |
| `biquad_loads` | the main loads and their references, chains of 4 series units | pfet 3/20 |
| `biquad_qloads` | the Q loads and their reference, chains of 4 series units | pfet 1.5/20 |
| `ota1_pair1` ... `ota3_pair2` | one pair tile per pair (`ABBA/BAAB`) | nfet 4/2 |
| `servo_units1` ... | one array a unit size of the servo's and the clamp's cascoded units and their cascodes, in two rows, the second reversed, and the clamp's lower output | nfet 1/16, 1/20, 0.8/16, 0.42/4, 4/16 |
| `servo_chains1_1` ... | the servo's and the clamp's series chains (the integral pair, the proportional pair, the clamp's pairs and upper output, every pfet mirror), one row per place in a column of at most 16 units | nfet 1/20, 0.42/20, pfet 0.42/20 |
| `servo_output_pair` | the output pair (`ABBA/BAAB`) | nfet 4/16 |
| `servo_cap1` ... | the servo capacitor, 50/20 um units drawn as eight fingers each, shared out evenly over as few tiles of 16 rows of at most 32 fingers as hold them | nfet 6.25/20 |
| `biquad_caps` | the three integrator capacitors, common-centroid, each rounded up to an even count of square units (10 um at 5 pF) | MIM |

The transconductors are OTA1 (one pair), OTA2 and OTA3 (two pairs each). Each one has the bank's
own reference branch and its own two cascode-bias diodes. The servo's load and its reference join
`biquad_loads`, because they are of the main loads' size. A device is
counted in units of the array's unit gate area, rounded up. A device of a single unit appears once
in each row of `biquad_tails`, so the Q tail diode, the Q tails and the Q load reference's sink are
drawn at twice their gate area. The pfet mirror that turns the translinear loop's output into the Q
tail diode is not counted, because its sizes are not chosen yet.

The servo is counted as `bhiquad/circuits/servo.py` and `bhiquad/circuits/clamp.py` draw it, from
their own constants: every unit and cascode, every chain at its length, the output pair, the load
and the capacitor. Two simplifications remain. The netlist gives every cascoded unit its own middle
node, and the estimate joins a stage's middles into one net, as the bank's tail arrays do, so it
routes fewer nets than the netlist has. A stage of an odd count of units takes one more in the two
rows of its array (the 29-unit diode takes 30). The servo's bias inputs (ib and ibo, each ibias)
need copies of the main bias, whose pfet mirror is not counted, as the Q tail's is not.

Each series chain is cut into columns of at most 16 units, one row per place, and the columns share
out over tiles of at most 52 units. Of 1 to 4 columns side by side, the count that gives the least
summed outline is taken. A tile places every unit of a chain with its own source and drain net on
its own met2 track, as the array tiler draws every net, so these tiles hold little gate. A drawn
chain would share diffusion between its units and need far less.

The servo capacitor takes `bhiquad.circuits.servo.capacitor_units`, the count of 50/20 um
nfet_01v8_lvt units at the least density of 6.789 fF/um2 (`MOS_CAP_DENSITY` in the servo's module),
so 600 pF takes 89 units. That density is the least that `benches/mos_cap.sp` reads for a 10/10 um
unit with its source, drain and body on VSS, at fs, 85 C and a gate at 0.6 V, the low edge of
VCM +- 0.1 V, over tt, ss, ff, sf, fs and -20, 27 and 85 C (`python3 benches/biquad_model/mos_cap.py`).
Each unit is drawn as eight fingers of 6.25/20 um, the fewest that keep a finger within the leaf's
8 um. The MOS tiles are arrays like every other transistor tile, each in its own guard ring, and the
packing gives them the same tile gap and riser channel.

The packing follows the bank's own routing rule. Tiles sit in rows, tallest first, with the ring gap
of 1.27 um between outlines. A tile that another tile follows in its row gets a channel on its right
with one met3 trunk per net of its ports, because its met2 tracks cannot cross the next tile. The
block's trunk channel, with one trunk per port and per net that joins two tiles, runs along the
right side, as `route.assemble` draws it for the bank. Of the row widths between the widest tile and
all tiles in one row, the one that gives the least area is taken. The MIM array counts only by its
area, so a transistor block of another shape than the array is assumed to lie under it. Note that no
met3 route may pass under a cap, and the estimate does not place the trunks apart from the array.

The bank is the only drawing the estimator can be held against, because the biquad is not drawn
yet. For one +2,-2 bank, `bhiquad.area.bank_area("+2,-2")` stacks the bank's own planned tiles with
the ring gap and the trunk channel, without assembling the bank. It gives 36,633 um2 against the
drawn outline of 36,633 um2 (`bhiquad.area.bank_area` and the outline of `mo_ota(outputs="+2,-2")`,
as `tests/test_area.py` compares them), and the test holds it within 20 %. The sign-off
(`signoff run signoff/mo_ota.toml`) reports 36,554 um2 for the same bank, the extent of its drawn
shapes without the outline's margin.

At the demo point the tiles of the three transconductors and the Q tail cover 52,922 um2, with the
servo's load in `biquad_loads` (24,130 um2 for 2,400 um2 of gate). The servo's own transistor tiles
cover 135,244 um2 for 6,484 um2 of gate. Its six pfet mirror chains take 66,288 um2 in six tiles, its
1/20 um nfet chains 26,636 um2 in ten and the arrays of its units and cascodes 34,971 um2, and the
output pair of eight 4/16 um units a side takes the rest. The servo capacitor's two MOS tiles
(485.7 um by 148.0 um each) take 143,729 um2 for 89,000 um2 of gate. Packed with their channels the
tiles take 455,381 um2 (`make sizing`). The MIM array of the three integrator capacitors is 136.6 um
by 130.0 um (17,766 um2) and lies over them, so the estimate is 455,381 um2, 9.1 times the limit.
The servo capacitor alone takes 2.9 times the limit and the servo's transistors 2.7 times. With four output pair units a side (448,229 um2 in all), a servo
capacitor of 300 pF would give 358,844 um2 and one of 1.2 nF 602,474 um2
(`bhiquad.area.biquad_area` at the demo sizes). These figures take the clamp's module as it stood
at that run (mirrors of 16 units of 0.42/20 um, tails of 4 units and sinks of 2), so they move with
the clamp. Before the servo was counted as drawn, the estimate was 296,702 um2, with the servo taken
as a bank of two pairs and its capacitor as 884 units of 10/10 um.

## Supply estimate

Each transconductor draws its supply as a bank does at its own ib: the bias input into its diode,
the load reference at ib, a tail of 2 ib per pair, and two cascode-bias diodes (vcn and vcp) at ib
each. The bias diode of the tail cascodes (vct) draws ib once, with the shared main diode. `bhiquad.sizing.bank_supply(ib, pairs)` gives these branches, and the biquad's estimate is
their sum over the transconductors with the servo's and the Q tail's own branches.

| transconductor | ib | pairs | bias input |
|---|---|---|---|
| OTA1 | ibias | 1 | ibias, into the shared main diode |
| OTA2 | ibias | 2 | none (shared diode) |
| OTA3 | Q tail / 2 | 2 | none (the Q tail diode) |
| Q tail | | | the Q bias, the reference and the Q tail diode's current |

The servo's branches are its currents to ground, which `supply_shares()` of the servo's module
gives in units of ibias, and `bhiquad.sizing.SERVO_BRANCHES` names them `servo_*`.

| servo branch | current |
|---|---|
| its diode and its output diode | ibias each |
| the integral and proportional tails (2 units of 29 each) | 4/29 ibias |
| the proportional sink (1 unit of 29) | 1/29 ibias |
| the output tail (22 units of 10) | 2.2 ibias |
| the output sink, the load's reference (11 units of 10) | 1.1 ibias |
| the clamp's tails and sinks (`BIAS_UNITS` of the clamp's module, 12 units of 29 at this run) | 12/29 ibias |

At the demo point this gives 312.8 nA (`make sizing`): 10.37 nA of main bias input, 25.92 nA of
load references, 82.93 nA of tails, 51.83 nA of output cascode-bias diodes, 10.37 nA for vct,
61.03 nA for the servo (20.74 nA for its two diodes, 1.79 nA for its integral and proportional
tails and sink, 34.21 nA for its output tail and sink, 4.29 nA for the clamp) and 70.37 nA for the
Q tail. Note that the output pair's A side and the proportional pair's A side draw their halves of
their tails (1.13 ibias, 11.8 nA) from vcm rather than from vdd, so the estimate counts them as
supply only as far as whatever holds VCM takes them from VDD. The estimate was 274.7 nA with the
30/29 servo point and its tails alone, and 324 nA with the servo as a bank of two pairs. The
translinear loop's inner branches (its copy of ibias and its feedback sink) are not counted, nor
are the copies of ibias that feed the servo's two diodes.

The bank formula is held against the drawn +2,-2 bank. The deck `benches/mo_ota_supply.sp` biases
`views/mo_ota.spice` as `benches/mo_ota_dc.sp` does, at tt, 27 C and ib = 11 nA, and reads the
current into the bank's vdd port, the bias input and the three cascode-bias branches, each drawn
from VDD. Their sum must match the VDD source's current within 0.1 %, or the run is refused. The
run read 55.03 nA at the bank's pin, 11.0 nA of bias input, 22.0 nA for vcn and vcp and 11.0 nA for
vct, 99.02 nA against an estimate of 99.0 nA (`build/venv/bin/python -m pytest -q -s
tests/test_supply.py`). The test allows 5 % on each branch and on the sum. The smallest branch is a
ninth of the whole, so a branch left out or a factor of 2 fails it.

## Common-mode voltage

The integrator nodes and the outputs sit at VCM = 0.7 V. At 0.6 V the transconductor bank's nfet
cascode kept only 1.5 Ut of room at 2 nA and 85 C (sf and ff), and its output conductance read
0.51 % of gm against the 0.35 % limit (`signoff sim signoff/mo_ota.toml dc --corner sf --at temp=85
--at ib=2n`); at 0.7 V the same point reads 0.32 %. The pfet side keeps 0.5 V for its load and
cascode. Note that the `headroom` check runs at the design point only, so the sweeps' low-bias,
hot corners are checked by the bank's own rows, not by the sizing.

The sizing holds each input device's drain 0.15 V above its source. The bank's bench sets it 4 Ut
above (0.10 V at 27 C, 0.12 V at 85 C) instead, because once the tail cascodes made the tail copies
exact, the output cascode needed that room at 2 nA and 85 C: with 0.15 V the bank's output
conductance read 0.38 % of gm at sf, 2 nA, 85 C against the 0.35 % limit (ngspice runs of
`benches/mo_ota_dc.sp` on the schematic). The sizing still reports the room at 0.15 V, which is
the smaller figure. The biquad's bias generator for `vcn` must hold one of the two.
