# Matched tiles

## Current mirror

The mirror tile places every device of a ratio as units of half the reference width in one
mirror-symmetric row, with dummy columns at each end, fixed met2 tracks above the row and a closed
guard ring around both. Device A is the diode-connected reference. All units share one orientation
(source left of the gate), so every device sees the same drawn asymmetry, and the mirrored order
puts every centroid on the row's centre.

| port | net |
|---|---|
| `vdd` (pfet) or `vss` (nfet) | sources, body, dummies and the guard ring |
| `in` | reference drain and every gate |
| `out1`, `out2` ... | drains of B, C ... |

Each port is a met2 track, labelled in the top cell and written as a LEF pin. The rail track
reaches the ring's met1 on both sides.

### Signed-off cells

Both cells are 1:1:1:1 mirrors of W = 2 um and L = 2 um (units of 1 um by 2 um) with one dummy at
each end, built by `make gds`.

| cell | ring | area (um2) | wiring (fF) |
|---|---|---|---|
| `mirror_pfet` | n+ in nwell to vdd | 240.81 | 51.5 |
| `mirror_nfet` | p+ to vss | 236.48 | 18.0 |

### Copy error

The bench `benches/mirror_copy.sp` feeds the diode 5 nA and holds every output at VDD/2. The
diode's drain sits at its own |Vgs| (0.19 to 0.37 V over the corners, from
`signoff sim signoff/tiles.toml mirror --schematic`), so DIBL makes each output
carry more than the input. The row's band of 4 to 18 % sits around that expectation and catches a
lost or doubled unit. The figures below are from `signoff run signoff/tiles.toml` on the extracted
netlists at 27 C, and all three outputs of each cell gave the same figure.

| cell | tt | ss | ff |
|---|---|---|---|
| `mirror_pfet` (%) | 10.29 | 7.16 | 14.31 |
| `mirror_nfet` (%) | 11.99 | 11.03 | 12.96 |

`doc/mirror_copy_gain.md` compares the tt figures with a hand calculation from one unit's DIBL
slope. Note that a copy error of this size is what an output of the biquad's OTAs must not have,
which is why their outputs are cascoded or long (finding R2 of the design review).

## Differential pair

The pair tile places devices A and B from a pattern of one or more rows, `ABBA/BAAB` by default,
with dummy rows and columns around it. Every row has the same pitch, so the drawn units form a
regular grid and the pattern's centroids carry over to the drawing. Each row has one met2 track per
net, and a met3 strap beside the array joins a net's tracks across rows. The rail always has a
track in every row, which ties the body and the dummies to the ring.

| port | net |
|---|---|
| `vss` (nfet) or `vdd` (pfet) | body, dummies and the guard ring |
| `s` | shared source |
| `ga`, `gb` | gates of A and B |
| `da`, `db` | drains of A and B |

The signed-off cells `pair_nfet` and `pair_pfet` are `ABBA/BAAB` pairs of W = 4 um and L = 2 um per
device (four units of 1 um by 2 um each) with one ring of dummies. `signoff run signoff/tiles.toml`
gave these figures:

| cell | area (um2) | wiring (fF) | offset sigma, 200 samples at tt (mV) | limit (mV) |
|---|---|---|---|---|
| `pair_nfet` | 557.84 | 35.4 | 2.95 | 3.3 |
| `pair_pfet` | 563.05 | 107.0 | 4.98 | 6.5 |

The bench, the Pelgrom estimate from the kit's mismatch parameters and the hand check are
described in the note *Pair input offset* under `doc/`.

## Capacitor array

The array tile draws grounded MIM capacitors as equal units of `cap_mim_m3_1`, placed in
point-symmetric pairs about the array centre with a ring of dummy units. The signed-off cell
`caps_8p8` holds two capacitors of 8 units of 10 x 10 um (4997.7 um2, C1/C2 error of 0.05 %). The
note *MIM capacitor array* under `doc/` gives its placement, routing, bench and hand check.

## Guard rings

Every transistor tile must lie inside a closed guard ring of its kind. `make check-ring` checks the
four transistor tiles, and CI runs it after `make gds`. The note *Guard-ring rule* under `doc/`
describes the rule.
