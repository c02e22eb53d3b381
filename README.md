# bhiquad

bhiquad draws matched analog structures on SKY130 (current mirrors, differential pairs and MIM
capacitor arrays) from its own leaf cells, writes their SPICE and LEF views, and builds blocks
only from those tiles. The first block will be a current-mode universal biquad of three
multi-output OTAs and grounded capacitors, in weak inversion at 1.2 V.

## Set-up and the two commands

You need the machine's EDA tools and the kit: `$PDK_ROOT` holding `sky130A`, and `ngspice`,
`magic`, `netgen`, `klayout` and `signoff` on your `PATH`. Python 3.10 or newer with `venv` is
enough for the rest. Each command below installs the package, klayout and pytest into
`build/venv` on first use.

| command | what it does |
|---|---|
| `make demo` | draws the demo mirror into `build/demo` (mirror.gds, mirror.spice, mirror.lef) |
| `make test` | runs the test suite |

Other targets: `make gds` draws every signed-off tile into `build/tiles`, `make views` refreshes the
committed `views/` from that build, and `make signoff` runs the sign-off.

The package is installed into `build/venv`, not into the system Python, so the command is
`build/venv/bin/bhiquad` and the Python examples run with `build/venv/bin/python`. The examples in this
guide type `bhiquad` and `python`, which work after you activate the environment in your shell:

    . build/venv/bin/activate

## Sign-off

bhiquad needs the machine's `signoff` command, which judges what the project builds (DRC in KLayout
and Magic, LVS with Magic and netgen, extraction, the specification benches on the extracted
netlists, LEF and the committed views). Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, which is
the list of what is not met or not built yet.

    signoff run signoff/tiles.toml
    signoff run signoff/mo_ota.toml
    signoff run signoff/biquad.toml

The first two sign off the tiles and the transconductor bank. The biquad's configuration holds the
locked specification and the DC servo's own rows, which run on the servo's schematic at five
corners, three temperatures and both ends of the tuning sweep. The biquad has no netlist, layout or
benches yet, so its rows are open, some servo rows miss (see `signoff/pending`), and its run ends
with `SIGNOFF OPEN`.

## Drawing a tile

    bhiquad tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell

writes mirror.gds, mirror.spice and mirror.lef into `--out` (default: the current folder). The same
from Python (`python` of the activated environment, or `build/venv/bin/python`):

```python
import bhiquad
m = bhiquad.tile.mirror(dev="pfet_01v8_lvt", w=2, l=2, ratio="1:1:1:1", dummies=1, ring="nwell")
m.write("out")
```

| option | meaning |
|---|---|
| `--dev` | `nfet_01v8_lvt` or `pfet_01v8_lvt` |
| `--w`, `--l` | width of the reference device and channel length, in um (L from 1 to 20) |
| `--ratio` | device ratio, reference first (`1:2`, `1:1:1:1`) |
| `--pattern` | a common-centroid row instead of a ratio (`ABBA`); `.` is a dummy |
| `--dummies` | dummy columns at each end |
| `--ring` | `psub` (p+ ring to vss, for nfet) or `nwell` (n+ ring in nwell to vdd, for pfet) |
| `--name`, `--out` | cell and file name, output folder |

Every device is drawn as units of half the reference width in a mirror-symmetric row, so all
centroids coincide: `1:1:1:1` gives `ABCDDCBA` and `1:2` gives `ABBBBA`. Device A is the
diode-connected reference. The ports are the rail (vdd or vss), `in`, and `out1`, `out2` ... in
order. A pattern whose centroids do not coincide is refused, and the message gives their distance in
um of the drawn tile. Bad input is refused with a message that names the argument, exit status 2,
and nothing written. This includes an `--out` that is a file, or that holds a folder named like one
of the views. Every drawing command writes its three views together, and when one of them can't be
written it removes those already written and exits with 2.

## Differential pair

    bhiquad tile pair --dev nfet_01v8_lvt --w 4 --l 2 --pattern ABBA/BAAB --ring psub

writes pair.gds, pair.spice and pair.lef; the pfet version takes `--ring nwell`. From Python,
`bhiquad.tile.pair(dev="nfet_01v8_lvt", w=4, l=2, pattern="ABBA/BAAB", ring="psub")`.

The pattern's rows are separated by `/`, and both devices must have the same count of units with
coinciding centroids (`AB/BA`, `ABBA`, `ABBA/BAAB`, `ABAB/BABA`). `--w` is each device's width, so
every unit is W divided by that count (1 um above). `--dummies N` adds N dummy rows and columns
around a two-row pattern, and N dummy columns at each end of a single row. Every row has the same
pitch, each net has one met2 track per row, and a met3 strap beside the array joins a net's tracks
across rows.

| port | net |
|---|---|
| `vss` (nfet) or `vdd` (pfet) | body, dummies and the guard ring |
| `s` | the shared source |
| `ga`, `gb` | gates of A and B |
| `da`, `db` | drains of A and B |

A pattern with rows of unequal length, a letter that skips a device, a third device, unequal unit
counts, or centroids that do not coincide is refused with a message naming `--pattern`.

## Capacitor array

    bhiquad tile caps --unit cap_mim_m3_1:10x10 --count 8+8 --centroid

