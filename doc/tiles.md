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

The note *Mirror copy gain by hand* compares the tt figures with a hand calculation from one unit's DIBL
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

## Transistor array

The transistor array tile is for circuits whose devices have no fixed roles, such as the
transconductor banks of the biquad with their cascodes and long pfet loads. You call it from
Python and give every letter of the pattern its own drain, gate and source net. The tiler is the
one of the pair tile, so the units form a regular grid, every row has one met2 track per net it
uses, nets with tracks in several rows are joined by met3 straps, and a closed guard ring encloses
the whole.

```python
from bhiquad.tile import array

nets = {"A": {"d": "xa", "g": "bias", "s": "vss"}, "B": {"d": "xb", "g": "bias", "s": "vss"},
        "C": {"d": "outa", "g": "casc", "s": "xa"}, "D": {"d": "outb", "g": "casc", "s": "xb"}}
tile = array("nfet_01v8_lvt", 1, 2, "CABDDBAC", nets, ["vss", "bias", "casc", "outa", "outb"], "cascode")
tile.write("build/cells")
```

| argument | meaning |
|---|---|
| `dev` | `nfet_01v8_lvt` or `pfet_01v8_lvt` |
| `w`, `l` | W and L of one unit in um (W from 0.42 to 8, L from 1 to 20) |
| `rows` | a pattern such as `"ABBA/BAAB"` or a list of row strings, with letters A to Z and a to z and `.` for a dummy |
| `nets` | every letter's nets as `{"d": net, "g": net, "s": net}` |
| `ports` | the cell's port order, starting with the rail (`vss` for nfet, `vdd` for pfet) |
| `name` | cell, subcircuit and file name |
| `dummies` | dummy rows and columns on each side (default 1) |
| `ring` | `psub` for nfet or `nwell` for pfet, taken from the device by default |
| `groups` | group names, each with the letters that form one device |
| `pdk_root`, `pdk` | kit folder and kit name |

The rail is the body of every unit, the ring's net and the net of every dummy terminal. Every
other port must be a net of some unit. Nets that are not ports, such as the inner nodes of a series
chain, are drawn and netlisted but get no pin. Upper-case and lower-case letters are separate
devices. Because SPICE does not tell case apart, the units of `a` are named `a_1`, `a_2` ... next
to `A1`, `A2` ..., and net names that differ only in case are refused. Bad input raises `BadInput`
naming the argument, and nothing is drawn.

### Groups

A device made of several letters, such as a load of four units of L = 20 um in series (the kit's
models stop at 20 um), is given as one group. The centroid check then takes the mean gate centre
of all units of each group instead of each letter, and every group's centroid must lie within one
database unit of every other. A letter in no group is its own group, and without `groups` every
letter is. A group with a letter that is not placed and a letter in two groups are refused.

In the loads of the scratch run below (rows `Aa/bB/Cc/dD`, groups `load1` of `ABCD` and `load2` of
`abcd`) no letter is centred on its own, but both loads centre on the middle of the array.

### Tap strips

The tracks make rows tall, so a large array can put diffusion more than 15 um from its ring, which
fails Magic's latch-up rules LU.2 and LU.3. When some diffusion lies more than 12 um from the ring,
the tiler draws a tap strip under every row but the first, joined to the ring at both ends, and
adds 0.46 um to the row pitch. All rows keep one pitch, so the centroids still carry over. The
signed-off mirror and pair cells stay within 9.05 um of their rings and are drawn as before.

### Scratch run

Four example arrays were built into `build/scratch/array/` by `build/scratch/array_build.py` and
checked with `signoff run build/scratch/array.toml --only drc,lvs,pex,lef` (corners tt, ss and ff
at 1.2 V and 27 C). KLayout and Magic DRC, LVS, PEX and LEF passed for all four, and
`bhiquad check ring` passed on their GDS. No bench or specification row was run, and no array cell
is in the tiles configuration yet.

| cell | devices | pattern | tracks in a row | strips | area (um2) | wiring (fF) |
|---|---|---|---|---|---|---|
| `array_n5` | five nfets with their own d, g and s, W = 0.5 um, L = 1 um | `ABCDEEDCBA/EDCBAABCDE` | 16 | yes | 1656.8 | 158.9 |
| `array_p4s` | two pfet loads of four series units, W = 1.5 um, L = 20 um | `Aa/bB/Cc/dD` | 6 | yes | 3780.4 | 584.7 |
| `array_casc` | two cascoded nfet sources, W = 1 um, L = 2 um | `CABDDBAC` | 7 | no | 281.09 | 24.8 |
| `array_n10s` | two nfets of five series units, W = 0.5 um, L = 1 um | `ABCDEabcde/abcdeABCDE` | 13 | yes | 1328.4 | 95.5 |

## Capacitor array

