// ------------------------------------------------------------------------------
// sequencer.sv : wake-up sequencer, PRE and RST after enable
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer #(
    parameter int PRE_CYCLES = 6,
    parameter int RST_CYCLES = 18
) (
    input  logic clk,
    input  logic en,
    output logic pre,
    output logic rst,
    output logic ready
);

    localparam int WIDTH = $clog2(RST_CYCLES + 1);

    logic [1:0]       enable_sync;
    logic [WIDTH-1:0] count;
    logic             clear_n;

`ifdef SYNTHESIS
    assign clear_n = en;
`else
    // d_cosim applies a low EN before these processes wait on it, so the level
    // raises no event and the registers would stay unknown. The clear is held
    // off for 1 ps to turn that level into a falling edge.
    logic power_up = 1'b1;
    initial #0.001 power_up = 1'b0;
    assign clear_n = en | power_up;
`endif

    // EN synchroniser, cleared at once by EN low
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) enable_sync <= 2'b00;
        else          enable_sync <= {enable_sync[0], 1'b1};
    end

    // cycle count after the synchroniser
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            pre   <= 1'b1;
            rst   <= 1'b1;
            ready <= 1'b0;
        end else if (enable_sync[1]) begin
            if (count != WIDTH'(RST_CYCLES)) count <= count + 1'b1;
            pre   <= (count + 1'b1) < WIDTH'(PRE_CYCLES);
            rst   <= (count + 1'b1) < WIDTH'(RST_CYCLES);
            // the AVDD retiming flops release the integrators one cycle after rst falls here
            ready <= !rst;
        end
    end

endmodule
