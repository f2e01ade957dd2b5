# impulse-ledger

    make characterise   # characterise the library (installs tcllib, tcllib-critcl, python3-matplotlib if missing)
    make test           # run the tests; ends with `N passed, N failed`

A Tcl characteriser for the IHP SG13G2 open kit's standard cells: ngspice decks written from
templates, the SPICE power meter for every power number, Liberty written from the project's
own runs, and a ring-oscillator correlation bench.

## Set-up
Both commands first run `scripts/setup.sh`, which installs from Debian what is missing
(`tcllib` for sha256, `tcllib-critcl` for its C hash, `python3-matplotlib` for report plots) and checks the machine's own tools:
ngspice 45, OpenSTA (`sta`), Yosys and the kit in `$PDK_ROOT/ihp-sg13g2` (PDK_ROOT defaults to
/opt/pdk; PDK is set to ihp-sg13g2 by the Makefile, since the kit's .spiceinit needs it).

## What `make characterise` does
For each cell (default: every description in `cells/`, all 84 of the kit's: 66 derived from the
netlist, 16 sequential and 2 passive (antenna diode, bus keeper) described by hand;
`liberty/tt/` holds all 84) at the
tt corner (mos_tt, 1.2 V, 25 C, read from the kit's typ_1p20V_25C header; `CORNER=` another):
- one ngspice session per arc, direction and load: models and cell netlists loaded once, the
  seven slews run with `alter`, `tran`, `meas`, results printed as `RESULT name value`
  (`templates/arc_session.sp`, `lib/impulse/characterise.tcl`);
- sessions run in a pool of `-j` ngspice processes (default: the number of cores; `make
  characterise J=4`), each with one OpenMP thread, with a results cache keyed on SHA-256 of
  the deck, the kit's model files, the cell netlist, the ngspice version line and the ngspice
  binary's own SHA-256 (`work/cache`; a deck of a cell with diodes loads `cornerDIO.lib`'s
  section beside the MOS one and carries the SHA-256 of that file and the files it
  includes); each entry carries a checksum of its content, and a damaged entry is re-run
  with a one-line note; jobs of one run with the same deck run once;
- every result is checked before it is accepted or cached (`impulse::run::check_ranges`: plain
  finite numbers, no name printed twice, delays and transitions positive and inside the
  session's window, energies within 10 pJ, pin capacitances within 0.01 fF .. 1 pF); a session
  running past 120 s + 100 s per point is killed with every process it started and reported
  with its deck (`impulse::engine::LIMIT_BASE`, `LIMIT_PER_POINT`);
- one Liberty file per cell in `liberty/tt/` (committed samples), merged into
  `build/tt/impulse_tt.lib` and checked in OpenSTA (no warning allowed) and Yosys.

Method: input edges are linear ramps (0-100% = slew/0.6); delay 50%-50%, transition 20-80%;
before the measured edge, `pre` events of the cell description put the cell in a known state;
every point checks that the output was settled before the edge and switched after it. An arc
without `when` takes the worst case over the states of the pins it does not name: the reset
and set arcs of the flops run with CLK low and CLK high (`also` in the cell description) and
keep, point by point, the largest delay, transition and energy of the two. Grid: the kit's
7x7 (slews from its header, loads from the cell's own tables where the kit scales them with
drive strength, as for dfrbp_2) plus a 57.6 ps slew and two light loads (4 and 10 fF on the 1x
axis), so 8x9 tables in templates of our own (`impulse::char::delay_grid`); constraints on the
kit's 4x4 plus 100 and 250 ps on each axis (`impulse::constraint::grid`), then every grid
cell's centre is searched and, where interpolation misses it by more than the direct checks'
bar, the table gets its own finer axes (`impulse::constraint::refine_axes`; `fit` takes
refinements back, least needed first, where a file would reach 50 KB; before that such a file
is indented one space a level instead of two, then its leakage states that differ in one pin
merge where each stays within the 1% power bound of the value written). Pin capacitance, as
liberty/tt ships it, is the charge the pin's source delivers from the start of its ramp to 1 ns
after its end, divided by VDD, per direction (right for power; `impulse::char::TIMING_CAPS 0`).
The timing capacitance of issue 22 is built and measured but not written by `characterise`
yet: with it gcd's worst setup path reads -0.53% against ngspice, but the ring bench's period
-9.8%, because our arcs are measured with linear-ramp inputs and run 7-14% fast for a
gate-driven edge, which the charge capacitance offsets (UNMET.md). The timing capacitance of an
input is transition-matched (`lib/impulse/captime.tcl`): a kit inv_1 drives a
net with a companion capacitor and either the pin (one instance per state of the cell's other
inputs) or a ladder of plain capacitors, all in one transient; the pin's value is the
capacitor that gives the net the same 20-80% transition. `rise/fall_capacitance` is the mean
over the states, `rise/fall_capacitance_range` their smallest and largest (OpenSTA: largest on
max paths, smallest on min paths). The whole charge the pin's source delivers (ramp start to
1 ns after, per volt: the previous method, right for power) stays in the file as
`charge_capacitance`, and the part of it beyond the timing capacitance goes into the pin's
rise_power, so OpenSTA's power still books the whole charge (`reports/captime.md`,
`tclsh bench/captime.tcl`). To write it into a library folder, nothing else moving:
`tclsh bin/impulse capacitance -corner CORNER -j N -o DIR` (two sessions per input pin).
Inout pins and quasi-static ones (impulse::passive) keep their charge capacitance alone.

