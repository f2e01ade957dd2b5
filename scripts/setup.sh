#!/bin/sh
# Installs what impulse-ledger needs and is missing, and says so.
# Debian packages: tcllib (sha256, struct), python3-matplotlib (report plots).
# ngspice 45, OpenSTA (sta), Yosys and the IHP kit are the machine's own and are only checked.
set -e
missing=""
echo 'package require sha256' | tclsh >/dev/null 2>&1 || missing="$missing tcllib"
/usr/bin/python3 -c 'import matplotlib' >/dev/null 2>&1 || missing="$missing python3-matplotlib"
if [ -n "$missing" ]; then
    echo "setup: installing from Debian:$missing" >&2
    if [ "$(id -u)" != 0 ]; then SUDO=sudo; else SUDO=; fi
    $SUDO apt-get update -qq >/dev/null
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq $missing >/dev/null
else
    echo "setup: tcllib and python3-matplotlib present" >&2
fi
for tool in ngspice sta yosys; do
    command -v $tool >/dev/null 2>&1 || { echo "setup: $tool not found on PATH (it is part of this machine's kind, not installable here)" >&2; exit 1; }
done
: "${PDK_ROOT:=/opt/pdk}"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || { echo "setup: IHP kit not found: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit missing (set PDK_ROOT)" >&2; exit 1; }
