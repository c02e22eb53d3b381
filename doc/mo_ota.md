# Transconductor bank

The block `mo_ota` is the multi-output transconductor of Change 1. It is a bank of nfet
differential pairs that share one input, inp on gate A and inn on gate B of every pair. Each pair
drain reaches an output through an nfet cascode, and each output also carries a pfet load of half
the tail, cascoded in the same way. The current that leaves an output is the load's current less the
drain's, so no mirror lies in the signal path. Every tail is a 1:2 copy of one shared nfet diode fed
by `ib`, so each output carries ib at balance and has gm = ib/(2 n Ut), with n the slope factor of
the input devices. The loads take their gate voltage from a reference branch that carries a 1:1
copy of the diode's current, drawn by a sink beside the tails.

The diode, every tail and the sink each sit under an nfet cascode on `vct`, at one current density,
so all their drains sit at one voltage and no copy gains from DIBL. The diode takes its gate from
its cascode's drain. The tail cascodes matter in the biquad, which drives each pair from one gate
while the other sits at VCM: the pair's source then follows half the node's voltage, and a tail
without a cascode turns that into a common-mode current in both outputs. Without the tail cascodes
each output's common-mode conductance was 1.20 to 1.28 % of its gm, about 15 times what the
biquad's servo allows (finding P1).

A drain of gate A gives an inverting output (`outn`), because its current rises with inp and is
taken from the node. A drain of gate B gives a non-inverting output (`outp`).

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.2 V, pfet loads, their cascodes and their n-well |
| `vss` | supply | ground, nfet body and guard rings |
| `vcm` | input | common mode of 0.7 V for any unused drain; a port only when the two output counts differ |
| `vcn` | input | gate bias of the nfet output cascodes |
| `vcp` | input | gate bias of the pfet cascodes |
| `vct` | input | gate bias of the tail cascodes |
| `ib` | input | bias current into the shared diode's cascode, which is also the diode's gate |
| `inp`, `inn` | input | gates A and B of every pair |
| `outp1`, `outp2` | output | non-inverting outputs, drains B of pairs 1 and 2 |
| `outn1`, `outn2` | output | inverting outputs, drains A of pairs 1 and 2 |

The cascode biases are not made inside the block. The input device's drain should sit 4 Ut above
its source, each tail's drain 4.5 Ut above ground and the load's drain 0.2 V below VDD. So `vcn` is
v(s1) + 4 Ut plus the nfet output cascode's Vgs at ib, `vct` is 4.5 Ut plus the tail cascode's Vgs
at the tail's current density, and `vcp` is VDD - 0.2 V less the pfet cascode's |Vgs| at ib.

The input device's drain sat 0.15 V above its source before the tail cascodes were added. With the
tail copies exact, the bank lost the few percent of gm that the tails had gained from DIBL at low
current, and at sf, 2 nA, 85 C the output conductance then read 0.38 % of gm against its 0.35 %
limit (ngspice runs of `benches/mo_ota_dc.sp` on the schematic). At 4 Ut the output cascode keeps
0.8 Ut more room there, at the cost of about 1.1 % of gm at every point.

## Building the block

    bhiquad build mo-ota --outputs +2,-2 --ib 20n

writes mo_ota.gds, mo_ota.spice and mo_ota.lef. `make gds` runs it with `--name mo_ota --out
build/blocks`, and the committed views are `views/mo_ota.spice` and `views/mo_ota.lef`. The
block is assembled from the project's tiles only.

`--outputs` accepts up to six outputs of each sense (`+6,-6`), because the load tile names its
units with 52 letters, which hold the reference and two loads per pair as chains of four series
units for six pairs. `--ib` must lie between 0.5 nA and 1 uA. A value past either limit is refused
with a message that names the argument, exit status 2, and no file written.

