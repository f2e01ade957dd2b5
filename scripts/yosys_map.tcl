# Map a small RTL onto a Liberty library's cells: `yosys -c scripts/yosys_map.tcl` with
# $IMPULSE_LIB (the .lib), $IMPULSE_RTL (verilog) and $IMPULSE_JSON (mapped netlist out).
yosys read_liberty -lib $::env(IMPULSE_LIB)
yosys read_verilog $::env(IMPULSE_RTL)
yosys synth -flatten -auto-top
yosys dfflibmap -liberty $::env(IMPULSE_LIB)
yosys abc -liberty $::env(IMPULSE_LIB)
yosys opt_clean
yosys write_json $::env(IMPULSE_JSON)
