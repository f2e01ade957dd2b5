#!/bin/sh
# Installs Slurm's daemons and clients and munge from Debian where missing (tests/slurm.test
# starts a one-node cluster with them: scripts/slurm-local.sh). `make test` runs this.
set -e
have() { command -v sbatch >/dev/null 2>&1 && [ -x /usr/sbin/slurmctld ] && [ -x /usr/sbin/slurmd ] && [ -x /usr/sbin/munged ]; }
if have; then echo "setup: slurm-wlm and munge present" >&2; exit 0; fi
echo "setup: installing from Debian: slurm-wlm munge" >&2
if [ "$(id -u)" != 0 ]; then SUDO=sudo; else SUDO=; fi
$SUDO apt-get update -qq >/dev/null
# The packages' own services are not used: the test starts its own cluster (own ports, socket, key).
DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq --no-install-recommends slurm-wlm slurmctld slurmd slurm-client munge >/dev/null
have || { echo "setup: slurm-wlm installed but sbatch/slurmctld/slurmd/munged still missing" >&2; exit 1; }
