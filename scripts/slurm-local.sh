#!/bin/sh
# slurm-local.sh start|stop DIR -- a one-node Slurm cluster on this machine, all of its state in
# DIR (for tests/slurm.test and trying the slurm executor by hand; a real cluster has its own).
# start: writes DIR/slurm.conf (one node: this host with its cores, CPUs handed out one by
# one), a munge key, starts munged, slurmctld and slurmd as root, and waits until the node
# takes jobs. Clients use it with SLURM_CONF=DIR/slurm.conf. stop: ends the three daemons by
# their pid files in DIR. Needs Debian's slurm-wlm and munge (scripts/setup.sh -slurm).
set -eu
cmd=${1:-}; dir=${2:-}
[ -n "$cmd" ] && [ -n "$dir" ] || { echo "usage: $0 start|stop DIR" >&2; exit 2; }
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)
stop_one() {
    if [ -f "$dir/$1.pid" ]; then
        p=$(cat "$dir/$1.pid")
        kill "$p" 2>/dev/null || true
        i=0; while kill -0 "$p" 2>/dev/null && [ $i -lt 50 ]; do sleep 0.1; i=$((i+1)); done
        kill -KILL "$p" 2>/dev/null || true
        rm -f "$dir/$1.pid"
    fi
}
case $cmd in
stop)
    stop_one slurmd; stop_one slurmctld; stop_one munged
    exit 0 ;;
start) ;;
*) echo "$0: unknown command $cmd (start|stop)" >&2; exit 2 ;;
esac
for t in munged slurmctld slurmd sinfo; do
    command -v $t >/dev/null 2>&1 || [ -x /usr/sbin/$t ] || { echo "$0: $t not installed (apt-get install slurm-wlm munge)" >&2; exit 1; }
done
host=$(hostname -s)
cpus=$(nproc)
mem=$(awk '/MemTotal/ {print int($2/1024/2)}' /proc/meminfo)
# Ports from the folder's name, so two clusters (two test runs) on one machine do not meet.
base=$(( 20000 + $(printf %s "$dir" | cksum | cut -d' ' -f1) % 20000 ))
mkdir -p "$dir/state" "$dir/spool" "$dir/munge"
chmod 700 "$dir/munge"
[ -f "$dir/munge/munge.key" ] || { dd if=/dev/urandom of="$dir/munge/munge.key" bs=1024 count=1 2>/dev/null; chmod 600 "$dir/munge/munge.key"; }
cat > "$dir/slurm.conf" <<CONF
# one-node cluster written by scripts/slurm-local.sh
ClusterName=impulse
SlurmctldHost=$host(127.0.0.1)
SlurmUser=root
SlurmdUser=root
SlurmctldPort=$base
SlurmdPort=$((base + 1))
AuthType=auth/munge
AuthInfo=socket=$dir/munge/munge.socket
CredType=cred/munge
StateSaveLocation=$dir/state
SlurmdSpoolDir=$dir/spool/%n
SlurmctldPidFile=$dir/slurmctld.pid
SlurmdPidFile=$dir/slurmd.pid
SlurmctldLogFile=$dir/slurmctld.log
SlurmdLogFile=$dir/slurmd.log
ProctrackType=proctrack/linuxproc
TaskPlugin=task/none
SelectType=select/cons_tres
SelectTypeParameters=CR_CPU
SchedulerType=sched/backfill
# Start the next array task as soon as one ends (the defaults wait up to 3 s: a big cluster's
# trade, which on one node costs more than the session itself; bench/slurm.tcl measures it).
SchedulerParameters=batch_sched_delay=0,sched_min_interval=0
JobAcctGatherType=jobacct_gather/none
AccountingStorageType=accounting_storage/none
MpiDefault=none
ReturnToService=2
SlurmctldTimeout=30
SlurmdTimeout=30
InactiveLimit=0
KillWait=5
MinJobAge=300
NodeName=$host NodeAddr=127.0.0.1 CPUs=$cpus RealMemory=$mem State=UNKNOWN
PartitionName=impulse Nodes=$host Default=YES MaxTime=INFINITE State=UP
CONF
export SLURM_CONF="$dir/slurm.conf"
/usr/sbin/munged --force --key-file="$dir/munge/munge.key" --socket="$dir/munge/munge.socket" \
    --pid-file="$dir/munged.pid" --log-file="$dir/munge/munged.log" --seed-file="$dir/munge/seed"
/usr/sbin/slurmctld -i -f "$dir/slurm.conf"
/usr/sbin/slurmd -f "$dir/slurm.conf"
i=0
until [ "$(sinfo -h -o %t 2>/dev/null)" = idle ]; do
    i=$((i+1))
    if [ $i -gt 300 ]; then
        echo "$0: node not idle after 30 s (sinfo: $(sinfo -h -o '%t %E' 2>&1)); logs in $dir" >&2
        exit 1
    fi
    sleep 0.1
done
echo "slurm-local: $host, $cpus CPUs, SLURM_CONF=$dir/slurm.conf" >&2
