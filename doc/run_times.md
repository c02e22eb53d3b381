# Sign-off run times

Wall time of a whole `signoff run` per configuration, on two cores (`taskset -c 0,1`) of this
machine. Renew a row whenever a bench or a cell of its configuration changes.

| configuration | cells | benches | wall time (s) | run |
|---|---|---|---|---|
| `signoff/tiles.toml` | `mirror_pfet`, `mirror_nfet`, `pair_nfet`, `pair_pfet`, `caps_8p8` | `mirror`, `caps_ratio` (3 corners), `pair` (3 corners and 200 mismatch samples at tt) | 57 | the clean-clone `.ci/run` on two cores, between its step stamps |
| `signoff/mo_ota.toml` | `mo_ota` | `dc` with its post script (5 corners at 3 biases and 3 temperatures, and 40 mismatch samples at tt) | 291 | the same run |
| `signoff/biquad.toml` | `biquad`, no netlist or layout yet | none yet | 1 | the same run |

The transconductor bank's time goes almost wholly to its 85 runs of the deck and their post script,
which runs the sizing's operating point for the prediction. At sf and 85 C the fine sweep of the
deck falls back to gmin stepping at most points, about a minute a run.

The whole clean-clone `.ci/run` took 664 s on commit "Sizing on the study's new servo point; the
bank's leak row held 30 times under gp = g/32; design review rows P1, P2, P9, P10; pending rows
narrowed to what is open", with an empty HOME and `taskset -c 0,1`. Of that, the tests took 175 s,
the sizing dry run 4 s and the behavioural study 121 s.

## Transients of the servo

The behavioural study times its start-up and DC step benches at its chosen servo point (*Behavioural
study of the biquad*, Misses and run time). At 5 kHz, Q = 2, on one ngspice thread, one start from a
rail took 0.19 to 0.42 s and one DC step of 0.2 ibias 0.14 to 0.29 s. Both run 400 periods of f0,
because the clamped servo returns within 100 periods. At the earlier point a start took 0.48 to 0.62 s
of simulated time to return and the benches ran 8000 periods. The transistor servo's start-up and
step benches are not written, so their times are not known.
