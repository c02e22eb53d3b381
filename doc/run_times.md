# Sign-off run times

Wall time of a whole `signoff run` per configuration, on two cores (`taskset -c 0,1`) of this
machine. Renew a row whenever a bench or a cell of its configuration changes.

| configuration | cells | benches | wall time (s) | run |
|---|---|---|---|---|
| `signoff/tiles.toml` | `mirror_pfet`, `mirror_nfet` | `mirror` (3 corners) | 4.9 | `taskset -c 0,1 signoff run signoff/tiles.toml` |
