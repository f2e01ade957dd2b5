# Synthesize a design onto one Liberty library: `yosys -c scripts/gcd_yosys.tcl` with
# $IMPULSE_LIB (the .lib), $IMPULSE_RTL (verilog), $IMPULSE_TOP, $IMPULSE_NETLIST (mapped
# verilog out) and $IMPULSE_STAT (cell statistics out). ABC chooses among every
# combinational cell of the library; tie cells take the constants.
yosys read_liberty -lib $::env(IMPULSE_LIB)
yosys read_verilog $::env(IMPULSE_RTL)
yosys synth -top $::env(IMPULSE_TOP) -flatten
yosys dfflibmap -liberty $::env(IMPULSE_LIB)
yosys abc -liberty $::env(IMPULSE_LIB)
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys tee -o $::env(IMPULSE_STAT) stat -liberty $::env(IMPULSE_LIB)
yosys write_verilog -noattr -noexpr $::env(IMPULSE_NETLIST)
