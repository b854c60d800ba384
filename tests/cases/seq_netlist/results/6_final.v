module tiny (a,
    clk,
    y);
 input a;
 input clk;
 output y;

 wire \q[0] ;
 wire [1:0] n;

 tiny__inv_1 _1_ (.A(a),
    .Y(n[0]));
 tiny__dff_1 \q[0]$_DFF_P_  (.D(n[0]),
    .CLK(clk),
    .Q(\q[0] ));
 tiny__inv_1 _2_ (.A(\q[0] ),
    .Y(y));
endmodule
