// -----------------------------------------------------------------------------
// araleap_tb.sv : drives the filter model from a sample file
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module araleap_tb;

    // one line per clock: source at the end of phase 1, then of phase 2
    parameter string STIMULUS = "stimulus.txt";
    parameter string RESPONSE = "response.txt";

    localparam real HALF_PERIOD = 62.5;

    logic clk = 1'b0;
    real  in  = 0.0;
    real  out;

    araleap_model #(
`include "parameters.svh"
    ) dut (
        .clk (clk),
        .in  (in),
        .out (out)
    );

    // -------------------------------------------------------------------------
    // Clock by clock
    // -------------------------------------------------------------------------
    // Phase 1 ends on the rising clock and phase 2 on the falling clock. The
    // input changes a quarter period before each end.
    initial begin : drive
        int  stimulus, response, fields, cycles;
        real phase1, phase2;

        stimulus = $fopen(STIMULUS, "r");
        response = $fopen(RESPONSE, "w");
        if (stimulus == 0 || response == 0)
            $fatal(1, "araleap_tb: cannot open %s or %s", STIMULUS, RESPONSE);

        cycles = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%f %f\n", phase1, phase2);
            if (fields != 2) begin
                if (!$feof(stimulus) || fields > 0)
                    $fatal(1, "araleap_tb: unreadable line after cycle %0d", cycles);
                break;
            end
            in = phase1;
            #(HALF_PERIOD / 2) clk = 1'b1;
            #(HALF_PERIOD / 2) in = phase2;
            #(HALF_PERIOD / 2) clk = 1'b0;
            #(HALF_PERIOD / 2) $fwrite(response, "%.15e %.15e\n", phase2, out);
            cycles++;
        end

        if (cycles == 0)
            $fatal(1, "araleap_tb: %s holds no samples", STIMULUS);
        $fclose(stimulus);
        $fclose(response);
        $display("cycles %0d", cycles);
        $finish;
    end

endmodule
