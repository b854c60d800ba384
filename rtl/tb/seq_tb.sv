// Self-checking bench of the sequencer (rtl/seq.sv) behind the kit clock gate.
//
// A reference model written here from the sequencer's specification (not from its code)
// predicts pwr and fast at every rising edge of the free-running clock and every change of
// en, and the bench compares the design with it. Cases: en held low from time zero; release
// and the fast-mode count; en falling in mid-cycle (asynchronous clear); a 1 ns runt low on
// en while receiving (design review R10: a clean power-down of at least one clock, then a
// fresh wake with the full fast-mode count); a 1 ns runt high on en while powered down (gives
// nothing, or a clean wake); and a fixed-seed random walk of en. Any unknown (x or z) output
// from 1 ns on is a failure: run with SYNTHESIS defined, the design has no initial state but
// the one that en gives it. Prints "failures = N" last; a run that stops before it has failed.
`timescale 1ns / 1ps
module seq_tb;
    localparam int N_FAST = 90;
    localparam realtime HALF = 50.0;             // 10 MHz

    logic clk = 1'b0;
    logic en;                                    // unknown at power-up, as a pin is
    wire  gclk, pwr, fast;
    int   failures = 0, checks = 0;

    sky130_fd_sc_hd__dlclkp_1 u_gate (.GCLK(gclk), .GATE(en), .CLK(clk));
    seq #(.N_FAST(N_FAST)) dut (.clk(gclk), .en(en), .pwr(pwr), .fast(fast));

    always #(HALF) clk = ~clk;

    // Reference model. While en is low: pwr = 0, fast = 1. en's rise is seen at the second
    // rising clock edge during which en has stayed high (two-flop release); pwr then rises.
    // fast falls at the N_FAST-th rising edge with pwr high.
    // The clock gate's latch: transparent while clk is low.
    bit gate_open = 0;
    always @(clk or en) if (!clk) gate_open = en;

    int  seen;          // rising edges since en rose (0 while en is low)
    int  fast_count;    // rising edges with pwr high
    bit  m_pwr, m_fast;
    initial begin seen = 0; fast_count = 0; m_pwr = 0; m_fast = 1; end
    always @(negedge en) begin seen = 0; fast_count = 0; m_pwr = 0; m_fast = 1; end
    always @(posedge clk) if (en) begin
        // the gate passes this edge only if en was high while clk was low before it
        if (gate_open) begin
            if (m_pwr && m_fast) begin
                fast_count++;
                if (fast_count == N_FAST) m_fast = 0;
            end
            if (seen < 2) seen++;
            if (seen == 2) m_pwr = 1;
        end
    end
    // x or z on either output. (Icarus 13's $isunknown reads a concatenation of nets as
    // unknown even where both are known, so the reduction is written out.)
    function automatic bit unknown(logic a, logic b);
        return (^{a, b}) === 1'bx;
    endfunction

    task automatic check(string where);
        #5;   // after the kit cells' unit delays
        checks++;
        if (unknown(pwr, fast)) begin
            failures++;
            $display("FAIL %s at %0t: unknown output pwr=%b fast=%b", where, $time, pwr, fast);
        end else if (pwr !== m_pwr || fast !== m_fast) begin
            failures++;
            $display("FAIL %s at %0t: pwr=%b fast=%b, the model says pwr=%b fast=%b", where, $time, pwr, fast, m_pwr, m_fast);
        end
    endtask

    // Compare 5 ns after every clock edge and every change of en.
    string phase = "reset";
    always @(posedge clk or negedge clk or en) fork check(phase); join_none

    // Unknown outputs at any time after 1 ns.
    always @(pwr or fast) if ($time > 1 && unknown(pwr, fast)) begin
        failures++;
        $display("FAIL %s at %0t: output went unknown", phase, $time);
    end

    task automatic wait_edges(int n);
        repeat (n) @(posedge clk);
    endtask

    int seed = 1;
    initial begin
        // 1. en driven low at time zero (from unknown: the power-up reset); clk running.
        en = 1'b0;
        phase = "en low"; wait_edges(5);
        // 2. release in mid-cycle; pwr after two edges; fast for N_FAST edges.
        phase = "wake"; #(HALF / 3) en = 1; wait_edges(N_FAST + 10);
        if (fast !== 1'b0 || pwr !== 1'b1) begin failures++; $display("FAIL wake: not in slow mode after %0d edges", N_FAST + 10); end
        // 3. en falls in mid-cycle: everything clears at once.
        phase = "clear"; #(HALF / 2) en = 0; wait_edges(4);
        // 4. wake again, then a 1 ns runt low on en while receiving.
        phase = "wake 2"; #7 en = 1; wait_edges(N_FAST + 5);
        phase = "runt low"; #(HALF / 2) en = 0; #1 en = 1; wait_edges(N_FAST + 5);
        // 5. power down, then a 1 ns runt high.
        phase = "runt high"; en = 0; wait_edges(3); #(HALF / 2) en = 1; #1 en = 0; wait_edges(6);
        // 6. a fixed-seed random walk of en.
        phase = "random";
        // en never changes within 3 ns of a clock edge here: a change on the edge is the
        // synchroniser's metastable case, which resolves either way in silicon and which a
        // logic simulation cannot judge; the runts above are placed away from edges too.
        repeat (400) begin
            #($urandom(seed) % 300 + 1);
            while ($realtime - HALF * $floor($realtime / HALF) < 3.0 ||
                   $realtime - HALF * $floor($realtime / HALF) > HALF - 3.0) #1;
            en = ~en;
            seed++;
        end
        wait_edges(N_FAST + 5);
        $display("seq_tb: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