writes caps.gds, caps.spice and caps.lef: two grounded MIM capacitors of 8 units of 10 x 10 um each,
placed common-centroid inside a ring of dummy units. From Python,
`bhiquad.tile.caps(unit="cap_mim_m3_1:10x10", count="8+8", centroid=True)`. The ports are `vss` (every
bottom plate and the dummies) and `c1`, `c2` ... (the top plates of A, B ...), and each SPICE line
names the top plate first.

| option | meaning |
|---|---|
| `--unit` | unit kind and capm size W x H in um (`cap_mim_m3_1:10x10`), each side from 1 to 30 um |
| `--count` | units per capacitor, A first (`8+8`, `8+4`, `4+4+8`), at most 256 in all |
| `--centroid` | every capacitor's centroid at the array centre; this is the default, so the command above gives the same tile without it |
| `--no-centroid` | fill the grid row by row, A first, with no centroid check |
| `--dummies` | rings of dummy units around the array (default 1) |
| `--name`, `--out` | cell and file name, output folder |

With `--centroid`, the units are placed in pairs mirrored about the array centre. One capacitor of
an odd count takes the centre slot, and up to two more odd counts of at least 3 units take two
mirrored triples of slots around it, so `3+3`, `5+3`, `1+3` and `7+5+3` are centred. The placer
can't centre more than three odd counts, or more than one capacitor of a single unit (`1+1`), and
refuses such a count with a message that says so. Such a count can still be drawn with
`--no-centroid`. A unit of an unknown kind or below the 1 um capm minimum, and a count of 0, are
refused too. The guide *MIM capacitor array* under `doc/` describes the placement and routing.

## Guard-ring rule

Every transistor of a matched tile must lie inside a closed guard ring of its kind: a pfet inside
an n+ tap ring in nwell, an nfet inside a p+ tap ring outside nwell. You check tiles with

    bhiquad check ring build/tiles/mirror_pfet.gds build/tiles/mirror_nfet.gds

or with `make check-ring`, which builds and checks the tiles named in `RING_TILES` of the Makefile
and runs in CI after `make gds`. Each file gives one line, such as
`ring: mirror_nfet: 10 devices inside p+ rings`, or the first device outside with its gate's box in
um. The command exits with 0 when every file passes, 1 when a tile fails and 2 when a file is
missing or can't be read. A file without a transistor, or with other than one top cell, fails. The
document *Guard-ring rule* describes how devices and rings are found and what the rule leaves out.

## Transconductor bank

    bhiquad build mo-ota --outputs +2,-2 --ib 20n

writes mo_ota.gds, mo_ota.spice and mo_ota.lef: a bank of nfet pairs whose drains reach the
outputs through nfet cascodes, with cascoded pfet loads of half the tail, every tail a cascoded 1:2
copy of one shared nfet diode fed by `ib`. Each output's gm is ib/(2 n Ut). `--outputs` gives the
counts of non-inverting and inverting outputs (`+1`, `+1,-2`, `+3,-0`), at most six of each sense. A
drain that no output uses goes to `vcm`, which is a port only when the two counts differ. The ports
are `vdd vss vcm vcn vcp vct ib inp inn outp1.. outn1..` (without `vcm` for `+2,-2`), where `vcn`,
`vcp` and `vct` are the gate biases of the output, load and tail cascodes. It is assembled only from the project's tiles (array, pair), stacked with a
routing channel beside them. From Python, `bhiquad.circuits.mo_ota(outputs="+2,-2", ib="20n")`.

## DC servo

    bhiquad build servo --cs 600p --ib 1.7n

writes servo.spice, the biquad's DC servo as one subcircuit of kit devices (no layout yet). It
senses node 3 against `vcm` and drives node 3 through an output pair from its capacitor node `vs`
(go = 1.1 g, limit 1.1 ibias) and a proportional pair (gp = g/29), where an integral stage puts
2/29 g times V3 onto `vs`. The capacitor is nfet gate capacitance, `--cs` of it at the least
density over the corners, and a clamp holds `vs` within about 80 to 110 mV of `vcm` at the low end
of the sweep. The ports are `vdd vss vcm n3 ib ibo vct vs`, where `ib` and `ibo` each take ibias and
`vct` is the gate line of the tail cascodes. `--ib` is the lowest ibias the servo must work at; the
command refuses one at which a device would carry less than ten times its off-current. The design
and its figures are in the guide *DC servo building blocks* under `doc/`.

## Sizing the biquad

    bhiquad build biquad --f0 5k --c 5p --qbias 20n --inputs 3 --dry-run

prints the biases, the device sizes and the checks of the sizing module for the biquad, from
ngspice operating points of the kit's models. At the demo point it gives ibias of 10.4 nA and Q of
about 1.98. The biquad's layout is not built yet, so the command needs `--dry-run`. When a check
fails, the command prints the whole sizing first and then exits with 2, naming that check. At the
demo point the area check fails today: the estimate from the planned tiles of the biquad's floorplan,
with the servo counted as drawn, is 455,381 um2 against the 50,000 um2 row, which stays open in
`signoff/pending`. The guide
*Sizing the biquad* under `doc/` lists what it computes and checks.

## Packages

klayout and pytest come from PyPI, and setuptools from PyPI builds the package.