| tile | kind | devices | unit (W/L, um) |
|---|---|---|---|
| `mo_ota_bias` | array, two rows, the second reversed | shared diode (2 units), tails of pairs 1 and 2 (4 units each), reference sink (2 units), 4 dummies | nfet 4/16 |
| `mo_ota_tcascode` | array, two rows, the second reversed, as `mo_ota_bias` | cascodes of the diode (2 units), of each tail (4 units each) and of the sink (2 units), 4 dummies | nfet 2/4 |
| `mo_ota_pair1`, `mo_ota_pair2` | pair `ABBA/BAAB` | A and B of 4 units each, 16 dummies | nfet 4/2 |
| `mo_ota_ncascode` | array, mirrored row | one cascode per drain and one for the reference branch (2 units each), 2 dummies | nfet 0.5/1 |
| `mo_ota_pcascode` | array, mirrored row | one cascode per load and one for the reference (2 units each), 2 dummies | pfet 0.5/1 |
| `mo_ota_loads` | array, four rows alternating in order | the load reference and four loads, each a chain of 4 series units, 8 dummies | pfet 3/20 |

The extracted block holds 132 devices and measures 36,554 um2, with 2,707 fF of wiring
(`signoff run signoff/mo_ota.toml`).

## Testbench

The deck `benches/mo_ota_dc.sp` instantiates the block as `xdut` and runs at the parameter `ib`,
which the sign-off rows set to 2, 11 and 22 nA through `at`. signoff writes it as a `.param` after
the deck's own default of 11 nA and passes it to the post script as `SIGNOFF_IB`. The outputs are
held at VCM by 0 V sources that read their currents.

| condition | value |
|---|---|
| bias | `ib` from VDD into the `ib` port |
| common mode | 0.7 V |
| inputs | inp = VCM + vc + vd/2, inn = VCM + vc - vd/2 |
| `vcn` | a diode of two nfet units (0.5/1) at ib, its source held 4 Ut above v(xdut.s1) |
| `vcp` | a diode of two pfet units (0.5/1) at ib, its source at VDD - 0.2 V |
| `vct` | a diode of two nfet units (2/4) at ib, its source 4.5 Ut above ground |
| outputs | 0.7 V through 0 V sources |

Each cascode bias comes from a kit device of the cascode's own size and current density, so it
follows corner, temperature and body effect. The nfet diode's source is set from an operating point
and then held while the input is swept, as a bias line would be. Note that a source that followed
v(xdut.s1) during the sweep made ngspice fall back to gmin stepping at every point under sign-off,
which took about 100 times longer.

The slopes come from a sweep of vd from -30 to 30 mV in 0.1 mV steps, and the current at the ends
of the input range from a sweep of -100 to 100 mV in 20 mV steps. The fine sweep stops at 30 mV,
because past about 35 mV ngspice needs gmin stepping at every point under sign-off's settings.

| figure | unit | meaning |
|---|---|---|
| `gm_ns` | nS | slope of each output's current at vd = 0, one line per output, negated for the inverting outputs |
| `gm_outp1_ns` ... `gm_outn2_ns` | nS | the same, by output |
| `gm_spread_pct` | % | 100 max \|gm_k/mean - 1\| over the four outputs |
| `offset_pct`, `offset_outp1_pct` ... | % | output current at vd = 0 over ib, signed |
| `gout_pct`, `gout_outp1_pct` ... | % | output conductance over that output's gm, from a step of 10 mV either side of VCM on that output alone |
| `leak_pct` | % | the largest of `leak_outp1_pct` ... `leak_outn2_pct`, each the unsigned change of that output's current for a step of vc from -10 to 10 mV, over 20 mV times that output's gm |
| `linear_mv` | mV | smallest \|vd\| on the 0.1 mV grid at which any output's slope is 1 % below its value at vd = 0 |
| `drive_ut` | Ut | the least of `drive_ib_ut`, v(ib)/Ut of the shared diode, and `drive_x_ut`, (VDD - v(xdut.x))/Ut of the load reference |
| `ncascode_room_ut`, `pcascode_room_ut` | Ut | drain-source voltage of the first nfet and pfet output cascode at balance |
| `tail_room_ut` | Ut | the lesser of `tail_vds_ut`, v(xdut.t1)/Ut of the first tail, and `tail_cascode_room_ut`, (v(xdut.s1) - v(xdut.t1))/Ut of its cascode |
| `diode_cascode_room_ut` | Ut | (v(ib) - v(xdut.z))/Ut, the drain-source voltage of the diode's cascode |
| `full_scale_pct` | % | output current at vd = 100 mV over ib, in the output's own sense |
| `source_v`, `vcn_v`, `vcp_v`, `vct_v` | V | pair 1's source and the cascode biases |

