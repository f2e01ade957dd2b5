# Read the Liberty files named in $IMPULSE_LIBERTY_FILES with OpenSTA's reader.
# Run as `sta -no_init -no_splash -exit scripts/sta_read.tcl`; the reader prints any
# Warning/Error lines itself, the last line tells how many files were read.
set n 0
foreach f $::env(IMPULSE_LIBERTY_FILES) {
    read_liberty $f
    incr n
}
puts "impulse-sta-read: $n files"
