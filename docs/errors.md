# Error numbers

Every error the project raises for a user is one line starting with its number, `IMPULSE-nnnn`
(`impulse::util::fail NUM MSG`, lib/impulse/util.tcl); bin/impulse prints it as
`impulse: IMPULSE-nnnn <file or deck>: <what was wrong>` and exits 1. Where an error is passed
on with its deck put in front (a session's check, the pool's first failed job), it keeps the
number of the inner error. The message names the file, deck or field; this list says what
usually causes each and what to do. A number is never reused for another error;
`tests/cmd.test` checks that every number used in lib/, bin/, scripts/ and bench/ is listed
here and that every number listed is used.

Blocks: 00xx command line and make targets, 01xx files and tools, 02xx the kit, 03xx cell
descriptions, 04xx characterisation decks, 05xx sessions (pool, ngspice, Slurm), 06xx power,
07xx constraints, 08xx Liberty, 09xx comparison and faults, 10xx derivation, 11xx ring bench
and silicon data, 12xx Verilog views, 13xx releases, 14xx bench/ study scripts.

| number | error | cause | fix |
|---|---|---|---|
| IMPULSE-0001 | unknown command 'X' | the first word is not a command of bin/impulse | `tclsh bin/impulse help` lists them |
| IMPULSE-0002 | CMD: unknown option -x | an option the command's synopsis does not have (also bench/ scripts' own options) | `tclsh bin/impulse help CMD`; options are spelled as in the synopsis |
| IMPULSE-0003 | CMD: option -x needs a value | the option was the last word, was empty, or was followed by another option of the command | give the value right after the option (`-o DIR`) |
| IMPULSE-0004 | CMD: no WORD given | a required positional argument is missing (e.g. `constraints` without a cell) | add it as the synopsis shows |
| IMPULSE-0005 | CMD: unexpected argument 'X' | more positional words than the command takes | remove it; options go before or after, spelled with `-` |
| IMPULSE-0010 | liberty/CORNER: no per-cell .lib files to merge | the corner has not been characterised | `make characterise CORNER=...` first |
| IMPULSE-0011 | LIB: not found (run make merge first) | the merged library under build/ is missing (lint-liberty, the ring bench, gcd) | `make merge` (with the same CORNER) |
| IMPULSE-0012 | meter checks failed: ... | a power-meter example missed its analytic value or its current integral | read reports/power-meter.md for the example and the figure missed; the meter template or the kit changed |
| IMPULSE-0013 | tests/all.tcl: cannot run | `impulse test` could not start the test runner (not its failures: those are its exit status) | run `tclsh tests/all.tcl` by hand to see why |
| IMPULSE-0020 | git ARGS: ... | a git command of `release` failed | run the git command by hand in the checkout and fix what it says |
| IMPULSE-0021 | VERSION must be MAJOR.MINOR | `make release` without `VERSION=x.y` or with another form | `make release VERSION=1.0` |
| IMPULSE-0022 | refused: UNMET.md holds N unmet figure(s) | a release needs every figure met | meet the figures (each row's command), then remove the rows |
| IMPULSE-0023 | refused: uncommitted changes | a release tags the committed tree only | commit or stash first |
| IMPULSE-0024 | refused: tag vX.Y exists | this version was released already | pick the next version |
| IMPULSE-0030 | check: no liberty/CORNER/*.lib to check | nothing characterised at the corner and no cell named | characterise first or name the cells |
| IMPULSE-0031 | scripts/histograms.py failed | python3 or matplotlib missing, or the error CSV unreadable | `make setup` installs python3-matplotlib; the message holds python's error |
| IMPULSE-0040 | reports/events.md: missing | the ring bench adds the tables' measured spread from the event bench | `tclsh bench/events.tcl -j 3` first |
| IMPULSE-0041 | DECK: ring/div meter W vs integral W (limit 1%) | the bench's power meter and the supply-current integral disagree | a time step too coarse for the meter, or a changed meter template: see reports/ring-bench.md |
| IMPULSE-0042 | reports/events.md: no per-cycle spread for CELL | the event bench did not cover a cell the bench maps | re-run `tclsh bench/events.tcl` with that cell |
| IMPULSE-0043 | STA misses 10% on: ... | OpenSTA's prediction on our library is off from ngspice by more than the bench's bar | a table error at the ring's slews and loads: see the report, then `make check` on the cells named |
| IMPULSE-0050 | LIB: no criterion comment on top | power-refresh keeps the file's first comment, which this file lacks | characterise the cell afresh (`bin/impulse characterise CELL`) instead |
| IMPULSE-0060 | verilog/: models out of date for ... | verilog/<cell>.v no longer what cells/ writes | `make verilog` |
| IMPULSE-0061 | outside the bars: ... | Icarus with our models and SDF misses OpenSTA or ngspice on the ring | see reports/views.md for the quantity and both values |
| IMPULSE-0101 | PATH: is a folder, expected a file | a folder where a file was named | name the file |
| IMPULSE-0102 | PATH: file not found or not readable | the file does not exist or its permissions forbid reading | check the path (relative paths are from the current folder) |
| IMPULSE-0103 | PATH: cannot read: ... | the file exists but reading it failed (I/O error, encoding) | the message holds the system's reason |
| IMPULSE-0104 | PATH: cannot write: ... | folder not writable or disk full while writing; the old file is kept, no temporary file left | free space or fix permissions, re-run |
| IMPULSE-0105 | DIR: output folder is a file | -o names an existing file | name a folder |
| IMPULSE-0106 | DIR: output folder not writable | read-only or full file system, checked before any session | pick another folder or free space |
| IMPULSE-0107 | TEMPLATE: template has no placeholder {{KEY}} | code fills a placeholder the template does not have (a typo, or a template edited) | keep templates/ and the filling code in step |
| IMPULSE-0108 | TEMPLATE: placeholder {{KEY}} left unfilled | the template has a placeholder the code did not fill | as IMPULSE-0107 |
| IMPULSE-0109 | DIR: cannot create work folder | IMPULSE_WORK (or work/) not writable | set IMPULSE_WORK to a writable folder |
| IMPULSE-0110 | sta (OpenSTA) not found on PATH | OpenSTA is needed for lint, the benches and the energy balance | install OpenSTA so that `sta` is on PATH |
| IMPULSE-0111 | yosys not found on PATH | Yosys is needed for mapping and model proofs | install Yosys |
| IMPULSE-0112 | iverilog/vvp (Icarus Verilog) not found on PATH | Icarus runs the views' simulations | install Icarus Verilog |
| IMPULSE-0113 | ngspice not found on PATH | every measurement runs ngspice 45 | install ngspice 45 so that `ngspice` is on PATH |
| IMPULSE-0201 | .../ihp-sg13g2: IHP SG13G2 kit not found | PDK_ROOT unset or pointing elsewhere | set PDK_ROOT to the folder holding ihp-sg13g2 (default /opt/pdk) |
| IMPULSE-0202 | PATH: cell netlist not found or not readable | the kit's sg13g2_stdcell.spice is missing | reinstall the kit |
| IMPULSE-0203 | PATH: no .LIB sections found | cornerMOSlv.lib is not the kit's model library | reinstall the kit |
| IMPULSE-0204 | DIR: no sg13g2_stdcell_...lib files | the kit's shipped Liberty files are missing | reinstall the kit |
| IMPULSE-0205 | corners/sections.tcl: not a list of corner/section pairs | the measured sections file was edited by hand | restore it (`git checkout corners/sections.tcl`) or re-run `tclsh bench/corners.tcl` |
| IMPULSE-0206 | unknown corner 'X' | -corner / CORNER= names no shipped Liberty file | one of the corners the message lists |
| IMPULSE-0207 | corner 'X': no model section measured for it | the corner has a Liberty file but no measured model section | `tclsh bench/corners.tcl` |
| IMPULSE-0208 | corner 'X': section S not in cornerMOSlv.lib | the kit's model library changed since the sections were measured | re-run `tclsh bench/corners.tcl` |
| IMPULSE-0209 | LIB: no operating_conditions (or one of its fields) | the kit's Liberty header is not the expected one | reinstall the kit |
| IMPULSE-0210 | LIB: shipped Liberty not found or not readable | the corner's kit Liberty is missing | reinstall the kit |
| IMPULSE-0211 | PATH: is a folder, expected a kit file | a model or netlist file of the kit is a folder | repair the kit installation |
| IMPULSE-0212 | PATH: kit file not found or not readable | a model or netlist file that the cache key hashes is missing | repair the kit installation |
| IMPULSE-0214 | PATH: cannot hash the ngspice binary | sha256sum failed on ngspice | check sha256sum is installed and the binary readable |
| IMPULSE-0215 | ngspice -v printed no version line | the ngspice on PATH is not ngspice 45 or does not start | put ngspice 45 first on PATH |
| IMPULSE-0216 | LIB: no time_unit / capacitive_load_unit in the header | the kit's Liberty header is not the expected one | reinstall the kit |
| IMPULSE-0217 | LIB: no template T (or its index_N) in the header | the kit's table templates differ from those the grid is taken from | reinstall the kit |
| IMPULSE-0218 | LIB: CELL's load axis has N points, the template M | a kit cell's tables do not fit its template | reinstall the kit |
| IMPULSE-0219 | SPICE: no .subckt CELL | the cell is not in the kit's netlist | check the cell name (cells/ and the kit must agree) |
| IMPULSE-0220 | LIB: no cell (CELL) | the cell is not in the kit's Liberty | check the cell name |
| IMPULSE-0221 | LEF: MACRO M has a SIZE that is not two numbers | the kit's LEF is not the expected one | reinstall the kit |
| IMPULSE-0222 | LEF: no MACRO CELL with a SIZE | the cell is not in the kit's LEF | check the cell name |
| IMPULSE-0223 | no diode section for S / DIOLIB: no section S | a cell with a diode (antennanp) at a corner whose MOS section has no `dio_` twin in cornerDIO.lib | the kit changed: check cornerDIO.lib's .LIB sections |
| IMPULSE-0224 | LIB: section S not found | a model section the cache key hashes (with the files it includes) is not in the kit library | reinstall the kit |
| IMPULSE-0225 | corner 'X': no slowness measured for it in corners/sections.tcl | the corner's window scale (its measured inv_1 delay ratio to tt) is missing from the sections file | `tclsh bench/corners.tcl` |
| IMPULSE-0301 | cells/CELL.tcl: cell/pin/port field missing or wrong | the description lacks a required key, names a pin that is no port, or a port with no direction | edit the description (README, Layout: cells/) |
| IMPULSE-0302 | cells/CELL.tcl arc ...: field missing or wrong | an arc without pin/related/stimuli, an output as related pin, or an `also` state whose edge differs | edit the arc in the description |
| IMPULSE-0303 | cells/CELL.tcl: capacitance state of P ... | the quiet state for an input's capacitance is missing or does not set exactly the other inputs | edit `capacitance` in the description |
| IMPULSE-0304 | cells/CELL.tcl held state ...: ... | a `held` entry lacks when/init/pre, names no input, or its whens do not partition the states | edit `held` in the description |
| IMPULSE-0305 | cells/CELL.tcl stimulus ...: ... | a stimulus lacks init/pre/edge, sets the wrong inputs, or its edge does not change the pin | edit the stimulus |
| IMPULSE-0306 | unknown cell 'X' (no cells/X.tcl) | a cell with no description (or a name with a path in it) | `impulse derive X` for a combinational cell, or write cells/X.tcl |
| IMPULSE-0307 | cells/CELL.tcl:LINE: Tcl error in the cell description | a syntax error (unbalanced braces, an unknown command) | fix the file at that line |
| IMPULSE-0308 | cells/CELL.tcl: does not define cell CELL | the file defines another cell name | the name inside must be the file's |
| IMPULSE-0309 | cells/CELL.tcl: ports {...} differ from the kit netlist's {...} | the description's port order is not the kit's .subckt order: every deck would be wired wrongly | copy the kit's order into `ports` |
| IMPULSE-0401 | CELL: arc ...: stimulus ... | a stimulus drives an unknown input, leaves one without a level or edges a pin already at that level | edit the cell's stimulus |
| IMPULSE-0402 | DECK: point K (slew, load): output did not switch / not settled before the edge | the stimulus does not make the arc switch at that point, or the window is too short (slow corner, heavy load) | check the stimulus; at a slow corner, see UNMET.md (corners row) |
| IMPULSE-0403 | DECK: input charge has the wrong sign | a pin-capacitance session measured charge flowing the wrong way (stimulus or quiet state wrong) | check the cell's `capacitance` states |
| IMPULSE-0404 | CELL: when arc ... has no arc without when | a `when` arc must have its default arc beside it | add the arc without when (or re-derive the cell) |
| IMPULSE-0405 | DECK: case K (rise/fall, state S): delay / transition outside the reference ladder | a timing-capacitance session (impulse::captime) whose pin drew less than the ladder's first rung or more than its last | widen impulse::captime::LADDER for that pin (a very large or very small input) |
| IMPULSE-0501 | executor must be local or slurm | -executor / EXECUTOR= other value | `local` or `slurm` |
| IMPULSE-0502 | DIR: cannot create cache folder | IMPULSE_CACHE (or work/cache) not writable | point IMPULSE_CACHE or IMPULSE_WORK to a writable folder |
| IMPULSE-0503 | -j must be a positive integer | -j / J= not a number of at least 1 | `-j 4` |
| IMPULSE-0504 | run_jobs: unknown option | a caller passed an option the pool does not take (a programming error) | fix the caller |
| IMPULSE-0505 | DECK: ... (and N more failed jobs) | a session failed with an unnumbered error (its output could not be read) | the deck and its .log beside it in work/jobs/ say why |
| IMPULSE-0506 | DECK: cannot start ngspice | the process could not be started (fork limits, permissions) | the message holds the system's reason |
| IMPULSE-0507 | DECK: ngspice session ran past its time limit; killed | a hung or far too slow session (120 s + 100 s per point) | run the deck by hand (`ngspice -b DECK`); a convergence problem shows in its log |
| IMPULSE-0508 | DECK: ngspice failed: ... | ngspice exited non-zero | the deck's .log holds ngspice's first error |
| IMPULSE-0509 | DECK: ngspice: Timestep too small / measure error / ... | ngspice printed an abort or a failed measure | the deck's .log; a non-converging point or a measure outside the window |
| IMPULSE-0511 | DECK: result 'X' missing (meas failed?) | a `meas` found no crossing, so its RESULT line is absent | the output did not cross the threshold in the window: stimulus or window |
| IMPULSE-0512 | DECK: output cut inside a RESULT line | ngspice's output ended mid-line (killed, disk full) | re-run; check free space |
| IMPULSE-0513 | DECK: result 'X' is not a number / not finite | nan, inf or garbage where a number was printed | the deck's .log; a failed measure printed as a number |
| IMPULSE-0514 | DECK: result 'X' printed twice | two RESULT lines with one name (a template error) | fix the template's names |
| IMPULSE-0515 | DECK: result X = V s: a delay/transition/skew must be ... | a time outside its plausible range (negative, past the window) | the stimulus or the window; the point is in the message |
| IMPULSE-0516 | DECK: pin capacitance outside [0.01 fF, 1 pF] | an implausible pin charge | the capacitance state or the cell's wiring |
| IMPULSE-0517 | DECK: window energy beyond 10 pJ | an implausible meter reading | the meter template or the window |
| IMPULSE-0520 | sbatch/squeue/sacct not found on PATH | -executor slurm without Slurm's client commands | run on a login node with Slurm, or use the local executor |
| IMPULSE-0521 | sbatch failed / not submitted to Slurm | Slurm refused the job array (partition, account, limits) | set IMPULSE_SLURM_OPTS (partition, account); the message holds sbatch's reply |
| IMPULSE-0522 | DECK: Slurm job ... cancelled/timed out/lost | the task ended without a result | a re-run resubmits only what is missing; TIMEOUT: the session is slower on the nodes |
| IMPULSE-0523 | DECK: Slurm job ...: unreadable slurm.rc | the task's exit record is damaged (shared file system) | check the work folder is shared and not full; re-run |
| IMPULSE-0524 | DECK: node ran an ngspice binary other than the one of the cache key | the nodes have another ngspice than the submitting host | install the same ngspice 45 binary on every node |
| IMPULSE-0601 | DECK: window W: meter reading resolves only ... | the meter node's 6-digit print cannot resolve the window's energy | the meter's scale (templates/powermeter.sp) for this window |
| IMPULSE-0602 | DECK: window W: meter energy and supply-current integral differ | the meter and the integral disagree beyond 1% (step too coarse) | the deck's step; see reports/power-meter.md |
| IMPULSE-0603 | DECK: point K: output O did not switch / switched both ways / moved | the power stimulus does not do what the cell's held state says | check `held` in the description |
| IMPULSE-0604 | pin power of P: no arc row / no arc without when | pin power subtracts the arc energy of a state that switches an output, which is missing | describe the arc without when for that pin and output |
| IMPULSE-0605 | DECK: state S: output O not at a rail | a leakage state leaves an output between the rails | the state is not a steady state of the cell: check its vectors |
| IMPULSE-0606 | DECK: state S: leakage not settled | leakage still moving at the end of the run | a slow internal node; the settle limit is LEAK_SETTLE_TOL |
| IMPULSE-0607 | JOB: no point at slew S | a power table asks for a slew its session did not run (a programming error) | fix the job's points |
| IMPULSE-0609 | sta report_power on V failed / warned / no instance power | OpenSTA could not compute the balance's power | the message holds OpenSTA's line; usually a library without internal_power |
| IMPULSE-0610 | power meter: period/Cy must be > 0 | a meter example with a non-positive parameter | fix the example's parameters |
| IMPULSE-0611 | DECK: state S: the cell delivers P W to its sources | an operating-point leakage that comes out negative (a cell cannot be a source) | the deck and its .log: a wrong pin state or a gmin artefact |
| IMPULSE-0612 | JOB: Simpson's rule needs an even number of steps | a quasi-static capacitance job with an odd or too small bias count (a programming error) | fix the caller |
| IMPULSE-0613 | pin P: an internal_power group without rise_power cannot book its charge | the pin's input power has a group without rise_power, where the charge beyond the timing capacitance goes (impulse::captime::book) | give the state a rise (its held state in cells/) |
| IMPULSE-0614 | FILE: pin P has no input internal_power group to book its charge in | `impulse capacitance` found a pin whose power it cannot update | re-characterise the cell |
| IMPULSE-0701 | constraint: timing_type T is not supported | a cell's constraint probe names a type the search does not know | use setup/hold/recovery/removal/min_pulse_width (rising/falling) |
| IMPULSE-0702 | CELL: constraint ...: ... | a constraint probe lacks a source, names an unknown output or an edge already at its level | edit the cell's `constraints` |
| IMPULSE-0703 | DECK: point K: no failing/passing skew ... | the bracketed search found no boundary at that point | the message gives the bracket; widen the probe's bracket in the description, never the bar |
| IMPULSE-0704 | constraint: ID is not a table job id | a job not from the constraint planner reached its reader (a programming error) | fix the caller |
| IMPULSE-0705 | constraint search: no failing/passing skew inside the bracket | as IMPULSE-0703, in the search itself | as IMPULSE-0703 |
| IMPULSE-0706 | DIR/CELL.lib: no X_constraint for ARC | the constraint report needs the constraint tables | `bin/impulse constraints CELL` first |
| IMPULSE-0801 | liberty: bad node in the writer's tree | the writer was handed a malformed tree (a programming error) | fix the caller |
| IMPULSE-0802 | FILE:LINE: ... | Liberty syntax error while reading | fix the file at that line |
| IMPULSE-0803 | liberty: unit 'X' not understood | a header unit the writer cannot scale | the kit header changed; extend impulse::liberty units |
| IMPULSE-0804 | PATH: no cell group / does not start with a library group | not a Liberty file of the expected shape | check the file named |
| IMPULSE-0805 | PATH: header has no X / two templates of a kind | the Liberty header lacks a field or template we write from | the kit header changed, or the file is not from this kit |
| IMPULSE-0806 | liberty: 'X' is not a finite number | a value to write is nan or inf | a measurement passed a bad value: the deck it came from |
| IMPULSE-0807 | WHAT: N values/rows, expected M | a table does not fit its axes | the results of that arc; re-characterise the cell |
| IMPULSE-0808 | WHAT: results have no X / arc not input->output | the results handed to the writer are incomplete | re-characterise the cell |
| IMPULSE-0809 | TAG: delay without slew / no delay / no constraint tables | a timing group would be written incomplete | re-characterise the cell |
| IMPULSE-0810 | liberty merge: no files for CORNER | nothing to merge | characterise first |
| IMPULSE-0811 | FILE: not one library / another library name / cell already in another file | a per-cell file of another corner, or two files with one cell | remove the stray file from liberty/CORNER/ |
| IMPULSE-0812 | FILE: header differs from the CORNER kit header | the file was written from another kit or corner | re-characterise it |
| IMPULSE-0813 | sta read_liberty: ... | OpenSTA warns on a file (lint allows no warning) | the warning names the group; fix the writer or re-characterise |
| IMPULSE-0814 | yosys map on LIB failed | Yosys could not map the check design onto the library | the message holds Yosys' error |
| IMPULSE-0815 | FILE: no Liberty file to update | `impulse capacitance` was given a cell without a file in the folder | characterise the cell first, or name the right -dir |
| IMPULSE-0816 | FILE: would be N bytes with the timing capacitance (50 KB rule; left unchanged, the others written) | the ranges and charge attribute take a file over 50 KB even indented one space a level | free room in the file by its fit rules (a full re-characterisation), then update it again |
| IMPULSE-0901 | LIB: no cell / cell not closed / no single cell | slicing a cell out of the kit's Liberty failed | the cell is not in the kit's Liberty at that corner |
| IMPULSE-0902 | LIB: table template T is not in the header | a kit table refers to a template the header lacks | the kit header changed |
| IMPULSE-0903 | interp: an axis needs at least two values | interpolation on a 1-point axis (a programming error) | fix the table passed |
| IMPULSE-0904 | FILE: no TABLE table for ARC | a direct check looks for a table our file lacks | re-characterise the cell |
| IMPULSE-0905 | arc_session.sp: cap_job deck has no integ measurement | the 20-80% capacitance variant cannot narrow the template's measure | keep compare.tcl and templates/arc_session.sp in step |
| IMPULSE-0906 | SPICE: CELL DEVICE has no l= / not found once | a planted fault names a device the netlist lacks | name a device of the cell's .subckt |
| IMPULSE-0907 | LIB: pin P has no rise/fall_capacitance | the file lacks pin capacitances | re-characterise the cell |
| IMPULSE-0908 | LIB: pin P has no rise/fall_capacitance_range | a file with charge_capacitance (the timing method) lacks a range | re-measure the capacitance (`impulse capacitance`) |
| IMPULSE-1001 | SPICE: port P of CELL connects to no device | derive cannot tell the port's direction | the cell is not a logic cell; describe it by hand |
| IMPULSE-1002 | DECK: vector V: output neither driven nor high-impedance | the DC solve left an output between the bleeders' readings | the cell is not combinational; describe it by hand |
| IMPULSE-1003 | derive: no cover found | the function has no disjoint cover (a programming error) | report with the cell's truth table |
| IMPULSE-1004 | derive: cannot read function 'F' | a function string with a character the reader does not know | use ! & \| ^ ( ) and pin names |
| IMPULSE-1101 | ring_verilog: STAGES/DIVIDERS ... | the ring bench's sizes are out of range | odd STAGES >= 3, DIVIDERS >= 1 |
| IMPULSE-1103 | SCRIPT: yosys failed | Yosys failed mapping the ring bench | the message holds Yosys' error |
| IMPULSE-1104 | SPICE:LINE: no .subckt / defined twice | the kit netlist as read by the bench is malformed | reinstall the kit |
| IMPULSE-1105 | NETLIST:LINE: field ...: cannot read | a mapped Verilog netlist the bench's reader does not take (positional connections, concatenations, two modules) | write flat netlists with named connections |
| IMPULSE-1106 | NETLIST:LINE: instance ...: cell/pin not in the kit | the mapped netlist uses a cell or pin the kit lacks, or leaves a pin open | map onto the kit's cells only |
| IMPULSE-1108 | ring_deck: netlist/ports do not fit templates/ring_tran.sp | the generated SPICE netlist and the ring template disagree | keep impulse::bench and the template in step |
| IMPULSE-1109 | DECK: c2q_div1 outside (0, ring period): crossings misaligned | the crossing numbers of the measure do not fit the run | the run did not start the ring as expected: its log |
| IMPULSE-1110 | DECK: ring period moves X% when TMAX is halved | the time step is too coarse for the bar | halve the step (ring_defaults TMAX) |
| IMPULSE-1111 | cut_verilog: ... | cutting the ring's loop failed (no such instance, pin or port) | the netlist is not the bench's ring |
| IMPULSE-1112 | sta_predict: cut net not an output / LIB: no capacitance for CELL/PIN | the bench cannot keep a cut load | the library lacks the pin's capacitance: re-characterise |
| IMPULSE-1113 | SCRIPT: sta failed | OpenSTA failed on the ring script | the message and its log |
| IMPULSE-1114 | LOG: result missing | OpenSTA's output lacks a figure the bench reads | the log named |
| IMPULSE-1120 | CSV:1: missing or unknown version line | a silicon CSV without `# impulse-ledger silicon v1` | docs/silicon-format.md |
| IMPULSE-1121 | CSV:LINE: not a CSV row / wrong number of fields | a malformed row | fix the row named |
| IMPULSE-1122 | CSV:LINE: field F: ... | an empty, non-decimal, out-of-range or impossible value | fix the field named (docs/silicon-format.md) |
| IMPULSE-1123 | CSV:LINE: field site: duplicate site id | two rows with one site | one row per site |
| IMPULSE-1124 | CSV:LINE: ring_period_ns / ring_freq_MHz missing or disagreeing | neither given, or both and they disagree beyond 0.1% | give one, or two that agree |
| IMPULSE-1125 | CSV:N: no header row / no measurement rows | the file stops after its version line | add the header and rows |
| IMPULSE-1126 | CSV:LINE: field F: unknown/duplicate/missing column | the header row is not the format's | docs/silicon-format.md |
| IMPULSE-1201 | WHERE: function expression: unexpected / missing ')' / empty | a Liberty function string the Verilog writer cannot parse | fix the function in the description or file named |
| IMPULSE-1202 | WHERE: clear_preset_var 'X' | a value other than L, H, N, X | fix the ff/latch group |
| IMPULSE-1203 | WHERE: statetable row/value ... | a statetable the writer cannot translate (edge values, more nodes) | level tables of one internal node only |
| IMPULSE-1204 | timing_type 'T' has no Verilog path | a delay arc type the writer does not map | extend impulse::verilog or leave the arc out |
| IMPULSE-1205 | TAG: ... not supported by the Verilog writer | a state group (ff, latch, statetable) the writer does not translate | extend impulse::verilog |
| IMPULSE-1206 | WHERE: constraint timing_type 'T' has no Verilog timing check | as IMPULSE-1204, for a constraint | extend impulse::verilog |
| IMPULSE-1207 | WHERE: cannot read primitive / UDP symbol | the kit's Verilog UDPs are not in the form our reader takes | the kit's Verilog changed: the message names the row |
| IMPULSE-1208 | FILE: no module/cell CELL | the model or library file lacks the cell | `make verilog`, or characterise the cell |
| IMPULSE-1209 | check_cell: unknown option | a caller passed an unknown option (a programming error) | fix the caller |
| IMPULSE-1210 | MODEL: has outputs, but CELL in LIB has none | the model and the Liberty cell disagree | `make verilog` after re-characterising |
| IMPULSE-1211 | MODEL: not proved equal to CELL in LIB | Yosys found an input (sequence) where model and Liberty differ | the log named holds the counterexample; fix cells/ or the writer |
| IMPULSE-1212 | iverilog/vvp failed or ERROR in the log | Icarus could not compile or run, or reported an SDF error | the log named |
| IMPULSE-1213 | bench/ring/sta_ring.tcl wrote no SDF | OpenSTA ran but wrote nothing | its log |
| IMPULSE-1214 | vvp.log: result missing / run did not finish | the simulation stopped early | vvp.log |
| IMPULSE-1215 | TCL: sta failed / no results | OpenSTA failed on the views script | its log |
| IMPULSE-1216 | FILE: not found (FLOW_HOME=...) | the OpenROAD flow's gcd design is not where FLOW_HOME points | set FLOW_HOME to the flow's folder |
| IMPULSE-1217 | SCRIPT: yosys failed | Yosys failed synthesising gcd | the message holds Yosys' error |
| IMPULSE-1218 | vvp.log / SDF: entries matched no model path | the SDF and our models' specify paths disagree | `make verilog` after re-characterising |
| IMPULSE-1219 | reports/ring-bench.md: no ngspice row | views read the ngspice figures from the ring bench | `make bench` first |
| IMPULSE-1220 | LIB: CELL mixes bus keeper pins with inputs or outputs | the keeper check takes a cell of keeper pins only | extend impulse::verilog's keeper check |
| IMPULSE-1301 | UNMET.md:LINE: table header / row ... | UNMET.md's table is not the five columns | figure, bar, measured, cause, command, one row a line |
| IMPULSE-1302 | liberty: no liberty/<corner>/*.lib to release | nothing characterised | characterise first |
| IMPULSE-1303 | reports/X.md: no section/table | a report the release notes read is missing or old | re-run its make target (check, bench, power-report) |
| IMPULSE-1401 | yosys on LIB: ... (bench/gcd.tcl) | Yosys failed synthesising gcd | the message holds Yosys' error |
| IMPULSE-1402 | STAT: no chip area (bench/gcd.tcl) | Yosys' stat printed no area (library without area) | check the library's area attributes |
| IMPULSE-1403 | sta on NET with LIB: ... (bench/gcd.tcl) | OpenSTA failed timing gcd | the message holds OpenSTA's output |
| IMPULSE-1404 | gcd/paths: FLOW_HOME is not set | bench/gcd.tcl and bench/paths.tcl need the OpenROAD flow's gcd design | set FLOW_HOME |
| IMPULSE-1405 | gcd: OpenSTA warns on our library | a warning reading the merged library | `make lint-liberty` shows it |
| IMPULSE-1406 | arc_state: 'X' is not LABEL=STIMULUS | bench/arc_state.tcl argument form | `LABEL=STIMULUS` |
| IMPULSE-1407 | bench: deck has no quit line | a speed study cut a deck not of the session template's form | keep bench/ in step with templates/ |
| IMPULSE-1408 | JOB: no transient time in its log | ngspice's log lacks its timing line | the log named |
| IMPULSE-1409 | bench: cut N decks from M points | the session study split a deck wrongly | keep bench/session.tcl in step with templates/ |
| IMPULSE-1410 | FILE: no num_threads line | the kit's .spiceinit lacks `set num_threads=1` | the kit's .spiceinit beside each deck must set it |
| IMPULSE-1411 | constraint_cell: no constraint of CELL matches 'P' | the pattern names no constraint of the cell | check the pattern |
| IMPULSE-1412 | waveform: could not tune the buffer load | the waveform study's target slew is out of the buffer's reach | pick another target |
| IMPULSE-1413 | events: ... | an event sequence of bench/events.tcl does not fit the cell or its library | edit the sequence (bench/events.tcl) |
| IMPULSE-1414 | DECK: edge I: output not settled at a window end | an event window too short | lengthen the window (bench/events.tcl) |
| IMPULSE-1415 | sta_when: ... | bench/sta_when.tcl: an unknown argument, or OpenSTA printed no power line for an instance | `tclsh bench/sta_when.tcl ?-o FILE?`; the message holds what OpenSTA printed |
| IMPULSE-1416 | KIT/LIB: antennanp netlist or darea model not in the expected form (bench/passive.tcl) | the kit's antenna diode netlist or model changed | read the message: it names the line looked for |
| IMPULSE-1417 | paths: report of A -> B does not pair pins at P | bench/paths.tcl read an OpenSTA path whose input and output pins do not pair per instance | keep scripts/paths_sta.tcl's report fields (input_pins slew cap) |
| IMPULSE-1418 | paths: CELL has no arc IN -> OUT with input E and output E | an OpenSTA path stage that the cell description has no stimulus for | check the cell description's arcs (cells/) |
| IMPULSE-1419 | paths: CELL pin P has no node | a path-bench instance left a pin unconnected | a programming error in impulse::paths |
| IMPULSE-1420 | paths: CELL has no cell_rise/cell_fall table IN -> OUT | the library lacks the stage's arc table (the waveform check reads it) | re-characterise the cell |
| IMPULSE-1421 | sta on NET with LIB: ... (bench/paths.tcl) | OpenSTA failed or warned timing gcd's paths | the message holds OpenSTA's output |
