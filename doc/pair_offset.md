# Pair input offset

The pair tiles `pair_nfet` and `pair_pfet` are common-centroid differential pairs drawn in the
pattern ABBA/BAAB with one ring of dummies. Each device is four units of W = 1 um and L = 2 um in
parallel, which gives 8 um2 of gate per device. Devices A and B share the source, and the body of
both is the rail.

| port | net |
|---|---|
| `vss` (nfet) or `vdd` (pfet) | body, dummies and guard ring |
| `s` | common source |
| `ga`, `gb` | gates of A and B |
| `da`, `db` | drains of A and B |

## Bench

The bench `benches/pair_offset.sp` biases both pairs at once from an ideal 5 nA tail and sweeps
the differential input. Half of the input goes on each gate, about a common mode of VDD/2. The
drains are held by 0 V sources that read the drain currents, at the level where a diode load of
the other polarity would hold them in an OTA.

| condition | nfet pair | pfet pair |
|---|---|---|
| tail | 5 nA into ground | 5 nA from VDD |
| gate common mode | 0.6 V | 0.6 V |
| drains | VDD - 0.3 V = 0.9 V | 0.3 V |
| differential input (ga - gb) | -60 to 60 mV in 0.5 mV steps | -60 to 60 mV in 0.5 mV steps |

The input offset is the differential input at which the two drain currents are equal. The bench
finds it by interpolation on the sweep (`meas ... when`). The slope of the current difference
against the input at that point is the gm of one device. An offset outside the sweep makes the
measure fail, and ngspice then voids the run.

| figure | unit | meaning |
|---|---|---|
| `nfet_offset_mv`, `pfet_offset_mv` | mV | input offset |
| `nfet_gm_ns`, `pfet_gm_ns` | nS | gm of one device at balance |
| `nfet_source_v`, `pfet_source_v` | V | common-source voltage at balance |

You can print every figure of the bench while you work with
`signoff sim CONFIG pair --samples N`, where CONFIG holds the pair cells and the bench.

## Operating point

The figures below come from `signoff run -j 1` of a scratch configuration that held the pair cells
and exactly the rows listed under Sign-off rows, on the extracted netlists at 1.2 V and 27 C,
without mismatch. The same rows now stand in `signoff/tiles.toml`, whose whole run gave the same
sigma figures (2.9512 and 4.9806 mV). The gate-source and drain-source voltages follow from
the printed source voltage, and the slope factor is n = Id / (gm Ut) with Id = 2.5 nA and
Ut = 25.86 mV.

| figure | tt | ss | ff |
|---|---|---|---|
| nfet gm (nS) | 77.66 | 77.41 | 77.89 |
| nfet source (V) | 0.2855 | 0.2650 | 0.3061 |
| nfet Vgs, Vds (V) | 0.314, 0.614 | 0.335, 0.635 | 0.294, 0.594 |
| nfet slope factor n | 1.245 | 1.249 | 1.241 |
| pfet gm (nS) | 59.24 | 59.31 | 59.09 |
| pfet source (V) | 0.8903 | 0.9638 | 0.8164 |
| pfet abs Vgs, abs Vds (V) | 0.290, 0.590 | 0.364, 0.664 | 0.216, 0.516 |
| pfet slope factor n | 1.632 | 1.630 | 1.636 |
| nfet offset (mV) | 4.5e-8 | 5.2e-14 | -2.2e-8 |
| pfet offset (mV) | 5.2e-14 | 5.2e-14 | 5.2e-14 |

Every device is in weak inversion at every corner. gm stays within 0.4 % of its tt value while
the pfet's gate-source voltage moves by 148 mV between ss and ff, as gm = Id / (n Ut) predicts in
weak inversion and no strong-inversion device would do. Every drain-source voltage is above 0.5 V,
far beyond the 4 Ut of saturation. Without mismatch both halves of a pair are the same drawing, so
the offset is zero to the resolution of the solver.

## Sign-off rows

| row | figure | samples | limit |
|---|---|---|---|
| `nfet_offset_sigma` | sigma of `pair.nfet_offset_mv` at tt | 200 | at most 3.3 mV |
| `pfet_offset_sigma` | sigma of `pair.pfet_offset_mv` at tt | 200 | at most 6.5 mV |
| `nfet_offset_systematic` | `pair.nfet_offset_mv` at tt, ss and ff | none | -0.5 to 0.5 mV |
| `pfet_offset_systematic` | `pair.pfet_offset_mv` at tt, ss and ff | none | -0.5 to 0.5 mV |

Each sigma limit is about 1.2 times the Pelgrom estimate below. The sigma of 200 samples has a
standard error of 5 %, so a correct pair passes with four standard errors to spare, while a pair
with half the gate area reads 1.41 times the estimate, above the limit. One unit lost from a
device would move the systematic offset by n Ut ln(4/3), which is 9.3 mV (nfet) or 12.1 mV (pfet).

## Mismatch

Three runs of 200 samples each gave these figures at tt, next to the Pelgrom estimate below.

