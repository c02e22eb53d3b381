# Guard-ring rule

Every transistor of a matched tile must lie inside a closed guard ring of its own kind. The rule
reads one GDS file, takes its single top cell flat, finds every gate, decides whether it belongs to
a pfet or an nfet, and looks for a closed ring of that kind around it. It is the project's own rule,
next to the kit's DRC and LVS that `signoff` runs, and it is written in `bhiquad/rules/ring.py`.

## Running it

You check built tiles with

    bhiquad check ring build/tiles/mirror_pfet.gds build/tiles/pair_nfet.gds

or with `make check-ring`, which builds and checks every tile named in `RING_TILES` of the
Makefile. CI runs `make check-ring` right after `make gds` and stops when it fails. The command
prints one line per file and exits with the worst status of all files.

| exit | when |
|---|---|
| 0 | every file passes |
| 1 | a readable file fails the rule |
| 2 | a file is missing or can't be read, or no file is given |

From Python, `bhiquad.rules.ring.check(path)` returns a result with `passed`, `tile`, `devices`,
`outside` (the failing gate's box in um) and `line()`. It raises `BadInput` for a file that is
missing or can't be read.

## How a device is judged

A gate is a merged polygon of poly AND diff, and its kind follows from the diffusion it sits in.

| kind | diffusion of the gate | ring |
|---|---|---|
| pfet | wholly inside nwell and wholly under psdm | tap AND nsdm, inside nwell (n+) |
| nfet | clear of nwell and wholly under nsdm | tap AND psdm, outside nwell (p+) |

The ring layers are merged, and a merged polygon with a hole is a closed ring. A device passes when
its gate lies wholly inside one hole of a ring of its kind. A gate whose edge touches the hole's
edge from inside counts as inside, and a gate that reaches one database unit over it does not. A
ring cut on one side, even by a slit of one database unit, has no hole, so every gate inside it
fails. The GDS layer numbers come from the project's layer table in `bhiquad/pdk/sky130.py`.

Gates are judged in the order of their lower-left corner (leftmost first, then lowest), and the
first one that fails is reported. The order does not depend on how the shapes were drawn.

## Results

| line | result |
|---|---|
| `ring: mirror_nfet: 10 devices inside p+ rings` | pass |
| `ring: mirror_nfet: device at (x0, y0, x1, y1) um is outside every closed p+ ring` | fail, with the gate's box |
| `ring: TILE: device at (...) um is neither a pfet (...) nor an nfet (...)` | fail, the gate is of no kind |
| `ring: TILE: no transistor to check` | fail |
| `ring: FILE.gds: 2 top cells (a, b), expected exactly one` | fail, also for a file with no cell |
| `bhiquad: error: FILE.gds: no such file` (on stderr) | bad input, exit 2 |

A failing line ends with a note in parentheses when the rule can tell why the gate is outside:

| note | meaning |
|---|---|
| `(it crosses the edge of a closed p+ ring)` | the gate overlaps a ring's tap |
| `(it lies in a closed n+ ring)` | the gate is inside a ring of the other kind |
| `(every n+ tap of the tile lies outside nwell)` | the taps of that implant are all on the wrong side of the well, such as an n+ ring drawn without nwell around a pfet |
| `(the tile has no p+ tap)` | no tap of that kind at all |
| `(no p+ tap of the tile closes a ring)` | the ring is open, for example cut on one side |

## Planted fault

The fault `ring_removed` of the tiles configuration applies `tests/faults/ring_removed.patch` to a
copy of the project. The patch makes `guard_ring` return before it draws anything for the cell
`mirror_nfet`, so that tile keeps its outline but loses its ring, and `make check-ring` then prints
`is outside every closed p+ ring (the tile has no p+ tap)` and exits with 1. The test suite plants
the same patch in a copy of the package and checks both the patched and the clean copy.

## What the rule does not check

- The ring's contacts, li and met1, and its tie to vdd or vss. A ring of tap and implant alone
  passes.
- Widths, spacings and enclosures. A ring one database unit wide is closed, and the distance from
  the devices to the ring is not measured. These are left to DRC.
- Whether the nwell of a pfet and the nwell of its ring are one well. The rule only asks that
  both lie in nwell.
- The device itself beyond its well and implant (lvtn, W, L, the model). That is LVS's work.
- Layers other than the drawing layers named above. Shapes on other datatypes are not read.
- Gates that touch are merged, so two such gates count as one device.
- KLayout's reader warnings are printed but do not fail a file. Only a read error does.

On a block rather than a tile, the rule still runs, and it then judges every transistor of the
block flat.

## What was run

`make check-ring` was run on `mirror_pfet`, `mirror_nfet`, `pair_nfet` and `pair_pfet`, and all
four pass (10, 10, 24 and 24 devices). `signoff run signoff/tiles.toml --only faults` planted
`ring_removed` and saw it caught (the command failed and printed the text above), after the same
command had passed on a clean copy. The tests build both mirror tiles and cover a ring cut on each
side, a gate one database unit over, on and inside each edge of the hole, devices of the wrong kind
and of no kind, two failing devices in both drawing orders, missing and garbled files, an empty
cell, two top cells, the exit codes of the command and the planted fault. Small cells drawn in the
tests add a pfet in an n+ ring outside nwell, an nfet in a p+ ring inside nwell, and a pfet whose
ring lies half outside its well, which all fail, next to the same rings on the right side of the
well, which pass.
