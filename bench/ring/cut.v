// {{MODULE}}: the mapped bench with its loops opened for static timing (written by
// impulse::bench::cut_verilog from bench/ring/cut.v). Each cut instance pin is driven by a
// new input port instead of its net: {{CUTS}}. The STA script puts each cut pin's
// capacitance back on the net it was taken from (set_load), so every driver sees its real load.
module {{MODULE}} ({{PORTS}});
{{DECLS}}
{{BODY}}
endmodule
