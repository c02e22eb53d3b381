# Sizing the biquad

The sizing module turns a centre frequency, the integrator capacitance and the Q bias into the
biquad's biases and device sizes, for the transconductors of Change 1 (pairs with current-source
loads, no mirror in the signal path, and a Q tail that follows the main bias times the Q bias over a
fixed reference). It reads every device figure from an ngspice operating point of the kit's models,
so n, the copy gain and the conductances are the devices' own at their bias and temperature.

    bhiquad build biquad --f0 5k --c 5p --qbias 20n --inputs 3 --dry-run

prints the sizing and builds nothing. The biquad's layout is not built yet, so the command refuses
to run without `--dry-run`. From Python, `bhiquad.sizing.size(f0="5k", c="5p", qbias="20n")`
returns the result, and `bhiquad.sizing.report(result)` gives the same text.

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
| loop excess phase | 2 pi f0 times the cascode source nodes' time constants of g1 and g2, with the input device's drain and gate-drain capacitance |
| sigma(f0)/f0 | Pelgrom: the shared diode counts fully, each tail copy through half of f0's logarithm |
| node DC sigma | the reading pair's offset, the Q pair's offset through g3/g, and each output's load error against its half tail over g |
| gate drive | |Vgs|/Ut of every diode at the lowest bias of the sweeps, over tt, ss, ff, sf, fs and -20, 27, 85 C |
| area, supply | estimates from the device list, the tile overheads and the MIM density |

The threshold mismatch comes from the kit's tt_mm section (sw_mm_vth0 of 5.456 mV um for the nfet
and 10.89 mV um for the pfet). The servo enters the linear model at the behavioural study's chosen point: an integral
transconductance of g/12500 from V3 onto a 5 pF capacitor, and one output stage into node 3 of g/125
from V3 and g/10 from the capacitor's voltage, limited at 0.5 ibias. Its transistor form is still open (case S3 of the
second review), so its devices are not in the list and its supply is taken as two pairs at the main
tail.

## Checks

A sizing that fails any check is refused with the check's name.

| check | limit |
|---|---|
| `headroom` | every cascode keeps at least 4 Ut between its source and the output at VCM |
| `sigma` | sigma(f0)/f0 at most 3 % (tt, 27 C) |
| `poles` | every pole of the linear model in the left half plane |
| `conductance` | the largest node conductance at most 0.7 % of g |
| `copy_gain` | the tail copy within 2 % of its ratio |
| `lag` | the g1-g2 loop's excess phase at f0 at most 0.02 rad |
| `op_window` | 4 sigma of a node's DC at most 10 mV |
| `area` | the estimate at most 50,000 um2 |
| `gate_drive_*` | every diode at least 4 Ut, at its worst corner and temperature |

## The demo point

`bhiquad build biquad --f0 5k --c 5p --qbias 20n --inputs 3 --dry-run` printed, with VCM at 0.7 V:

| figure | value |
|---|---|
| g | 161.3 nS |
| ibias | 10.37 nA (n1 = 1.242) |
| Q tail | 10.37 nA (n3 = 1.222) |
| Q ideal, Q with losses | 1.968, 1.993 |
| f0 with losses | 4997.7 Hz |
| loop excess phase at f0 | 0.0064 rad |
| largest node conductance over g | 1.0e-3 (node 1) |
| largest real part of any pole over 2 pi f0 | -0.00103 (the servo's slow pole) |
| sigma(f0)/f0 | 1.68 % |
| node DC sigma | 2.36 mV (4 sigma 9.4 mV) |
| least cascode room | 6.06 Ut (nfet cascode of the Q pair) |
| area and supply estimates | 30,800 um2, 226 nA |
| least gate drive | 5.08 Ut (Q load reference, fs, 85 C) |

Every check passed. The devices are listed below.

| device | type | W (um) | L (um) |
|---|---|---|---|
| shared diode | nfet_01v8_lvt | 8 | 16 |
| tail (1:2) | nfet_01v8_lvt | 2 x 8 side by side | 16 |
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
loads) against leakage at fs and ff, 85 C. Each load and its reference sit 0.2 V below VDD and each
tail copy at the shared diode's voltage, as the design's replica devices hold them, so the copies
gain nothing from DIBL.

Note that the sizing refuses f0 = 1 kHz as a nominal point: the Q sweep down from there leaves the
Q load reference at 2.0 Ut (fs, 85 C). The translinear loop's devices are a first choice; the
design review of Change 1 found that they must be in weak inversion at 48 nA and keep 4 Ut at
1.5 nA, which this size does not prove (finding C1-1).

## Common-mode voltage

The integrator nodes and the outputs sit at VCM = 0.7 V. At 0.6 V the transconductor bank's nfet
cascode kept only 1.5 Ut of room at 2 nA and 85 C (sf and ff), and its output conductance read
0.51 % of gm against the 0.35 % limit (`signoff sim signoff/mo_ota.toml dc --corner sf --at temp=85
--at ib=2n`); at 0.7 V the same point reads 0.32 %. The pfet side keeps 0.5 V for its load and
cascode. Note that the `headroom` check runs at the design point only, so the sweeps' low-bias,
hot corners are checked by the bank's own rows, not by the sizing.
