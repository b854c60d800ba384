// d_cosim wrapper of the sequencer: one input vector and one output vector, since
// ngspice's vlnggen reorders scalar ports. In the XSPICE instance a vector's nodes are
// listed most significant bit first: inputs [en clk], outputs [pwr fast].
module seq_cosim (
    input  wire [1:0] in,   // {en, clk}
    output wire [1:0] out   // {pwr, fast}
);
    seq #(.N_FAST(90)) u_seq (
        .clk  (in[0]),
        .en   (in[1]),
        .pwr  (out[1]),
        .fast (out[0])
    );
endmodule