The array tile draws grounded MIM capacitors as equal units of `cap_mim_m3_1`, placed in
point-symmetric pairs about the array centre with a ring of dummy units. Odd counts also take the
centre slot and two slot triples around it. The signed-off cell
`caps_8p8` holds two capacitors of 8 units of 10 x 10 um (4997.7 um2, C1/C2 error of 0.05 %). The
note *MIM capacitor array* under `doc/` gives its placement, routing, bench and hand check.

## Guard rings

Every transistor tile must lie inside a closed guard ring of its kind. `make check-ring` checks the
four transistor tiles, and CI runs it after `make gds`. The note *Guard-ring rule* under `doc/`
describes the rule.

## Assembled blocks

A block is built from tile instances only. You call
`bhiquad.tile.route.assemble(name, parts, ports, command)` with the tiles as a list of
`(tile, connections)` pairs, bottom tile first, where connections maps every port of the tile to a
block net. `ports` is the block's port order and `command` is the generator command that the
header lines of the SPICE and LEF files name. The result has `drawn`, `spice()`, `lef()` and
`write(out)` like a tile, and writes NAME.gds, NAME.spice and NAME.lef.

### Placement and channel

The tiles are stacked in the order given, left-aligned, with 1.27 um between outlines. A tile's
outline is the edge of its ring's nwell or implant, and the nwell spacing (nwell.2a) is the largest
of the well, implant and tap spacings that can apply between two rings, so the gap holds for every
pair of ring kinds. The routing channel lies 0.4 um to the right of the widest tile and holds one
vertical met3 trunk per net, 0.4 um wide at a 0.8 um pitch. The block's ports get trunks first, in
port order, and then every inner net that joins two or more tile ports. An inner net of a single
tile port gets no trunk and stays on the tile's own track. The outline covers the tiles and the
channel, with its lower-left corner at the origin.

### Stubs

Every tile port is joined to its trunk by a met2 stub at the height of the port's track. The stub
continues the track to the right across the rest of the tile and its met1 ring, crosses the
channel under the trunks of other nets, and ends on its own trunk with a via2. Inside a tile only
one net's met2 lies at the height of a track, because every net has its own track in each row and
the pair tile's straps are met3 with their via2 only on their own tracks. A trunk spans its stubs
and is at least 0.6 um long, so a trunk of one stub still meets the met3 area rule (m3.6).

Every block port has a met3 pin and label (GDS 70/16 and 70/5) on its trunk in the top cell, and
the LEF pin lies on the same trunk. A port on a tile's vdd or vss rail is written with USE POWER or
USE GROUND. The labels inside the tile cells are left as they are, and sign-off reads only the top
cell's labels.

### Netlist and cells

The SPICE file is hierarchical. It starts with the generator's header line, then holds each tile's
own `.subckt` without its header and then the block's subcircuit, with one X line per tile in the
tile's own port order:

    .subckt ota5 vdd vss ibias inp inn out
    Xota5_tail vss ibias tail ota5_tail
    Xota5_pair vss tail inp inn mid out ota5_pair
    Xota5_load vdd mid out ota5_load
    .ends

The GDS top cell places every tile as an instance of its own cell, so every tile of a block must
have a name of its own. Tiles of the same device and unit size share one unit cell, and a shared
cell name that holds a different drawing is refused.

| argument | refused when |
|---|---|
| `name` | it is not a cell name, or a tile has the same name |
| `parts` | a tile port is unknown or left unconnected, two tiles share a name, a port has no met2 track (the capacitor array), a net is not a name, the psub rings' rails go to two nets (they share the substrate), or a cell name clashes |
| `ports` | it is empty, holds a port twice, or holds a port that no tile uses |
| `command` | it is empty or longer than one line |

### Example blocks

`build/venv/bin/python build/scratch/route_blocks.py` writes three example blocks into
`build/scratch/route/`, and the scratch configuration `build/scratch/route.toml` (tt, ss and ff at
1.2 V and 27 C) lists them. These files are not committed. `signoff run build/scratch/route.toml
--only drc,lvs,pex,lef` passed drc, lvs, pex and lef on all three, and `bhiquad check ring` found
every transistor inside a ring of its kind. No bench was run on the blocks.

| block | tiles, bottom first | devices | area (um2) | wiring (fF) |
|---|---|---|---|---|
| `ota5` | nfet mirror 1:1, nfet pair, pfet mirror 1:1 | 36 | 1152.1 | 82.2 |
| `bank2` | nfet mirror 1:1:1, two nfet pairs, pfet mirror 1:1:1:1:1 | 68 | 3116.5 | 210.4 |
| `ota5p` | pfet mirror 1:1, pfet pair, nfet mirror 1:1 | 36 | 1159.6 | 151.8 |

`tests/test_route.py` builds an nfet and a pfet block of three tiles, merges the met2 of every net
from the tiles' own metal and the stubs, and checks that no two nets touch or sit closer than the
met2 spacing.
