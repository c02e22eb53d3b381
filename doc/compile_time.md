# Mirror compile time

The mirror of the reference command takes about 10 ms to plan, draw and write as GDS, SPICE
and LEF. The goal is under 1 s. The reference command is:

    bhiquad tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell

## Measuring it

From the repository root, run:

    python3 benchmarks/compile_time.py

The script builds that mirror 20 times in one Python process. Each build goes into a fresh
temporary folder. It prints the time of every build, then the median and the worst. It exits
with status 1 if the worst build takes 1 s or more. The time counts the kit check, the plan,
the drawing and the three files. It leaves out the import of bhiquad and klayout, which the
script prints on its own line. CI does not run it.

## Results

These figures come from `python3 benchmarks/compile_time.py` on a machine with 8 cores (`nproc`),
Python 3.11.7 and klayout 0.30.12. Other jobs were running on the machine at the same time.

| Quantity                      | Time (s) |
|-------------------------------|----------|
| Import of bhiquad and klayout | 0.142    |
| Median of 20 builds           | 0.0096   |
| Worst of 20 builds            | 0.0115   |

Note that a run of the command also pays for the start of Python and the import. The reference
command, run as

    time python3 -m bhiquad.cli tile mirror --dev pfet_01v8_lvt --w 2 --l 2 --ratio 1:1:1:1 --dummies 1 --ring nwell --out /tmp/ct

on the same machine, took 0.385 s of wall time.