| run | netlist | seeds | nfet sigma (mV) | pfet sigma (mV) |
|---|---|---|---|---|
| `signoff run signoff/tiles.toml` | extracted | 1 to 200 | 2.951 | 4.981 |
| `signoff sim SCRATCH pair --samples 200 --seed 1 -j 1` | extracted | 10001 to 10200 | 2.908 | 5.221 |
| `signoff sim SCRATCH pair --samples 200 --schematic -j 1` | schematic | 1 to 200 | 2.456 | 5.103 |
| Pelgrom estimate | | | 2.728 | 5.445 |

The mean offset of the sign-off run's samples was -0.061 mV (nfet) and 0.276 mV (pfet). Note that
the schematic and the extracted netlist draw different numbers from the same seeds, because they
list their devices in another order. Every nfet figure lies within two standard errors of the
estimate. The pfet figures all lie below it, for the reason given under The pfet pair reads low.

## Pelgrom estimate

The kit's `tt_mm` model section sets `MC_MM_SWITCH = 1` and `mismatch_factor = 1`. In it, each
lvt device carries a single mismatch term in its `delvto`, the constant `sw_mm_vth0` of the device
times `AGAUSS(0, 1, 1) / sqrt(l w mult)`, with l and w in um. The oxide mismatch term is commented
out in this kit, so a threshold shift is all that varies.

| device | sw_mm_vth0 (mV um) | sigma(Vt), one unit (mV) | sigma(Vt), one device (mV) | sigma(Vos) (mV) |
|---|---|---|---|---|
| `sky130_fd_pr__nfet_01v8_lvt` | 5.456 | 3.858 | 1.929 | 2.728 |
| `sky130_fd_pr__pfet_01v8_lvt` | 10.89 | 7.700 | 3.850 | 5.445 |

A unit of 1 um by 2 um has sigma(Vt) = sw_mm_vth0 / sqrt(2 um2). Each of the four units of a
device draws its own shift. In weak inversion the units' currents add, so the device's shift is the
mean of its units' shifts to first order and its sigma is half that of one unit, the same as for
one device of 8 um2. The pair's offset is the difference of two devices, so
sigma(Vos) = sqrt(2) sigma(Vt).

### Hand check

`python3 benches/pair_hand.py` reads the matching constants and the form of the mismatch term from
the kit, computes the estimate, and runs the bench on the schematic views (`views/pair_nfet.spice`,
`views/pair_pfet.spice`) for 60 mismatch samples at tt, 27 C. Each sample is one ngspice run with
its own seed, as in sign-off. The simulated sigma must lie within 30 % of the estimate. A sigma of
60 samples has a standard error of 9.2 %, so 30 % is 3.3 standard errors, and a sigma of half or
twice the estimate still lands more than three standard errors outside the band. The script exits
with 1 on a miss and with 2 when the kit, the bench or a run cannot be read.

| pair | Pelgrom (mV) | simulated, 60 samples (mV) | difference |
|---|---|---|---|
| nfet | 2.728 | 2.683 | -1.7 % |
| pfet | 5.445 | 5.272 | -3.2 % |

The script took 18.7 s and the tests (`python3 -m pytest tests/test_pair_hand.py`) 20.9 s, one of
which runs the whole comparison. To see that the band catches a factor of 2, the script was run
once more on a copy of the views with one unit per device. It read 5.529 mV (nfet) and 10.87 mV
(pfet), twice the estimate, and exited with 1. That copy is not kept.

### The pfet pair reads low

The pfet sigma reads 3 to 9 % under its estimate in every run. Over 1000 samples of the script's
sampler (seeds 1 to 1000, schematic views) it was 4.934 mV, 4.2 standard errors below 5.445 mV,
while the nfet gave 2.809 mV, 1.3 standard errors above 2.728 mV. Over 100 samples, a fit of each
offset to the difference of the mean thresholds that ngspice reports for A and B gave a slope of
1.006 (nfet) and 0.931 (pfet). The cause is in the model. With `mobmod = 0` the mobility's
effective field contains 2 Vth, and the pfet bin for W = 1 um and L = 2 um has
`ua = -2.84e-9` m/V, so a higher threshold raises the mobility and gives back part of the current.
The bin's `ua` and `ub` put that slope at about 0.93 by hand. The estimate leaves the effect out,
because it stays well inside the band. The 1000-sample run and the fit were one-off runs and are
not part of the repository.

## Run times

Every run used one core, with other runs sharing the machine. SCRATCH is the scratch configuration
named under Operating point, which was not committed.

| run | wall time (s) |
|---|---|
| `signoff run SCRATCH -j 1` (DRC, LVS, extraction, 3 corners, 200 samples) | 74.6 and 81.3 |
| `signoff sim SCRATCH pair --samples 200 --schematic -j 1` | 69.5 |
| `signoff sim SCRATCH pair --samples 200 --seed 1 -j 1` | 76.4 |
| `python3 benches/pair_hand.py` | 18.7 |
| `python3 -m pytest tests/test_pair_hand.py` | 20.9 |

An ngspice run of the bench takes about 0.3 s when the models are included file by file, as
sign-off and the hand check do. Through `.lib` on the kit's library file the same run takes 3.4 s.

## Not run

Mismatch was run at tt only, as the rows ask. The sf and fs corners and temperatures other than
27 C were not run.
