# MIM capacitor array

The capacitor tile draws grounded `sky130_fd_pr__cap_mim_m3_1` capacitors as arrays of equal units.
Every unit is a capm rectangle of W x H um on a met3 bottom plate, with a via3 field on the capm
that carries the top plate up to met4. All bottom plates are one net, `vss`, because the biquad's
capacitors are grounded. Capacitor A is `c1`, B is `c2`, and so on. Rings of dummy units, with both
plates on `vss`, surround the array.

## Drawing a tile

    bhiquad tile caps --unit cap_mim_m3_1:10x10 --count 8+8 --centroid --dummies 1 --name caps_8p8

writes caps_8p8.gds, caps_8p8.spice and caps_8p8.lef into `--out` (default: the current folder).
From Python:

```python
import bhiquad
array = bhiquad.tile.caps(unit="cap_mim_m3_1:10x10", count="8+8", centroid=True, dummies=1, name="caps_8p8")
print(array.plan.picture())
array.write("out")
```

| option | meaning |
|---|---|
| `--unit` | unit kind and capm size W x H in um (`cap_mim_m3_1:10x10`), each side from 1 to 30 um on the 5 nm grid |
| `--count` | units per capacitor, A first (`8+8`, `8+4`, `4+4+8`), at most 256 in all |
| `--centroid`, `--no-centroid` | put every capacitor's centroid at the array centre (the default) |
| `--dummies` | rings of dummy units around the array (default 1) |
| `--name`, `--out` | cell and file name, output folder |
| `--pdk`, `--pdk-root` | kit name and folder (default `$PDK` or sky130A, and `$PDK_ROOT`) |

| port | net |
|---|---|
| `vss` | every bottom plate, and both plates of every dummy |
| `c1`, `c2` ... | top plates of A, B ... |

The ports come in this order in the SPICE view. Each is a vertical met3 strap with a pin and a
label in the top cell: `vss` on the left of the array, the top nets side by side on the right.

Bad input is refused with exit status 2, a message that names the argument, and nothing written.
This covers an unknown unit kind, a garbled unit, a side below the capm minimum of 1 um (capm.1) or
above 30 um, a count of 0, a garbled count or one of more than 256 units, a count that the placer
can't centre, an `--out` that is a file, and a missing or wrong kit.

## Placement

The placement is a grid of letters, kept apart from the drawing. `plan.picture()` prints it with
the top row first, and `.` is a dummy. For the signed-off cell `caps_8p8`:

    ......
    .BABA.
    .ABAB.
    .BABA.
    .ABAB.
    ......

With `--centroid`, every slot is paired with its point mirror about the array centre, and the pairs
are handed out in snake order from the bottom-left corner, interleaved so that each capacitor is
spread as evenly as its share allows. The grid is the squarest one that holds the units. Slots left
over become dummies, and their pairs are placed first, at the corners.

Odd counts need the grid to be odd by odd. With one odd count, that capacitor takes the centre slot.
Two further slot triples lie around the centre, at (column, row) offsets (-1, 0), (0, 1), (1, -1) and
at their point mirror (1, 0), (0, -1), (-1, 1). Each triple sums to zero, so a capacitor of an odd
count of 3 or more can take one and pair off the rest of its units. Two or three odd counts take the
triples first, and a third odd count, or a capacitor of one unit, takes the centre:

| count | `plan.picture()` without the dummy ring, rows top first |
|---|---|
| `3+3` | `BA.` / `A.B` / `.BA` |
| `5+3` | `BAA` / `A.B` / `ABA` |
| `1+3` | `.B.` / `BA.` / `..B` |
| `7+5+3` | `CBABA` / `AACBA` / `ABBAC` |

A grid with triples is at least 3 x 3, and a triple that no capacitor takes is left to dummies. The
triples rely on equal row spacing on both sides of the centre row, which the channels give (see
Routing). This placer centres at most three odd counts, and at most one capacitor of a single unit,
because a single unit can only take the centre. It refuses other counts (`1+1`, `3+3+3+3`) with a
message saying so, and `--no-centroid` still draws them.

