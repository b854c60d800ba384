// Test input for scripts/seq_netlist.py: the RTL whose header gives the port order
// (clk, a, y), which the netlist's header (a, clk, y) does not follow.
module tiny #(
    parameter int W = 1
) (
    input  logic clk,
    input  logic a,
    output logic y
);
    logic q;
    always_ff @(posedge clk) q <= !a;
    assign y = !q;
endmodule