The post script `benches/mo_ota_post.py` runs after each run of the deck. It reads the four gm
figures from the run's log and prints `gm_err_pct`, 100 (gm/predicted - 1) for each output, where
the prediction is `bhiquad.sizing.output_gm` at the run's process corner, temperature and ib, which
takes ib/(2 n Ut) times the tail's copy gain and the output cascode's share. It also prints `gm_predicted_ns` and `slope_factor`. A missing run log, a missing, garbled or repeated
gm line, a missing or unreadable condition (such as `SIGNOFF_IB` of `11x` or `11` without its
prefix) or a failed prediction makes it exit with 1. Its tests are in
`tests/test_mo_ota_post.py`, which also runs the deck on a stand-in bank of ideal tanh outputs to
check how it takes the worst output. For `gm_spread_pct`, the stand-in's first or last output has
a gm 3 % above or 3 % below the others. For `leak_pct`, it has a leak of 0.08 % or 0.02 % against
0.05 % for the others, and a negative leak just inside and just past the `leak` row's limit.
For `tail_room_ut`, either the tail or its cascode has the least room.

You can print every figure of the bench with
`signoff sim signoff/mo_ota.toml dc --corner tt --at ib=11n --samples 0`.

## Sign-off rows

Every row but `matching` holds at tt, ss, ff, sf and fs, each at ib of 2, 11 and 22 nA and at -20,
27 and 85 C, on the extracted netlist without mismatch.

| row | figure | limit |
|---|---|---|
| `gm` | `dc.gm_err_pct` | -5 to 5 % |
| `gm_spread` | `dc.gm_spread_pct` | at most 2 % |
| `offset` | `dc.offset_pct` | -3 to 3 % |
| `gout` | `dc.gout_pct` | at most 0.35 % |
| `leak` | `dc.leak_pct` | at most 0.052 % |
| `tail_room` | `dc.tail_room_ut` | at least 4 Ut |
| `linear` | `dc.linear_mv` | at least 5 mV |
| `drive` | `dc.drive_ut` | at least 4 Ut |
| `matching` | sigma of `dc.offset_outp1_pct` over 40 samples, tt, 11 nA, 27 C | at most 3.9 % |

