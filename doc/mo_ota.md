# Transconductor bank

The block `mo_ota` is the multi-output transconductor of Change 1. It is a bank of nfet
differential pairs that share one input, inp on gate A and inn on gate B of every pair. Each pair
drain reaches an output through an nfet cascode, and each output also carries a pfet load of half
the tail, cascoded in the same way. The current that leaves an output is the load's current less the
drain's, so no mirror lies in the signal path. Every tail is a 1:2 copy of one shared nfet diode fed
by `ib`, so each output carries ib at balance and has gm = ib/(2 n Ut), with n the slope factor of
the input devices. The loads take their gate voltage from a reference branch that carries a 1:1
copy of the diode's current. Replica devices hold the diode's drain and the reference sink's drain
at a pair's source voltage, so no copy gains from DIBL.

A drain of gate A gives an inverting output (`outn`), because its current rises with inp and is
taken from the node. A drain of gate B gives a non-inverting output (`outp`).

| port | direction | function |
|---|---|---|
| `vdd` | supply | 1.2 V, pfet loads, their cascodes and their n-well |
| `vss` | supply | ground, nfet body and guard rings |
| `vcm` | input | common mode of 0.7 V, on the replicas' gates and any unused drain |
| `vcn` | input | gate bias of the nfet cascodes |
| `vcp` | input | gate bias of the pfet cascodes |
| `ib` | input | bias current into the shared diode (gate and replica drain) |
| `inp`, `inn` | input | gates A and B of every pair |
| `outp1`, `outp2` | output | non-inverting outputs, drains B of pairs 1 and 2 |
| `outn1`, `outn2` | output | inverting outputs, drains A of pairs 1 and 2 |

The cascode biases are not made inside the block. The input device's drain should sit about
0.15 V above its source and the load's drain 0.2 V below VDD, so `vcn` is v(s1) + 0.15 V plus the
nfet cascode's Vgs at ib, and `vcp` is VDD - 0.2 V less the pfet cascode's |Vgs| at ib.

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
| `mo_ota_replica` | array `ABBA` | replica of the diode's drain, replica of the sink's drain, 2 dummies | nfet 8/2 |
| `mo_ota_pair1`, `mo_ota_pair2` | pair `ABBA/BAAB` | A and B of 4 units each, 16 dummies | nfet 4/2 |
| `mo_ota_ncascode` | array, mirrored row | one cascode per drain and one for the reference branch (2 units each), 2 dummies | nfet 0.5/1 |
| `mo_ota_pcascode` | array, mirrored row | one cascode per load and one for the reference (2 units each), 2 dummies | pfet 0.5/1 |
| `mo_ota_loads` | array, four rows alternating in order | the load reference and four loads, each a chain of 4 series units, 8 dummies | pfet 3/20 |

The extracted block holds 122 devices and measures 34,982 um2, with 2,588 fF of wiring.

## Testbench

The deck `benches/mo_ota_dc.sp` instantiates the block as `xdut` and runs at the parameter `ib`,
which the sign-off rows set to 2, 11 and 22 nA through `at`. signoff writes it as a `.param` after
the deck's own default of 11 nA and passes it to the post script as `SIGNOFF_IB`. The outputs are
held at VCM by 0 V sources that read their currents.

| condition | value |
|---|---|
| bias | `ib` from VDD into the `ib` port |
| common mode | 0.7 V on `vcm` |
| inputs | inp = VCM + vd/2, inn = VCM - vd/2 |
| `vcn` | a diode of two nfet units (0.5/1) at ib, its source held 0.15 V above v(xdut.s1) |
| `vcp` | a diode of two pfet units (0.5/1) at ib, its source at VDD - 0.2 V |
| outputs | 0.7 V through 0 V sources |

Each cascode bias comes from a kit device of the cascode's own size at the cascode's current, so it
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
| `linear_mv` | mV | smallest \|vd\| on the 0.1 mV grid at which any output's slope is 1 % below its value at vd = 0 |
| `drive_ut` | Ut | the least of `drive_ib_ut`, v(ib)/Ut of the shared diode, and `drive_x_ut`, (VDD - v(xdut.x))/Ut of the load reference |
| `ncascode_room_ut`, `pcascode_room_ut` | Ut | drain-source voltage of the first nfet and pfet cascode at balance |
| `full_scale_pct` | % | output current at vd = 100 mV over ib, in the output's own sense |
| `source_v`, `vcn_v`, `vcp_v` | V | pair 1's source and the cascode biases |

The post script `benches/mo_ota_post.py` runs after each run of the deck. It reads the four gm
figures from the run's log and prints `gm_err_pct`, 100 (gm/predicted - 1) for each output, where
the prediction is `bhiquad.sizing.output_gm` at the run's process corner, temperature and ib. It
also prints `gm_predicted_ns` and `slope_factor`. A missing run log, a missing, garbled or repeated
gm line, a missing or unreadable condition (such as `SIGNOFF_IB` of `11x` or `11` without its
prefix) or a failed prediction makes it exit with 1. Its tests are in
`tests/test_mo_ota_post.py`, which also runs the deck on a stand-in bank of ideal tanh outputs to
check how it takes the worst output. For `gm_spread_pct`, the stand-in's first or last output has
a gm 3 % above or 3 % below the others.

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
| `linear` | `dc.linear_mv` | at least 5 mV |
| `drive` | `dc.drive_ut` | at least 4 Ut |
| `matching` | sigma of `dc.offset_outp1_pct` over 40 samples, tt, 11 nA, 27 C | at most 3.9 % |

