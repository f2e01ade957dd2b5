#!/bin/sh
# Installs what impulse-ledger needs and is missing, and says so.
# Debian packages: tcllib (sha256, struct), tcllib-critcl (tcllib's C accelerators: sha256 in
# C, ~100x the pure-Tcl hash every cache key needs), python3-matplotlib (report plots).
# ngspice 45, OpenSTA (sta), Yosys and the IHP kit are the machine's own and are only checked.
set -e
missing=""
# Each check must print "ok": a silent or failing interpreter counts as missing (once, on a fresh
# machine, a check that tested only tclsh's exit code passed without tcllib, and every test
# file then failed on `package require sha256`).
have_tcllib() { [ "$(echo 'puts [expr {[catch {package require sha256}] ? "no" : "ok"}]' | tclsh 2>/dev/null)" = ok ]; }
have_accel() { [ "$(echo 'puts [expr {[catch {package require sha256}] || !$::sha2::accel(critcl) ? "no" : "ok"}]' | tclsh 2>/dev/null)" = ok ]; }
have_mpl() { [ "$(/usr/bin/python3 -c 'import matplotlib; print("ok")' 2>/dev/null)" = ok ]; }
have_tcllib || missing="$missing tcllib"
have_accel || missing="$missing tcllib-critcl"
have_mpl || missing="$missing python3-matplotlib"
if [ -n "$missing" ]; then
    echo "setup: installing from Debian:$missing" >&2
    if [ "$(id -u)" != 0 ]; then SUDO=sudo; else SUDO=; fi
    $SUDO apt-get update -qq >/dev/null
    DEBIAN_FRONTEND=noninteractive $SUDO apt-get install -y -qq $missing >/dev/null
    have_tcllib || { echo "setup: tcllib installed but tclsh still cannot load sha256" >&2; exit 1; }
    have_accel || { echo "setup: tcllib-critcl installed but sha256 still runs in pure Tcl" >&2; exit 1; }
    have_mpl || { echo "setup: python3-matplotlib installed but /usr/bin/python3 cannot import it" >&2; exit 1; }
else
    echo "setup: tcllib, tcllib-critcl and python3-matplotlib present" >&2
fi
for tool in ngspice sta yosys; do
    command -v $tool >/dev/null 2>&1 || { echo "setup: $tool not found on PATH (it is part of this machine's kind, not installable here)" >&2; exit 1; }
done
: "${PDK_ROOT:=/opt/pdk}"
[ -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" ] || { echo "setup: IHP kit not found: $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit missing (set PDK_ROOT)" >&2; exit 1; }
