# Sign-off run times

Wall time of a whole `signoff run` per configuration, on two cores (`taskset -c 0,1`) of this
machine. Renew a row whenever a bench or a cell of its configuration changes.

| configuration | cells | benches | wall time (s) | run |
|---|---|---|---|---|
| `signoff/tiles.toml` | `mirror_pfet`, `mirror_nfet`, `pair_nfet`, `pair_pfet`, `caps_8p8` | `mirror`, `caps_ratio` (3 corners), `pair` (3 corners and 200 mismatch samples at tt) | 45.0 | `taskset -c 0,1 signoff run signoff/tiles.toml` |
| `signoff/mo_ota.toml` | `mo_ota` | `dc` with its post script (5 corners at 3 biases and 3 temperatures, and 40 mismatch samples at tt) | 287 | the clean-clone `.ci/run` on two cores (`taskset -c 2,3`), between its step stamps |

The mirror tiles alone took 4.9 s before the pair and the array were added. The pair's 200 mismatch
samples take most of the present time.

The transconductor bank's time goes almost wholly to its 85 runs of the deck, about 2.5 s each,
and their post script, about 0.5 s each, which runs the sizing's operating point for the
prediction. The mo_ota row is from the clean-clone CI run after VCM went to 0.7 V; an earlier run at 0.6 V took
199.3 s with `taskset -c 0,1`. The whole clean-clone `.ci/run` took 557 s, of which the tests took
96 s and the behavioural study 114 s.