The `gout` limit is half of the 0.7 % of g that one integrator node may carry (finding R2),
because two outputs load each node. The `leak` limit comes from the servo that holds the biquad's
redundant state. Its proportional path is gp = g/32 (the behavioural study's present point), and
the common-mode leak into a node must stay 30 times below it, at g/960. Two outputs load each node,
so each output may take g/1920 of its own gm, 0.052 %. Note that the behavioural study's `tailfix`
case finds 30 times too little for a 0.2 dB passband in its model, so this limit may tighten once
the biquad's LP bench runs on transistors. The `tail_room` row holds the tail and its cascode at 4 Ut each, so that
both stay saturated in weak inversion.

The `matching` limit is 1.34 times a hand estimate of 2.91 %, three standard errors of a 40-sample
sigma above it. The estimate adds in quadrature the load against its reference (1.19 %), the
reference sink against the tail (1.61 %) and the pair's offset (2.11 %). The shared diode drops
out, because its shift moves the sink and the tails alike. The configuration gives the terms in
full. A row with samples takes one value per sample, so it reads outp1, and the other outputs'
figures are printed beside it.

## Results

The figures below come from `taskset -c 0,1 signoff run signoff/mo_ota.toml` with VCM at 0.7 V, on
the extracted netlist. It passed drc, lvs, pex, lef and rebuilt and met all nine rows. Each cell
gives the least and the greatest value over the nine points of ib and temperature at that corner,
and over the four outputs where the figure has one line per output (from the run's
`spec/values.csv`).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `gm_err_pct` (%) | -2.70 to -1.15 | -2.77 to -1.10 | -2.64 to -1.21 | -2.69 to -1.16 | -2.71 to -1.16 |
| `gm_spread_pct` (%) | 2.7e-5 to 6.4e-4 | 0 to 9.4e-4 | 3.4e-5 to 8.4e-4 | 3.0e-5 to 5.7e-4 | 2.0e-5 to 7.0e-4 |
| `offset_pct` (%) | -0.79 to -0.03 | -0.85 to -0.07 | -0.58 to 0.05 | -0.90 to -0.10 | -0.04 to 0.27 |
| `gout_pct` (%) | 0.068 to 0.191 | 0.066 to 0.173 | 0.071 to 0.207 | 0.070 to 0.216 | 0.067 to 0.199 |
| `leak_pct` (%) | 0.0205 to 0.0362 | 0.0211 to 0.0367 | 0.0200 to 0.0356 | 0.0199 to 0.0356 | 0.0213 to 0.0369 |
| `tail_room_ut` (Ut) | 4.43 to 4.53 | 4.41 to 4.52 | 4.44 to 4.54 | 4.45 to 4.54 | 4.41 to 4.51 |
| `linear_mv` (mV) | 5.6 to 8.2 | 5.6 to 8.2 | 5.6 to 8.2 | 5.6 to 8.2 | 5.6 to 8.2 |
| `drive_ut` (Ut) | 6.91 to 18.4 | 7.55 to 19.3 | 6.28 to 17.5 | 6.04 to 17.1 | 5.86 to 19.6 |

The leak is greatest at 2 nA and -20 C (0.0369 % at fs), 2.3 times below its limit, and the same
within 0.002 % at every corner. It comes from the tail's own conductance at its low drain voltage,
divided by the gain of its cascode. A tail cascode of twice the length or twice the width moved
it by under 5 % (ngspice runs of the deck on the schematic at tt and sf), so the unit stays 2/4. The
tail's room follows its bias, 4.41 to 4.54 Ut, and its cascode keeps 7.7 Ut or more (least at fs,
22 nA, 85 C). The diode's cascode keeps as little as 1.68 Ut (sf, 2 nA, 85 C), because the diode's
gate voltage is all the room that it and the diode share. In weak inversion that raises the
cascode's Vgs a little only: the diode's drain sits 0.19 Ut (5.8 mV) below the tails' there
(`drive_ib_ut` less `diode_cascode_room_ut`, against `tail_vds_ut`), which the `gm` and `offset`
rows hold. The greatest output
conductance, 0.216 % at sf, 2 nA, 85 C, falls where the output cascode has the least room
(2.63 Ut). The greatest systematic offset is -0.90 % at sf, 2 nA, 85 C. Without mismatch the four
outputs agree to about 0.001 %, so any spread of gm comes from mismatch.

The `matching` row read a sigma of 3.03 % of ib on outp1 over the 40 samples (limit 3.9 %), 4 %
above the hand estimate.

Before the change, ngspice runs of this deck on the schematic view of the bank without tail
cascodes, at tt and sf, 2 and 22 nA and -20, 27 and 85 C, read `leak_pct` of 1.20 to 1.28 %, so
that bank missed the `leak` row by 15 times at every point.

The biquad's tuning sweep reaches about 1.7 and 26 nA. At those two biases, at every corner and at
-20, 27 and 85 C (`taskset -c 0,1 signoff sim signoff/mo_ota.toml dc --corner CORNER --at
ib=1.7n,26n --at temp=-20,27,85 --samples 0`, the extracted netlist), every row still holds:

