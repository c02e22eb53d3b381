# Mirror copy gain by hand

The mirror tiles `mirror_pfet` and `mirror_nfet` are 1:1:1:1 mirrors in which every device is two
units of W = 1 um, L = 2 um in parallel. At 5 nA every device is in weak inversion. The sign-off bench
(`benches/mirror_copy.sp`) holds each output at VDD/2 = 0.6 V while the diode's drain sits at its own
|Vgs| of about 0.28 to 0.31 V, and DIBL makes the outputs carry more than the input. The hand
calculation below predicts that copy error from one transistor's characteristic, so that you can
check the bench figure against a model that does not simulate the mirror.

## Method

In weak inversion the drain current of each device is

    I = I0 exp((Vgs + sigma Vds) / (n Ut)) (1 - exp(-Vds / Ut))

with sigma the DIBL coefficient. The diode and its copies share Vgs, so the copy error of an output is

    error = exp(sigma (Vout - Vdiode) / (n Ut)) (1 - exp(-Vout / Ut)) / (1 - exp(-Vdiode / Ut)) - 1

`benches/mirror_hand.py` obtains the two inputs of that formula and the bench figure from two ngspice
runs at tt, 27 C and VDD = 1.2 V:

1. The sign-off bench is run on the schematic views (`views/mirror_pfet.spice`,
   `views/mirror_nfet.spice`). It gives the copy error of every output and the diode's |Vds|.
2. One drawn unit (W = 1 um, L = 2 um) of each polarity is held at the diode's |Vgs| while |Vds| is swept in
   30 steps from the diode's |Vds| to 0.6 V. The term in (1 - exp(-Vds / Ut)) is removed from ln Id,
   and sigma / (n Ut) is the least-squares slope of the rest against |Vds|.

The prediction must have the same sign as the simulated copy error of every output and lie within
10 % of it (relative). The script exits with 1 if any output misses that and with 2 if a run fails or
its output cannot be read.

## Results

The figures below are from `python3 benches/mirror_hand.py` (tt, 27 C). The three outputs of each
tile give the same simulated copy error.

| Tile | Diode abs Vds (V) | sigma / (n Ut) (1/V) | Predicted (%) | Simulated (%) | Difference (% of simulated) |
|---|---|---|---|---|---|
| `mirror_pfet` | 0.2762 | 0.3001 | 10.21 | 10.29 | -0.77 |
| `mirror_nfet` | 0.3096 | 0.3894 | 11.97 | 11.99 | -0.17 |

The single device must be the drawn unit. The kit's models depend on width, so a 2 um device is not
the same transistor as two 1 um units in parallel. An earlier version of this script swept a 2 um
device; its smaller DIBL slope predicted 8.9 % (pfet) and 9.3 % (nfet).

## Running the check

    python3 benches/mirror_hand.py
    python3 -m pytest tests/test_mirror_hand.py

The script needs `ngspice` on your `PATH` and `$PDK_ROOT` holding `sky130A`. It runs in a temporary
folder with one ngspice thread per run and takes about 15 s.