The tile checks that the centroid of every capacitor lies within one database unit of the array
centre, on the plan and again on the drawn units, and refuses a plan that fails. The message gives
the distance in um.

## Routing

Rows of units share routing channels in pairs. The row below a channel reaches up into it from the
left edge of each unit, and the row above reaches down from the right edge. A channel holds one
met4 track per top net, `c1` lowest. A unit reaches the nearest track straight in met4, and any other
track by a met3 jumper under the tracks between. No met3 plate lies in a channel, and no top net
crosses another on the same metal. Rows that do not share a channel sit 0.84 um apart on one met3
sheet. The tracks of each net end on its strap on the right, and the met3 sheets join the `vss`
strap on the left. A dummy's top plate is tied down to the met3 sheet by a via3 column on its left
side. Channels lie symmetric about the middle row, so the slots stay point-symmetric in both axes.
With an odd number of rows, channels can lie outside the first and last row.

The array keeps these rule values of the kit, which are also in `bhiquad/pdk/sky130.py`:

| rule | value (um) | use |
|---|---|---|
| capm.2a | 0.84 | units on one met3 sheet |
| capm.2b | 1.2 | bottom plates on different sheets, and the outline margin |
| capm.3, capm.4, capm.5 | 0.14 | met3 around capm, capm around via3, capm to an outside via3 |
| capm.11 (Magic) | 1.34 | capm to met3 of another net (jumpers, straps) |
| m4.5ab | 0.4 | met4 next to a top plate (a dummy's tie) |

A channel is 4.39 um high plus 0.7 um for each top net after the first, so the row pitch of
`caps_8p8` is 10 um of unit plus 5.09 um of channel or 0.84 um of gap. The outline is every drawn
shape grown by 1.2 um, with its lower-left corner at the origin.

## Views

The SPICE view has one line per unit, top plate first, capacitors before dummies, and no `m=`:

    XA1 c1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
    Xdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

The LEF view is a CLASS BLOCK of the outline's size, with each port's strap as its PIN on met3 and
every other piece of metal under OBS.

## Sign-off of caps_8p8

`caps_8p8` was signed off on a scratch configuration (kind analog, kit sky130, corners tt, ss and
ff at 1.2 V and 27 C as in the tiles configuration, layout and views from `build/tiles`), with

    make gds
    signoff run build/scratch/caps.toml --only drc,lvs,pex,lef
    signoff run build/scratch/caps.toml --only spec

Every check passed: DRC in KLayout and Magic with no violation, LVS with 36 devices and 3 ports,
extraction, and LEF (size, pins and cover). The parasitics are the default "c", because Magic's
resistance extraction can fail on a cell without MOS devices.

| figure | value |
|---|---|
| drawn area (`caps_8p8.area_um2`) | 4997.7 um2 |
| outline (LEF SIZE) | 70.88 x 75.38 um |
| wiring capacitance (`caps_8p8.wiring_fF`) | 301.3 fF |

The bench `benches/caps_ratio.py` runs once per corner on the extracted netlist. It includes the
corner's model header and the netlist in a small ngspice deck, drives one top net at a time with
1 V AC at 1 MHz while the other ports sit at AC ground, and turns each source current into a
capacitance, so the wiring counts. It prints the capacitance of each top net in pF, the coupling
between `c1` and `c2` in fF, and `caps_ratio_err_pct` = 100 (C1/C2 - 1). It exits with 1 if it
cannot read the netlist or the simulation.

| corner | c1 (pF) | c2 (pF) | c1 to c2 (fF) | ratio error (%) |
|---|---|---|---|---|
| tt | 1.77954 | 1.77868 | 36.36 | 0.0482 |
| ss, MIM and resistors high | 2.00367 | 2.00281 | 36.36 | 0.0428 |
| ff, MIM and resistors low | 1.57089 | 1.57003 | 36.36 | 0.0546 |

The kit's tt, ss and ff sections all use typical MIM values, so the tiles configuration sets `res`
and `cap` high at ss and low at ff. The figures above are from `signoff run signoff/tiles.toml`
(the rows' least and greatest values in its table) and from the scratch runs that chose those
corners. On the schematic view, without wiring, each capacitor is 1.64836 pF (206.05 fF per unit).
Mismatch was not simulated.

The rows of the tiles configuration are:

| row | figure | limit | reason |
|---|---|---|---|
| `caps_ratio` | `caps_ratio.caps_ratio_err_pct` | -0.5 to 0.5 % | Only the wiring separates C1 from C2 (0.05 %). A lost or extra unit gives 12.5 %, and doubling one capacitor's wiring gives about 7 %. |
| `caps_c1` | `caps_ratio.caps_c1_pf` | 1.5 to 2.1 pF | The band holds at the kit's low and high MIM corners, and at typical MIM it catches a unit 1 um too small or too large. |

## Hand calculation

`benches/caps_hand.py` computes the unit capacitance from the kit's area and perimeter coefficients
at tt, which it reads from the files that the tt section of `libs.tech/combined/sky130.lib.spice`
includes (`camimc` = 2.00e-15 F/um2 and `cpmimc` = 0.19e-15 F/um):

    C = camimc W H + cpmimc 2 (W + H) = 200 fF + 7.6 fF = 207.6 fF per unit, 1.6608 pF for c1

It then runs the bench at tt on a netlist of `caps_8p8` and requires c1 to lie within 10 % of the
hand figure. The wiring adds about 8 % to the extracted c1, and a factor of 2 still fails by far.
The script exits with 1 if the figures disagree and with 2 if a file or a run cannot be read.

| netlist | bench c1 (pF) | hand c1 (pF) | difference |
|---|---|---|---|
| `views/caps_8p8.spice` (schematic) | 1.64836 | 1.6608 | -0.75 % |
| extracted by the scratch sign-off | 1.77954 | 1.6608 | +7.15 % |

    python3 benches/caps_hand.py
    python3 benches/caps_hand.py build/signoff/caps/netlists/caps_8p8.spice
    python3 -m pytest tests/test_caps_hand.py

The kit's simulated model does not use these two coefficients. It computes
2e-15 F/um2 x (W + 0.15) x (H + 0.15), which gives the 206.05 fF of the schematic run, so the
schematic row differs from the hand figure by the two models alone.

## Limits and open points

- `c1` and `c2` couple by 36 fF (2 % of each capacitor) in `caps_8p8`, from the interleaved top
  plates and the neighbouring tracks and straps. Spacing the tracks and straps 1.5 um apart brought it
  to 23 fF in one extraction, at 2.4 um more height.
- Each capacitor also carries about 0.13 pF of wiring to `vss` and the substrate, which the tile
  keeps equal between capacitors but does not remove.
- Only `caps_8p8` was run through the bench. Arrays of other counts and units passed DRC, LVS and
  LEF on scratch configurations (8+4, 4+4+8, 8+5, 3, 2, 5+20, nine capacitors, 3+3 without centroid,
  and units from 1 x 1 to 30 x 30 um), with 0, 1 and 2 dummy rings among them.
- Of the placements with triples, `3+3` (10 x 10 um units, one dummy ring), `7+5+3` (5 x 5 um, one
  ring) and `1+3` (5 x 5 um, no ring) passed DRC in KLayout and Magic with no violation, LVS and LEF
  with `signoff run CONFIG --only drc,lvs,lef` on an uncommitted scratch configuration of tt, ss and
  ff at 1.2 V and 27 C. They were not extracted or simulated, and none of them is in the tiles
  configuration.
