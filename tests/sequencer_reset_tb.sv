// ------------------------------------------------------------------------------
// sequencer_reset_tb.sv : unknown outputs of the sequencer after reset
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 125.0;

    logic clk = 1'b0;
    logic en;
    logic pre;
    logic rst;
    logic ready;

    int  unknown_outputs = 0;
    int  samples         = 0;
    bit  armed           = 1'b0;

    sequencer dut (
        .clk  (clk),
        .en   (en),
        .pre  (pre),
        .rst  (rst),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------------
    // Samples both clock levels once EN has been low over one rising edge.
    function automatic int count_unknown(logic [2:0] outputs);
        int count = 0;
        for (int index = 0; index < 3; index++) begin
            if ($isunknown(outputs[index])) count++;
        end
        return count;
    endfunction

    always @(clk) begin
        #10;
        if (armed) begin
            samples++;
            unknown_outputs += count_unknown({pre, rst, ready});
        end
    end

    // ------------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------------
    // EN starts unknown, as at power-up before the pad settles, and is then
    // driven low without a clean falling edge being guaranteed.
    initial begin
        en = 1'bx;
        #40;
        en = 1'b0;
        @(posedge clk);
        armed = 1'b1;

        repeat (3) @(posedge clk);
        #30 en = 1'b1;
        repeat (30) @(posedge clk);
        #30 en = 1'b0;
        repeat (2) @(posedge clk);
        #30 en = 1'b1;
        repeat (8) @(posedge clk);
        #30 en = 1'b0;
        repeat (3) @(posedge clk);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
