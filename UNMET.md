# Unmet figures

Every figure the project does not meet yet, one row each: the figure, its bar, the value last
measured, the measured cause, and the command that measures it. Nothing is skipped instead:
no knownBug, no skipped test. CI prints this file at the end of every run (`.ci/run`), and
`make release` refuses while a row is left. A row goes when its command meets the bar.

| figure | bar | measured | cause | command |
|---|---|---|---|---|
| ring bench: ring supply power, OpenSTA vs ngspice | within 0.30% (STA period error 0.28% + ngspice power spread 0.016%) | +0.72% (163.50 vs 162.34 uW) | the bound carries no allowance for the internal_power tables' own error (1% of an entry, reports/power.md), so it measures the tables: a 0.3% bar against tables bounded at 1% | `make bench` (reports/ring-bench.md) |
| ring bench: divider supply power, OpenSTA vs ngspice | within 0.30% (same bound) | -1.07% (148.21 vs 149.81 uW) | as above: the bound leaves out the tables' own error (1% of an entry); the dfrbp_1 divide-by-two energy balance closes to +0.67%/+0.59% (reports/power.md) | `make bench` (reports/ring-bench.md) |
