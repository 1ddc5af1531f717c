// ------------------------------------------------------------------------------
// sequencer_reset_tb.sv : unknown outputs of the sequencer after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD      = 125.0;
    localparam int  MIN_SAMPLES = 10000;

    logic free_clk = 1'b0;
    logic gate     = 1'b0;
    logic clk;
    logic pre;
    logic rst;
    logic ready;

    // EN is low from the start, so it raises no event, as it does under d_cosim.
    logic en = 1'b0;

    int unknown_outputs = 0;
    int samples         = 0;
    bit armed           = 1'b1;
    bit done            = 1'b0;

    sequencer dut (
        .clk  (clk),
        .en   (en),
        .pre  (pre),
        .rst  (rst),
        .ready(ready)
    );

    // ------------------------------------------------------------------------------
    // Clock gated by EN
    // ------------------------------------------------------------------------------
    // As in clockgen, no edge reaches the sequencer while EN is low, so the clear
    // alone must set every register. The gate opens on a falling edge.
    always #(PERIOD / 2) free_clk = ~free_clk;

    always @(negedge free_clk or negedge en) gate <= en;

    assign clk = free_clk & gate;

    // ------------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------------
    // Every nanosecond once EN has been low since the registers were last made
    // unknown.
    function automatic int count_unknown(logic [2:0] outputs);
        int count = 0;
        for (int index = 0; index < 3; index++) begin
            if ($isunknown(outputs[index])) count++;
        end
        return count;
    endfunction

    initial begin
        while (!done) begin
            #1;
            if (armed) begin
                samples++;
                if (count_unknown({pre, rst, ready}) > 0) begin
                    if (unknown_outputs < 20)
                        $display("unknown at %0t ps: pre %b rst %b ready %b", $time, pre, rst, ready);
                    unknown_outputs += count_unknown({pre, rst, ready});
                end
            end
        end
    end

    always @(negedge en) begin
        if (en === 1'b0) armed = 1'b1;
    end

    // ------------------------------------------------------------------------------
    // Unknown registers
    // ------------------------------------------------------------------------------
    task automatic scramble;
        armed = 1'b0;
        force dut.enable_sync = 'x;
        force dut.count       = 'x;
        force dut.pre         = 'x;
        force dut.rst         = 'x;
        force dut.ready       = 'x;
        #1;
        release dut.enable_sync;
        release dut.count;
        release dut.pre;
        release dut.rst;
        release dut.ready;
    endtask

    task automatic hold(int cycles);
        repeat (cycles) @(posedge free_clk);
        #30;
    endtask

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------
    initial begin
        // power-up with EN low
        hold(4);
        en = 1'b1;
        hold(30);
        en = 1'b0;
        hold(2);

        // EN low mid-count
        en = 1'b1;
        hold(8);
        en = 1'b0;
        hold(3);

        // registers unknown mid-count, then EN low
        en = 1'b1;
        hold(5);
        scramble();
        hold(1);
        en = 1'b0;
        hold(3);
        en = 1'b1;
        hold(30);

        // registers unknown after release, and EN unknown before it settles low
        scramble();
        en = 1'bx;
        hold(2);
        en = 1'b0;
        hold(3);
        en = 1'b1;
        hold(30);
        en = 1'b0;
        hold(3);

        done = 1'b1;
        if (samples < MIN_SAMPLES) begin
            $display("only %0d samples taken", samples);
            $fatal(1);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
