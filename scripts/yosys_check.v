// The cells a sequential library must be able to map: a flop with an active-low
// asynchronous reset, a latch open while its enable is high, and an inverter.
module yosys_check (input clk, input rst_n, input d, input en, input a,
                    output reg q, output reg l, output y);
    always @(posedge clk or negedge rst_n)
        if (!rst_n) q <= 1'b0; else q <= d;
    always @*
        if (en) l = d;
    assign y = ~a;
endmodule
