# Sign-off run times

Wall time of a whole `signoff run` per configuration, on two cores (`taskset -c 0,1`) of this
machine. Renew a row whenever a bench or a cell of its configuration changes.

| configuration | cells | benches | wall time (s) | run |
|---|---|---|---|---|
| `signoff/tiles.toml` | `mirror_pfet`, `mirror_nfet`, `pair_nfet`, `pair_pfet`, `caps_8p8` | `mirror`, `caps_ratio` (3 corners), `pair` (3 corners and 200 mismatch samples at tt) | 57 | the clean-clone `.ci/run` on two cores, between its step stamps |
| `signoff/mo_ota.toml` | `mo_ota` | `dc` with its post script (5 corners at 3 biases and 3 temperatures, and 40 mismatch samples at tt) | 291 | the same run |
| `signoff/biquad.toml` | `biquad` (no netlist or layout yet), `servo` (schematic) | `servo_gain` and `servo_hold` (5 corners, 3 temperatures, 2 biases) | 707 | `taskset -c 6,7 signoff run signoff/biquad.toml` alone, the spec check's own time (the whole command took 11.8 minutes) |

The transconductor bank's time goes almost wholly to its 85 runs of the deck and their post script,
which runs the sizing's operating point for the prediction. At sf and 85 C the fine sweep of the
deck falls back to gmin stepping at most points, about a minute a run.

The servo's benches take 10 to 30 s a run. Under the sign-off's compatibility mode every point of
a DC sweep through the servo starts gmin stepping afresh, about 3 s a point, so the benches read
their figures from a handful of operating points. The first form of the gain deck, with sweeps of
200 points, took 6 to 8 minutes a run.

The whole clean-clone `.ci/run` took 664 s on commit "Sizing on the study's new servo point; the
bank's leak row held 30 times under gp = g/32; design review rows P1, P2, P9, P10; pending rows
narrowed to what is open", with an empty HOME and `taskset -c 0,1`. Of that, the tests took 175 s,
the sizing dry run 4 s and the behavioural study 121 s.

## Transients of the servo

The behavioural study times its start-up and DC step benches at its chosen servo point (*Behavioural
study of the biquad*, Misses and run time). At 5 kHz, Q = 2, on one ngspice thread, one start from a
rail took 0.19 to 0.42 s and one DC step of 0.2 ibias 0.14 to 0.29 s. Both run 400 periods of f0,
because the clamped servo returns within 100 periods. At the earlier point a start took 0.48 to 0.62 s
of simulated time to return and the benches ran 8000 periods. At the drawn point (Cs = 600 pF,
go = 1.1 g) the study's start-up deck (two starts) took 0.65 s and 0.33 s and its step deck (five
steps) 1.28 s and 0.63 s in two runs of `make study`.

The transistor servo on 5 pF (*Servo loop on node 3*, `benches/servo_loop.py`, tt, one ngspice
thread pinned to one core) returns from its start in 45 to 77 ms and from a DC step of 0.4 ibias
in 42 ms at 5 kHz. The transient of two starts and one step took 269 s of wall time with the clamp
and 138 s without it, and 236 to 345 s at 1.7 nA. Start-up and step benches at 15 conditions would
take about 38 minutes on two cores, so they are not under sign-off.
