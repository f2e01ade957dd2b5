// One instance of each cell, every pin on a port of its own, a bus keeper's on a wire of its own (written by
// impulse::verilog::cells_sdf): the design whose SDF checks our models' specify paths.
module impulse_cells ({{PORTS}});
{{DECLS}}
{{BODY}}
endmodule