The `gout` limit is half of the 0.7 % of g that one integrator node may carry (finding R2),
because two outputs load each node. The `matching` limit is 1.34 times a hand estimate of 2.91 %,
three standard errors of a 40-sample sigma above it. The estimate adds in quadrature the load
against its reference (1.19 %), the reference sink against the tail (1.61 %) and the pair's offset
(2.11 %). The shared diode drops out, because its shift moves the sink and the tails alike. The
configuration gives the terms in full. A row with samples takes one value per sample, so it reads
outp1, and the other outputs' figures are printed beside it.

## Results

The figures below come from `signoff run signoff/mo_ota.toml` with VCM at 0.7 V, on the extracted
netlist. It passed drc, lvs, pex, lef and rebuilt and met all seven rows. Each cell gives the least
and the greatest value over the nine points of ib and temperature at that corner, and over the four
outputs where the figure has one line per output (from the run's `spec/values.csv`).

| figure | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `gm_err_pct` (%) | -2.35 to 2.65 | -2.42 to 1.86 | -2.26 to 3.49 | -2.24 to 3.92 | -2.46 to 1.49 |
| `gm_spread_pct` (%) | 3.1e-5 to 8.2e-4 | 1.8e-5 to 5.6e-4 | 4.0e-5 to 6.8e-4 | 4.4e-5 to 1.1e-3 | 3.8e-5 to 7.9e-4 |
| `offset_pct` (%) | -0.04 to 0.08 | -0.11 to 0.06 | 0.03 to 0.25 | -0.21 to -0.02 | 0.10 to 1.10 |
| `gout_pct` (%) | 0.047 to 0.188 | 0.045 to 0.168 | 0.049 to 0.260 | 0.048 to 0.319 | 0.046 to 0.192 |
| `linear_mv` (mV) | 5.4 to 7.9 | 5.4 to 7.9 | 5.4 to 7.9 | 5.4 to 7.9 | 5.4 to 7.9 |
| `drive_ut` (Ut) | 6.88 to 18.3 | 7.51 to 19.2 | 6.25 to 17.4 | 6.01 to 17.0 | 5.96 to 19.5 |

The least gate drive at every corner, the greatest offset and the greatest conductance all fall
at 2 nA and 85 C. The output conductance at sf, 2 nA, 85 C (0.319 %) is the row nearest its limit
(0.35 %), because the nfet cascode has the least room there. The linear range is least at -20 C
and 2 nA, where n Ut is smallest, and the same at every corner, as a weak-inversion pair should be.
Without mismatch the four outputs agree to about 0.001 %, so any spread of gm comes from mismatch.
The greatest systematic offset, 1.10 % at fs, 2 nA, 85 C, comes where the load reference has its
least gate drive.

The `matching` row read a sigma of 2.64 % of ib on outp1 over the 40 samples (limit 3.9 %).

An earlier run with VCM at 0.6 V (`taskset -c 0,1 signoff run signoff/mo_ota.toml`, 199.3 s) missed
`gout` at sf and ff, 2 nA, 85 C, with 0.507 % and 0.416 %. There the pair's source rises as the
input device's Vgs falls at high temperature and low current, and with its drain 0.15 V above the
source the nfet cascode kept only 1.5 to 1.6 Ut below the output, so its gain collapsed. VCM was
raised to 0.7 V for the whole design (Changes to the plan, VCM), which gives the cascode 0.1 V
more. The other rows moved by a few tenths of a percent between the two runs.

### gm against the hand calculation

At tt, 27 C and ib = 11 nA, the sizing's operating point (`bhiquad.sizing.output_gm("11n")`) gives
n = 1.2444 for the input device, and Ut = kT/q = 25.865 mV, so ib/(2 n Ut) = 11 nA / 64.37 mV =
170.89 nS. The bank measured 168.31 nS on every output, 1.50 % less. The extracted and the
schematic netlist give the same gm (`signoff sim signoff/mo_ota.toml dc --corner tt --at ib=11n
--samples 0`, with and without `--schematic`). The prediction leaves out two effects, and both
lower gm:

- The cascode lets the input device's drain move with its current. The input device's gds over
  the cascode's gm + gmbs is 1.51 % in the sizing's own operating point (5.27 nS over 348.8 nS),
  which lowers each output's gm by that share.
- The sizing models each input device as one device of W = 16 um, while the pair tile draws four
  units of W = 4 um. The deck `benches/mo_ota_unit_n.sp` holds a lone unit of W = 4 um at 2.75 nA
  beside the W = 16 um device at 11 nA, each with its gate at VCM and its drain 0.15 V above its
  source. Run from the project's root with `ngspice -b benches/mo_ota_unit_n.sp`, it gives
  n = 1.2569 for the unit, 1.01 % above the device's 1.2444.

Together these would lower gm by 2.5 %, which is 1.0 % more than the bank shows. What raises the
bank's gm by that 1.0 % was not traced. At 2 nA and 85 C the error turns positive, up to 3.92 % at
sf, at the points where the nfet cascode has the least room.

## Misses

None of the rows is missed. Note that the sizing holds 4 Ut of cascode room at its design point
only, so the low-bias, hot corners are held by this bench's `gout` row, which has 9 % to spare at
sf, 2 nA, 85 C.

## Run time

`taskset -c 0,1 signoff run signoff/mo_ota.toml` took 383 s of wall time, 382 s of it in the
spec rows, with other runs sharing the machine. The clean-clone CI run records its own time. An
ngspice run of the deck takes about 2.5 s and the post script about 0.5 s.

## Not run

Mismatch was run at tt, 11 nA and 27 C only, with 40 samples. The rows run on the extracted
netlist only, and the schematic was compared at tt and 11 nA only (at -20, 27 and 85 C). The bank was
measured with its outputs held at VCM and its cascodes biased by the bench's diodes. A bias
generator for `vcn` and `vcp` is not part of the block and was not run.
