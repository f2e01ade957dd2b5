#!/bin/sh
# impulse-ledger: one ngspice session of a Slurm job array (lib/impulse/slurm.tcl).
# Task N runs the deck in line N+1 of the job list: ngspice -b deck.sp in that folder (its
# .spiceinit beside it), output (stderr, then stdout) to slurm.out, then slurm.rc: "<exit code> <node> <sha256 of the
# ngspice binary>", written last and atomically; the submitting side reads nothing before it.
# A task that Slurm cancels or times out gets SIGTERM and writes no slurm.rc.
trap 'exit 143' TERM INT
dir=$(sed -n "$((SLURM_ARRAY_TASK_ID + 1))p" '{{LIST}}')
[ -n "$dir" ] && cd "$dir" || { echo "impulse: task $SLURM_ARRAY_TASK_ID: no job folder in {{LIST}}" >&2; exit 2; }
exe=$(command -v ngspice) || { echo "impulse: ngspice not found on PATH on $(hostname)" > slurm.out; echo "127 $(hostname) none" > slurm.rc; exit 0; }
# stderr apart and then in front of stdout (impulse::run::output: ngspice's block-buffered
# stdout and unbuffered stderr, merged, can interleave inside a RESULT line)
ngspice -b deck.sp > slurm.stdout 2> slurm.err
rc=$?
cat slurm.err slurm.stdout > slurm.out.tmp && mv slurm.out.tmp slurm.out && rm -f slurm.stdout slurm.err
sum=$(sha256sum "$(readlink -f "$exe")" | cut -d' ' -f1)
echo "$rc $(hostname) $sum" > slurm.rc.tmp && mv slurm.rc.tmp slurm.rc