Combinational cells are derived, not described by hand (`impulse derive CELL ...`,
`lib/impulse/derive.tcl`, writes `cells/<cell>.tcl` with a header saying so): a port on gates
only is an input, any other an output; the function comes from a DC solve of every input
vector in one session on two instances whose outputs carry 10 Mohm bleeders to VSS and VDD (a
driven output ignores them, a high-impedance one follows each: three-state cells get
`three_state`); arcs come from the Boolean difference: the arc without `when` runs every
sensitising vector (`also`) and keeps the worst point by point; a `when` arc per cube of a
disjoint cover of one sense's vectors is written where the arc is non_unate, or where it
differs from the arc without `when` by more than 5% at some grid point (least different left
out first if a file would pass 50 KB; the rule is in each file's comment). Three-state
enable arcs are measured as any arc with the output held at the opposite rail by 100 kOhm;
disable arcs as the driver's own current (through a 0 V source) falling to a tenth, with a
10 kOhm pull, at the idle load, written for every load; neither carries internal power.
Tie cells have a function and leakage, decaps and fillers `is_decap_cell`/`is_filler_cell`
(and `dont_touch`/`dont_use` as the kit marks them). Sequential cells keep hand-written
descriptions.
Two cells have pins that are not gates, described by hand (`lib/impulse/passive.tcl`):
sg13g2_antennanp (A on an n+/substrate and a p+/n-well diode: `antenna_diode_type :
power_and_ground`, A's `antenna_diode_related_power_pins`/`_ground_pins`) and sg13g2_sighold
(SH `inout` with `driver_type : bus_hold`, a weak inverter loop holding SH). Their leakage is
one operating point per state, the power every source puts into the cell (pin sources
included: at A = 1 the n-diode's reverse current comes from A's driver), with gmin 1e-21
(ngspice's default 1e-12 S across each diode junction was all of antennanp's A = 0 figure).
antennanp's pin capacitance is C(V) from `ac` integrated over 0..VDD / VDD: the kit's
dantenna model stops every transient (transit time 700 ns on a soft breakdown behind its
series resistance, `tclsh bench/passive.tcl`, reports/passive.md; where a transient runs the
two methods agree within 0.35%, or 3.3% with only the n-diode's series resistance removed, its
transit-time charge left in); its pin power is the energy VDD's source gives per A edge, VDD
x the transcapacitance into VDD integrated over the swing (the p-diode's charge: -1.61 fJ as A
rises, +1.61 fJ as it falls, at every slew). sighold's SH capacitance is the transient charge
(it includes the fight with the weak pair) and its pin power VDD's energy per SH edge. Its
Verilog model is a pull-strength buffer of SH, checked in Icarus to hold SH after every release.

## Corners
Corners are the kit's shipped Liberty files (`tt`, `ss`, `ff`, `tt_1p50V`, `ss_1p35V`,
`ff_1p65V`: voltage and temperature from each header); the model section of each is measured
(`tclsh bench/corners.tcl`: inv_1 delay ratios to tt against the kit's, `reports/corners.md`)
and stored in `corners/sections.tcl`, with the corner's slowness beside it: the largest of the
eight inv_1 delay ratios to tt (ss 1.5735, ss_1p35V 1.1122; ff 0.7954, the 1.5 V corners
below 1 too). Every time window sized at tt (the settling after a measured edge, 1 ns + 25 kOhm
x load; the pre-event spacing; the fine-step comb; pin-power, capacitance and leakage event
spacing; the constraint search's relaxed skew and settling) and the three-state release pull
(10 kOhm) are multiplied by max(1, slowness) (`impulse::char::window_scale`): at ss the tt
windows left nor4_1/a221oi_1 rising into 108-300 fF short of 90% of VDD, and ebufn_2's driver
held its output at 75% of VDD against 10 kOhm (83% at tt), below the 80% its release
transition starts from. A faster corner keeps the tt windows. At tt the factor is 1 and every
deck renders byte for byte as before (`tclsh bench/decks.tcl -corner tt -o FILE`: 8,445 decks
of the 80 cells, the same SHA-256 before and after). `CORNER=all` runs every corner (tt, ss,
ff, then the 1.5 V family) for `make characterise`, `merge`, `lint-liberty`, `check`
(`reports/accuracy-CORNER.md` off tt) and `bench` (the ring at the corner's section,
temperature and VDD: `reports/ring-bench-CORNER.md`). `make ci`'s landing check also
characterises inv_1 and dfrbp_1 at ss afresh with the same bars (tests/landing.test,
landing-5.*). Committed so far: `liberty/ss/` 73 of the 80 cells (`reports/accuracy-ss.md`,
`reports/ring-bench-ss.md`), `liberty/ff/` 45; UNMET.md says what is missing and why.

## Clusters (Slurm)
One line: `make characterise EXECUTOR=slurm` (or `bin/impulse characterise -executor slurm ...`)
from a login node of the cluster, in a checkout whose `work/` folder (or `IMPULSE_WORK`) is on a
file system the nodes share. Every session then goes to Slurm instead of the local pool: one
sbatch job array per batch (up to 1000 tasks), one task per session, one CPU each, `--time` the
session's limit; `J=N` caps how many run at once (`--array=...%N`), without it Slurm decides.
Extra sbatch options (partition, account) go in `IMPULSE_SLURM_OPTS`. Each task runs
`ngspice -b deck.sp` in the session's own job folder (`templates/slurm_task.sh`); what it
printed is read back through the same checks and cache as a local session
(`lib/impulse/slurm.tcl`). A task that Slurm cancels, times out or loses, or that ran an ngspice
binary other than the one of the cache key, fails with one line naming its deck and is never
cached; a re-run finds everything else in the cache and resubmits only what is missing.
Progress lines are the local pool's, with `queued` and `running` lines per session as well.

What the nodes need: ngspice 45 on PATH (the same binary as the submitting host: its SHA-256 is
part of the cache key and each task checks it), the kit at the same `$PDK_ROOT`, and the shared
work folder at the same path. The submitting host needs the same plus Slurm's client commands.

Sessions as job arrays, not one srun per session (`tclsh bench/slurm.tcl`, a one-node cluster
on this machine, sg13g2_inv_1's 20 sessions two at a time, load average ~16): local pool 7.0 s,
job array 12.4 s (+0.54 s per session: Slurm starts batch tasks on its one-second scheduling
tick), srun per session 7.8 s (+0.08 s). srun is cheaper on one idle node; arrays are kept for
clusters, the case this is for: one submission per batch instead of one job per session (sites
cap submitted jobs and submission rates), no srun process per running session on the login
node, and Slurm's `--time` counts run time, not queue time. With free CPUs an array of 20 empty
tasks ends 2.5 s after sbatch. `make test` installs slurm-wlm and munge from Debian
(`scripts/slurm-install.sh`); `tests/slurm.test` starts its own one-node cluster
(`scripts/slurm-local.sh start|stop DIR`), runs inv_1 and one flop arc through it (Liberty
byte-identical to the local pool's), cancels a task mid-run and stops the daemons.

## Layout
- `lib/impulse/` the Tcl package, one namespace per concern (`util`, `cmd`, `kit`, `run`, `engine`, `char`, `cell`, `liberty`, `meter`, `power`, `compare`, `constraint`, `conreport`, `detect`, `bench`, `silicon`, `derive`, `passive`)
- `cells/` one description per cell (pins, state, arcs with their stimuli), checked against the kit netlist; combinational ones generated by `impulse derive`
- `corners/sections.tcl` the measured model section of each corner (`bench/corners.tcl`)
- `bench/` benchmark and study scripts that print figures (not tests); `tclsh bench/decks.tcl -corner C -o FILE` renders every first-pass deck without running it (compare two versions of the code); `tclsh bench/constraints.tcl -j 3` writes `reports/constraints.md` (constraint criterion, near-zero bounds, direct off-grid searches, kit comparison)
- `bin/impulse` the command line, the one way in for every make target: one spec per command (`impulse::cmd::define NAME SYNOPSIS HELP BODY`, `lib/impulse/cmd.tcl`), from which `tclsh bin/impulse help`, `help CMD` and the argument check come; a missing option value, an unknown option or a missing argument is a numbered one-line error
- `scripts/` the longer command bodies bin/impulse sources (`check.tcl`, `bench.tcl`, `views.tcl`, `power_report.tcl`, `power_refresh.tcl`; none parses arguments), the OpenSTA/Yosys scripts the package runs, `setup.sh` and the Slurm helpers
- `docs/errors.md` every error number (`IMPULSE-nnnn`: each error is one line starting with it) with its cause and fix; `tests/cmd.test` checks every number used is listed and every one listed is used
- `templates/` SPICE deck templates with `{{NAME}}` placeholders
- `verilog/` one Verilog model per cell, written from `cells/` by `make verilog` (gate primitives, a UDP per state group, specify paths per Liberty arc, timing checks per constraint group), each proved equal to its Liberty cell in Yosys (`lib/impulse/verilog.tcl`)
- `tests/` tcltest suites (`tests/all.tcl`; ids name what they test; `tests/helpers.tcl`: the `numbers` matchers, relative tolerance with an absolute floor), `tests/cases/` inputs we wrote (`tests/cases/golden/`: the Liberty writer's golden files, rewritten on purpose only by `tclsh tests/cases/golden/write.tcl`, diffed by `tests/golden.test`), `tests/fixtures/` inputs from elsewhere
- `reports/` short reports written by make targets
- `work/` (ignored) decks, logs, caches

## Targets
Every target's Tcl runs as `tclsh bin/impulse COMMAND ...` (`make test`: `impulse test`, which
runs `tests/all.tcl` with its `-file`/`-match`); `tclsh bin/impulse help` lists the commands.
- `make characterise` (main job), `make test`, `make ci` (the landing check: `make test` with
  `IMPULSE_LANDING=1`, which also characterises a cell sample afresh and checks it)
- `make merge`, `make lint-liberty` (`impulse merge`, `impulse lint-liberty`): merge `liberty/<corner>/*.lib` and check it in OpenSTA and Yosys
- `make check` (`impulse check`): accuracy against the kit's tables and against direct off-grid runs -> `reports/accuracy.md` (`CORNER=ss`: `reports/accuracy-ss.md`)
- `make bench` (`impulse bench`): the ring-oscillator correlation bench -> `reports/ring-bench.md` (`CORNER=ss`: `reports/ring-bench-ss.md`)
- `tclsh bench/events.tcl -j 3`: every edge kind of the sequential cells metered against the energy the tables book (per edge and per cycle) -> `reports/events.md`
- `tclsh bench/sta_when.tcl`: how OpenSTA's report_power reads a pin held by set_case_analysis, set_logic_one, a tie or set_power_activity in a `when` (a held pin reads the default input duty, 0.5, unless its activity is set) -> `reports/sta-when.md`
- `tclsh bench/gcd.tcl` (after `make merge`): gcd synthesized onto our library and the kit's, cell mix, area, worst paths -> `reports/gcd.md`
- `tclsh bench/paths.tcl -j 2` (after `make merge`): gcd's worst setup and hold paths in OpenSTA, each simulated in ngspice with every fanout pin of every path net a real kit cell (other inputs sensitising, then holding), arrival per stage and end to end, and each stage alone on a ramp of its path input's transition -> `reports/paths.md`
- `tclsh bin/impulse capacitance ?-corner C? ?-j N? ?CELL ...?`: re-measure only the pin capacitance of a library folder (the timing capacitance, its ranges, the charge booked as pin power; nothing else moves), for any corner
- `tclsh bench/captime.tcl`: the timing capacitance's method and spread per pin (states, conditions, delay- vs transition-matched, the charge, the kit's for comparison) -> `reports/captime.md`
- `make meter-report`: the power meter on the notes' two examples -> `reports/power-meter.md`
- `tclsh bin/impulse power-report -j 3`: every power table against the kit's, the window phase, the step error and the divider's energy balance -> `reports/power.md`; `tclsh bin/impulse power-refresh CELL ...`: re-characterise cells keeping their constraint groups
- `tclsh bench/passive.tcl`: the antenna diode's transient stop measured (which diode, which model parameter), transient against quasi-static capacitance, op leakage against gmin -> `reports/passive.md`
- `make verilog`: write `verilog/<cell>.v` and prove each equal to `liberty/tt/<cell>.lib` (Yosys sat; sequential cells over every single-input-change sequence of 2n+4 steps)
- `make views`: models proved, SDF written by OpenSTA from our Liberty and read back (every cell, the ring bench, gcd), the ring in Icarus with our models and SDF against OpenSTA and ngspice -> `reports/views.md`
- `make release VERSION=x.y`: refused while `UNMET.md` (the figures not met yet: figure, bar,
  measured, cause, command; printed at the end of every `.ci/run`) holds a row; otherwise writes
  the release notes (cells, arcs, corners, formats, measured errors from `reports/`) into
  `CHANGELOG.md`, commits them and tags `vX.Y`
- `make reference`: copy the seed documents from `../shared/reference` into `docs/reference` (ignored)