| figure | least | greatest |
|---|---|---|
| `gm_err_pct` (%) | -2.79 (ss, 26 nA, -20 C) | -1.02 (ss, 1.7 nA, 85 C) |
| `offset_pct` (%) | -1.07 (sf, 1.7 nA, 85 C) | 0.37 (fs, 1.7 nA, 85 C) |
| `gout_pct` (%) | 0.067 | 0.247 (sf, 1.7 nA, 85 C) |
| `leak_pct` (%) | 0.0198 | 0.0389 (fs, 1.7 nA, -20 C) |
| `tail_room_ut` (Ut) | 4.40 (fs, 26 nA, -20 C) | 4.54 |
| `drive_ut` (Ut) | 5.51 (fs, 1.7 nA, 85 C) | 19.9 |

The tail's cascode keeps at least 7.54 Ut there (fs, 26 nA, 85 C), and the diode's cascode as
little as 1.51 Ut (sf, 1.7 nA, 85 C).

### gm against the hand calculation

At tt, 27 C and ib = 11 nA, the sizing's operating point (`bhiquad.sizing.output_gm("11n")`) gives
n = 1.2444 for the input device, and Ut = kT/q = 25.865 mV, so ib/(2 n Ut) = 11 nA / 64.37 mV =
170.89 nS. The bank measured 164.84 nS on outp1, 3.54 % less, and 2.10 % below the prediction
that the post script uses (168.37 nS). Two effects lower the bank's gm:

- The cascode lets the input device's drain move with its current, so the input device's gds takes
  the share gds/(gm + gmbs + gds) of the cascode's signal. The prediction takes this share at the
  sizing's drain voltage of 0.15 V (1.47 %). With the drain 4 Ut above the source, as the bench
  holds it, the same operating point gives 2.58 %.
- The sizing models each input device as one device of W = 16 um, while the pair tile draws four
  units of W = 4 um. The deck `benches/mo_ota_unit_n.sp` holds a lone unit of W = 4 um at 2.75 nA
  beside the W = 16 um device at 11 nA, each with its gate at VCM and its drain 0.15 V above its
  source. Run from the project's root with `ngspice -b benches/mo_ota_unit_n.sp`, it gives
  n = 1.2569 for the unit, 1.01 % above the device's 1.2444.

Together they give 170.89 nS x (1 - 0.0258) / 1.0101 = 164.81 nS, within 0.02 % of the bank. The
bank without tail cascodes read 168.31 nS at the same point, 1.0 % above the same hand figure with
the share at 0.15 V (166.67 nS). Its tails sat at a pair's source, while the replica above the
diode went into triode whenever the diode's gate voltage fell below that source, so the tails
gained from DIBL. At sf, 2 nA, 85 C the tail cascodes lowered gm by 6.1 %, from 28.35 to 26.63 nS
with the input device's drain 0.15 V above its source in both (ngspice runs of the deck on the
schematic).

## Misses

None of the rows is missed. Note that the sizing holds 4 Ut of cascode room at its design point
only, so the low-bias, hot corners are held by this bench's `gout` and `tail_room` rows. The bench
holds the input device's drain at 4 Ut, while the sizing models it at 0.15 V, so the bias generator
that replaces the bench's diodes must choose one of the two.

## Run time

`taskset -c 0,1 signoff run signoff/mo_ota.toml` spent 325 s in the spec rows (294 s in a second run), with other runs
sharing the machine. At sf and 85 C, and at some points at 2 nA and -20 C, ngspice falls back to
gmin stepping at most points of the fine sweep under sign-off's settings (ngspice's `hsa`
compatibility), and such a run takes about a minute. The bank without tail cascodes did the same at
sf and 85 C. A first version of the change, which kept a replica between the sink's cascode and the
reference branch's nfet cascode, needed gmin stepping at every point at ff as well, so the replica
was taken out. The clean-clone CI run records its own time.

## Not run

Mismatch was run at tt, 11 nA and 27 C only, with 40 samples. The rows run on the extracted netlist
only. The bank was measured with its outputs held at VCM and its cascodes biased by the bench's
diodes. A bias generator for `vcn`, `vcp` and `vct` is not part of the block and was not run. The
leak was measured as a DC conductance only, and the LP response of a biquad built from this bank
was not run.
