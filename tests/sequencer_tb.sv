// ------------------------------------------------------------------------------
// sequencer_tb.sv : self-checking cycle bench of the wake-up sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int    PRE_CYCLES  = 6;
    localparam int    RST_CYCLES  = 18;
    localparam int    SYNC_STAGES = 2;
    localparam real   PERIOD      = 125.0;
    localparam real   SETTLE      = 10.0;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic pre;
    logic rst;
    logic ready;

    int edges_enabled = 0;
    int failures      = 0;
    int checks        = 0;

    sequencer #(
        .PRE_CYCLES(PRE_CYCLES),
        .RST_CYCLES(RST_CYCLES)
    ) dut (
        .clk  (clk),
        .en   (en),
        .pre  (pre),
        .rst  (rst),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------------
    // Counts rising clock edges seen with EN high since EN last rose. The first
    // SYNC_STAGES edges only fill the synchroniser.
    always @(posedge clk) begin
        if (en) edges_enabled <= edges_enabled + 1;
    end

    always @(negedge en) edges_enabled <= 0;

    function automatic logic expected_pre(int edges);
        return edges < SYNC_STAGES + PRE_CYCLES;
    endfunction

    function automatic logic expected_rst(int edges);
        return edges < SYNC_STAGES + RST_CYCLES;
    endfunction

    function automatic logic expected_ready(int edges);
        return edges >= SYNC_STAGES + RST_CYCLES + 1;
    endfunction

    task automatic check(string where);
        logic pre_want, rst_want, ready_want;
        pre_want   = expected_pre(edges_enabled);
        rst_want   = expected_rst(edges_enabled);
        ready_want = expected_ready(edges_enabled);
        checks++;
        if (pre !== pre_want || rst !== rst_want || ready !== ready_want) begin
            failures++;
            $display("FAIL %s at %0t ns: edges %0d, pre %b rst %b ready %b, expected %b %b %b",
                     where, $time, edges_enabled, pre, rst, ready, pre_want, rst_want, ready_want);
        end
    endtask

    // ------------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------------
    // every cycle, after the outputs have settled
    always @(posedge clk) begin
        #(SETTLE) check("cycle");
    end

    // the clear is asynchronous, so it is checked right after EN falls
    always @(negedge en) begin
        #1 check("clear");
    end

    // ------------------------------------------------------------------------------
    // EN pulses
    // ------------------------------------------------------------------------------
    // EN changes are placed 30 ns after a rising edge (or at an odd offset), away
    // from the edge itself, because the order of a same-time change is a race in
    // any event simulator.
    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
        #30;
    endtask

    task automatic pulse(int high_cycles, int low_cycles);
        en = 1'b1;
        wait_cycles(high_cycles);
        en = 1'b0;
        wait_cycles(low_cycles);
    endtask

    initial begin
        wait_cycles(4);

        // full sequence, then held
        pulse(SYNC_STAGES + RST_CYCLES + 12, 3);

        // drops during PRE, between PRE and RST, at each release edge
        pulse(4, 2);
        pulse(SYNC_STAGES + PRE_CYCLES, 2);
        pulse(12, 1);
        pulse(SYNC_STAGES + RST_CYCLES, 2);
        pulse(SYNC_STAGES + RST_CYCLES + 1, 2);

        // shorter than the synchroniser
        pulse(1, 2);
        pulse(SYNC_STAGES, 2);

        // high for 20 ns between edges
        en = 1'b1;
        #20;
        en = 1'b0;
        wait_cycles(2);

        // one low cycle between two long pulses
        pulse(SYNC_STAGES + RST_CYCLES + 3, 1);

        // EN falls 3 ns before an edge and rises 3 ns after one
        en = 1'b1;
        wait_cycles(9);
        #(PERIOD - 33);
        en = 1'b0;
        @(posedge clk);
        #3;
        en = 1'b1;
        wait_cycles(SYNC_STAGES + RST_CYCLES + 5);
        en = 1'b0;
        wait_cycles(3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
