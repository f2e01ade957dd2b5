# impulse-ledger

    make characterise   # characterise the library (installs tcllib/python3-matplotlib if missing)
    make test           # run the tests; ends with `N passed, N failed`

A Tcl characteriser for the IHP SG13G2 open kit's standard cells: ngspice decks written from
templates, the SPICE power meter for every power number, Liberty written from the project's
own runs, and a ring-oscillator correlation bench.

## Set-up
Both commands first run `scripts/setup.sh`, which installs from Debian what is missing
(`tcllib` for sha256, `python3-matplotlib` for report plots) and checks the machine's own tools:
ngspice 45, OpenSTA (`sta`), Yosys and the kit in `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to
/opt/pdk; PDK is set to ihp-sg13g2 by the Makefile, since the kit's .spiceinit needs it).

## Layout
- `lib/impulse/` the Tcl package, one namespace per concern (`util`, `kit`, `run`, `meter`, ...)
- `bin/impulse` the command line
- `templates/` SPICE deck templates with `{{NAME}}` placeholders
- `tests/` tcltest suites (`tests/all.tcl`), `tests/cases/` inputs we wrote, `tests/fixtures/` inputs from elsewhere
- `reports/` short reports written by make targets
- `work/` (ignored) decks, logs, caches

## Targets
- `make meter-report`: the power meter on the notes' two examples -> `reports/power-meter.md`
- `make reference`: copy the seed documents from `../shared/reference` into `docs/reference` (ignored)
