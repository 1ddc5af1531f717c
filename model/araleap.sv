// -----------------------------------------------------------------------------
// araleap.sv : real-number model of the leapfrog filter
// -----------------------------------------------------------------------------

module araleap_model #(
    // branch capacitance over the stage's integrating capacitance
    parameter real C1_INPUT    = -1.0,
    parameter real C1_DAMPING  = -1.0,
    parameter real C1_FROM2    = -1.0,
    parameter real C1_COUPLE3  = -1.0,
    parameter real C2_FROM1    = -1.0,
    parameter real C2_FROM3    = -1.0,
    parameter real C3_FROM2    = -1.0,
    parameter real C3_FROM4    = -1.0,
    parameter real C3_COUPLE1  = -1.0,
    parameter real C3_COUPLE5  = -1.0,
    parameter real C4_FROM3    = -1.0,
    parameter real C4_FROM5    = -1.0,
    parameter real C5_FROM4    = -1.0,
    parameter real C5_DAMPING  = -1.0,
    parameter real C5_COUPLE3  = -1.0,

    // op-amp DC gain, V/V
    parameter real GAIN1       = -1.0,
    parameter real GAIN2       = -1.0,
    parameter real GAIN3       = -1.0,
    parameter real GAIN4       = -1.0,
    parameter real GAIN5       = -1.0,

    // settling errors, each a share of the stage's output step in phase 2
    // (settled output less the output at the end of the previous phase 2):
    // PHASE2 is still missing at the end of phase 2, where the output is read,
    // and PHASE1 at the end of the next phase 1, where the switched branches
    // of the stages that it feeds (and its own damping branch) sample it
    parameter real SETTLING1_PHASE2 = -1.0,
    parameter real SETTLING1_PHASE1 = -1.0,
    parameter real SETTLING2_PHASE2 = -1.0,
    parameter real SETTLING2_PHASE1 = -1.0,
    parameter real SETTLING3_PHASE2 = -1.0,
    parameter real SETTLING3_PHASE1 = -1.0,
    parameter real SETTLING4_PHASE2 = -1.0,
    parameter real SETTLING4_PHASE1 = -1.0,
    parameter real SETTLING5_PHASE2 = -1.0,
    parameter real SETTLING5_PHASE1 = -1.0
) (
    input  logic clk,
    input  real  in,
    output real  out
);

    localparam int STAGES = 5;

    // -------------------------------------------------------------------------
    // Parameter check
    // -------------------------------------------------------------------------
    // Every parameter defaults to -1 so that one left out stops the run
    // instead of taking a value that belongs to no corner.
    function automatic bit settling_set(input real error);
        settling_set = error >= 0 && error < 1;
    endfunction

    initial begin
        if (C1_INPUT < 0 || C1_DAMPING < 0 || C1_FROM2 < 0 || C1_COUPLE3 < 0 ||
            C2_FROM1 < 0 || C2_FROM3 < 0 ||
            C3_FROM2 < 0 || C3_FROM4 < 0 || C3_COUPLE1 < 0 || C3_COUPLE5 < 0 ||
            C4_FROM3 < 0 || C4_FROM5 < 0 ||
            C5_FROM4 < 0 || C5_DAMPING < 0 || C5_COUPLE3 < 0)
            $fatal(1, "araleap_model: a capacitor ratio is not set");
        if (GAIN1 <= 0 || GAIN2 <= 0 || GAIN3 <= 0 || GAIN4 <= 0 || GAIN5 <= 0)
            $fatal(1, "araleap_model: an op-amp gain is not set");
        if (!settling_set(SETTLING1_PHASE2) || !settling_set(SETTLING1_PHASE1) ||
            !settling_set(SETTLING2_PHASE2) || !settling_set(SETTLING2_PHASE1) ||
            !settling_set(SETTLING3_PHASE2) || !settling_set(SETTLING3_PHASE1) ||
            !settling_set(SETTLING4_PHASE2) || !settling_set(SETTLING4_PHASE1) ||
            !settling_set(SETTLING5_PHASE2) || !settling_set(SETTLING5_PHASE1))
            $fatal(1, "araleap_model: a settling error is not set");
    end

    // -------------------------------------------------------------------------
    // Finite gain
    // -------------------------------------------------------------------------
    // With gain A the virtual ground sits at -x/A. The capacitors that stay on
    // it in phase 1 (integrating and coupling) add a share of the output step,
    // and the switched branches, which leave it at the end of phase 2, take a
    // share of the output away.
    localparam real HOLD1  = 1.0 + (1.0 + C1_COUPLE3) / GAIN1;
    localparam real HOLD2  = 1.0 + 1.0 / GAIN2;
    localparam real HOLD3  = 1.0 + (1.0 + C3_COUPLE1 + C3_COUPLE5) / GAIN3;
    localparam real HOLD4  = 1.0 + 1.0 / GAIN4;
    localparam real HOLD5  = 1.0 + (1.0 + C5_COUPLE3) / GAIN5;
    localparam real LEAK1  = (C1_INPUT + C1_DAMPING + C1_FROM2) / GAIN1;
    localparam real LEAK2  = (C2_FROM1 + C2_FROM3) / GAIN2;
    localparam real LEAK3  = (C3_FROM2 + C3_FROM4) / GAIN3;
    localparam real LEAK4  = (C4_FROM3 + C4_FROM5) / GAIN4;
    localparam real LEAK5  = (C5_FROM4 + C5_DAMPING) / GAIN5;

    // -------------------------------------------------------------------------
    // States
    // -------------------------------------------------------------------------
    // x holds each stage's output at the end of the last phase 2, x1 its
    // output at the end of the phase 1 that followed, and trial the candidate
    // settled outputs of the phase 2 being solved.
    real x       [1:STAGES];
    real x1      [1:STAGES];
    real trial   [1:STAGES];
    real settled [1:STAGES];
    real base    [1:STAGES];
    real matrix  [1:STAGES][1:STAGES];
    real input_phase1;
    real input_phase2;

    initial begin
        for (int k = 1; k <= STAGES; k++) begin
            x[k]  = 0.0;
            x1[k] = 0.0;
        end
        input_phase1 = 0.0;
    end

    // -------------------------------------------------------------------------
    // Charge balance at each virtual ground over phase 2
    // -------------------------------------------------------------------------
    // A switched branch delivers C/Ci (y[n] + y[n-1]) and a coupling capacitor
    // C/Ci (y[n] - y[n-1]). A switched branch's y[n-1] is what its left plate
    // sampled at the end of phase 1 (x1), while the integrating capacitor and
    // the couplings, which stay on the virtual ground, carry on from the end
    // of phase 2 (x). Stage 1's input plates sample the source at the ends of
    // phase 1 and phase 2, half a period apart. The result is zero when trial
    // holds the settled stage outputs of this phase 2.
    function automatic real balance(input int stage);
        case (stage)
            1: balance = HOLD1 * (trial[1] - x[1]) + LEAK1 * trial[1]
                       - (  C1_INPUT   * (input_phase2 + input_phase1)
                          - C1_DAMPING * (trial[1] + x1[1])
                          - C1_FROM2   * (trial[2] + x1[2])
                          + C1_COUPLE3 * (trial[3] - x[3]));
            2: balance = HOLD2 * (trial[2] - x[2]) + LEAK2 * trial[2]
                       - (  C2_FROM1   * (trial[1] + x1[1])
                          - C2_FROM3   * (trial[3] + x1[3]));
            3: balance = HOLD3 * (trial[3] - x[3]) + LEAK3 * trial[3]
                       - (  C3_FROM2   * (trial[2] + x1[2])
                          - C3_FROM4   * (trial[4] + x1[4])
                          + C3_COUPLE1 * (trial[1] - x[1])
                          + C3_COUPLE5 * (trial[5] - x[5]));
            4: balance = HOLD4 * (trial[4] - x[4]) + LEAK4 * trial[4]
                       - (  C4_FROM3   * (trial[3] + x1[3])
                          - C4_FROM5   * (trial[5] + x1[5]));
            5: balance = HOLD5 * (trial[5] - x[5]) + LEAK5 * trial[5]
                       - (  C5_FROM4   * (trial[4] + x1[4])
                          - C5_DAMPING * (trial[5] + x1[5])
                          + C5_COUPLE3 * (trial[3] - x[3]));
            default: balance = 0.0;
        endcase
    endfunction

    function automatic real settling_phase2(input int stage);
        case (stage)
            1: settling_phase2 = SETTLING1_PHASE2;
            2: settling_phase2 = SETTLING2_PHASE2;
            3: settling_phase2 = SETTLING3_PHASE2;
            4: settling_phase2 = SETTLING4_PHASE2;
            default: settling_phase2 = SETTLING5_PHASE2;
        endcase
    endfunction

    function automatic real settling_phase1(input int stage);
        case (stage)
            1: settling_phase1 = SETTLING1_PHASE1;
            2: settling_phase1 = SETTLING2_PHASE1;
            3: settling_phase1 = SETTLING3_PHASE1;
            4: settling_phase1 = SETTLING4_PHASE1;
            default: settling_phase1 = SETTLING5_PHASE1;
        endcase
    endfunction

    // -------------------------------------------------------------------------
    // End of phase 1: first input plate
    // -------------------------------------------------------------------------
    always @(posedge clk)
        input_phase1 <= in;

    // -------------------------------------------------------------------------
    // End of phase 2: all five stages settle together
    // -------------------------------------------------------------------------
    // The balances are linear in trial, so their values at zero and at each
    // unit vector give the system, which is solved by Gaussian elimination.
    // With x* the settled output and x the output at the end of the last
    // phase 2, each stage ends this phase 2 at x* - e2 (x* - x) and the next
    // phase 1 at x* - e1 (x* - x), with e2 and e1 its two settling errors.
    always @(negedge clk) begin : phase2
        real pivot, factor;
        input_phase2 = in;

        for (int k = 1; k <= STAGES; k++) trial[k] = 0.0;
        for (int k = 1; k <= STAGES; k++) base[k] = balance(k);
        for (int j = 1; j <= STAGES; j++) begin
            trial[j] = 1.0;
            for (int k = 1; k <= STAGES; k++) matrix[k][j] = balance(k) - base[k];
            trial[j] = 0.0;
        end
        for (int k = 1; k <= STAGES; k++) settled[k] = -base[k];

        for (int j = 1; j <= STAGES; j++) begin
            pivot = matrix[j][j];
            for (int k = j + 1; k <= STAGES; k++) begin
                factor = matrix[k][j] / pivot;
                for (int m = j; m <= STAGES; m++) matrix[k][m] = matrix[k][m] - factor * matrix[j][m];
                settled[k] = settled[k] - factor * settled[j];
            end
        end
        for (int j = STAGES; j >= 1; j--) begin
            for (int m = j + 1; m <= STAGES; m++) settled[j] = settled[j] - matrix[j][m] * settled[m];
            settled[j] = settled[j] / matrix[j][j];
        end

        for (int k = 1; k <= STAGES; k++) begin
            x1[k] = settled[k] - settling_phase1(k) * (settled[k] - x[k]);
            x[k]  = settled[k] - settling_phase2(k) * (settled[k] - x[k]);
        end
        out = x[STAGES];
    end

endmodule
