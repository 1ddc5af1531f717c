// ------------------------------------------------------------------------------
// sequencer_tb.sv : self-checking cycle bench of the wake-up sequencer
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  PRE_CYCLES   = 6;
    localparam int  RST_CYCLES   = 18;
    localparam int  SYNC_STAGES  = 2;
    localparam int  READY_EDGES  = SYNC_STAGES + RST_CYCLES + 1;
    localparam real PERIOD       = 125.0;
    localparam real SETTLE       = 10.0;
    localparam int  MIN_CHECKS   = 1000;

    logic clk = 1'b0;
    logic en  = 1'b0;
    logic pre;
    logic rst;
    logic ready;

    int      edges_enabled      = 0;
    int      failures           = 0;
    int      checks             = 0;
    int      sequences          = 0;
    int      expected_sequences = 0;
    realtime first_edge         = -1.0;
    realtime rst_fall           = -1.0;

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
    // Rising edges seen with EN high since EN last rose. The first SYNC_STAGES
    // edges only fill the synchroniser.
    always @(posedge clk) begin
        if (en) begin
            if (edges_enabled == 0) first_edge = $realtime;
            edges_enabled <= edges_enabled + 1;
        end
    end

    always @(negedge en) begin
        edges_enabled <= 0;
        first_edge = -1.0;
        rst_fall   = -1.0;
    end

    function automatic logic expected_pre(int edges);
        return edges < SYNC_STAGES + PRE_CYCLES;
    endfunction

    function automatic logic expected_rst(int edges);
        return edges < SYNC_STAGES + RST_CYCLES;
    endfunction

    function automatic logic expected_ready(int edges);
        return edges >= READY_EDGES;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %t: %s", $realtime, message);
    endtask

    task automatic check(string where);
        logic pre_want, rst_want, ready_want;
        pre_want   = expected_pre(edges_enabled);
        rst_want   = expected_rst(edges_enabled);
        ready_want = expected_ready(edges_enabled);
        checks++;
        if (pre !== pre_want || rst !== rst_want || ready !== ready_want)
            fail($sformatf("%s, edges %0d, pre %b rst %b ready %b, expected %b %b %b",
                           where, edges_enabled, pre, rst, ready, pre_want, rst_want, ready_want));
    endtask

    // ------------------------------------------------------------------------------
    // Cycle checks
    // ------------------------------------------------------------------------------
    always @(posedge clk) begin
        #(SETTLE) check("cycle");
    end

    always @(negedge en) begin
        #1 check("clear");
    end

    // Every output change is checked on its own, so a glitch between two clock
    // edges cannot hide behind the cycle checks.
    always @(pre or rst or ready) begin
        fork
            #1 check("change");
        join_none
    end

    // ------------------------------------------------------------------------------
    // Pulse lengths
    // ------------------------------------------------------------------------------
    // Timed from the synchroniser's release, one period after the first enabled
    // edge, independent of the edge count above.
    function automatic bit near(realtime value, realtime target);
        return (value - target < 0.01) && (target - value < 0.01);
    endfunction

    always @(negedge pre) begin
        if (first_edge < 0.0 || !near($realtime - first_edge - (SYNC_STAGES - 1) * PERIOD, PRE_CYCLES * PERIOD))
            fail($sformatf("PRE fell %0.1f ns after the first enabled edge", $realtime - first_edge));
    end

    always @(negedge rst) begin
        if (first_edge < 0.0 || !near($realtime - first_edge - (SYNC_STAGES - 1) * PERIOD, RST_CYCLES * PERIOD))
            fail($sformatf("RST fell %0.1f ns after the first enabled edge", $realtime - first_edge));
        rst_fall = $realtime;
    end

    always @(posedge ready) begin
        if (rst_fall < 0.0 || !near($realtime - rst_fall, PERIOD))
            fail("READY rose without RST falling one period before");
        sequences++;
    end

    // PRE and RST may only rise through the clear.
    always @(posedge pre or posedge rst) begin
        if (en !== 1'b0) fail("PRE or RST rose with EN high");
    end

    // ------------------------------------------------------------------------------
    // EN stimulus
    // ------------------------------------------------------------------------------
    // EN changes 30 ns after a rising edge (or at a stated offset), away from the
    // edge itself, because a change at the same time is a race in any event
    // simulator.
    task automatic wait_cycles(int count);
        repeat (count) @(posedge clk);
        #30;
    endtask

    task automatic pulse(int high_cycles, int low_cycles);
        en = 1'b1;
        wait_cycles(high_cycles);
        if (high_cycles >= READY_EDGES) expected_sequences++;
        en = 1'b0;
        wait_cycles(low_cycles);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        wait_cycles(4);

        // full sequence, then held past two wraps of the count
        pulse(READY_EDGES + 64, 3);

        // EN low for a cycle at every count
        for (int edges = 1; edges <= READY_EDGES + 1; edges++) pulse(edges, 1);
        pulse(READY_EDGES + 2, 2);

        // EN low for 20 ns between two edges at every count, then a full sequence
        for (int edges = 1; edges <= READY_EDGES + 1; edges++) begin
            en = 1'b1;
            wait_cycles(edges);
            if (edges >= READY_EDGES) expected_sequences++;
            en = 1'b0;
            #20;
            en = 1'b1;
            wait_cycles(READY_EDGES + 2);
            expected_sequences++;
            en = 1'b0;
            wait_cycles(2);
        end

        // shorter than the synchroniser
        pulse(1, 2);
        pulse(SYNC_STAGES, 2);

        // high for 20 ns between edges
        en = 1'b1;
        #20;
        en = 1'b0;
        wait_cycles(2);

        // EN falls 3 ns before an edge and rises 3 ns after it
        en = 1'b1;
        wait_cycles(9);
        #(PERIOD - 33);
        en = 1'b0;
        @(posedge clk);
        #3;
        en = 1'b1;
        wait_cycles(READY_EDGES + 5);
        expected_sequences++;
        en = 1'b0;
        wait_cycles(3);

        if (checks < MIN_CHECKS) fail($sformatf("only %0d checks ran", checks));
        if (sequences != expected_sequences)
            fail($sformatf("%0d complete sequences, expected %0d", sequences, expected_sequences));

        $display("checks = %0d", checks);
        $display("sequences = %0d", sequences);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
