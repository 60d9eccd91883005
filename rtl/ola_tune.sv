// Successive-approximation tuner of the replica-RC loop, clocked by fref. A rising
// edge of tune, taken through two flops, starts a run of six trials, MSB first, on a
// trial bus that only the replica sees. Each trial holds rst for 4 periods and
// charge for 16, and the bit is kept when the replica is still above its threshold.
// A tune edge during a run is ignored, and the code steps once, when the last bit
// is decided, together with done.

module ola_tune (
    input  logic       fref,
    input  logic       tune,
    input  logic       rst_n,
    input  logic       above,
    output logic       rst,
    output logic       charge,
    output logic [5:0] trial,
    output logic [5:0] code,
    output logic       done
);

    localparam logic [5:0] NOMINAL = 6'd26;
    localparam int RESET_END = 3;
    localparam int CHARGE_END = 19;
    localparam int TRIAL_END = 20;

    // reset release in step with fref
    // The first flop takes rst_n itself rather than a tied-high input, so the netlist
    // needs no tie cell.
    logic reset_meta;
    logic reset_n;

    always_ff @(posedge fref or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= rst_n;
            reset_n    <= reset_meta;
        end
    end

    // tune synchroniser and edge
    logic tune_meta;
    logic tune_sync;
    logic tune_last;
    logic start;

    always_ff @(posedge fref or negedge reset_n) begin
        if (!reset_n) begin
            tune_meta <= 1'b0;
            tune_sync <= 1'b0;
            tune_last <= 1'b0;
        end else begin
            tune_meta <= tune;
            tune_sync <= tune_meta;
            tune_last <= tune_sync;
        end
    end

    assign start = tune_sync && !tune_last;

    // comparator decision
    // The comparator decides on the rising edge at which charge falls and holds its
    // latch through the low half, so the decision is taken on the falling edge in the
    // middle of that window, clear of the comparator's next evaluation.
    logic [4:0] count;
    logic       decision;

    always_ff @(negedge fref or negedge reset_n) begin
        if (!reset_n) begin
            decision <= 1'b0;
        end else if (count == TRIAL_END) begin
            decision <= above;
        end
    end

    // trial sequence
    logic       running;
    logic [5:0] mask;

    always_ff @(posedge fref or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            count   <= 5'd0;
            mask    <= 6'd0;
            trial   <= 6'd0;
            rst     <= 1'b0;
            charge  <= 1'b0;
            code    <= NOMINAL;
            done    <= 1'b0;
        end else if (!running) begin
            if (start) begin
                running <= 1'b1;
                count   <= 5'd0;
                mask    <= 6'b100000;
                rst     <= 1'b1;
                done    <= 1'b0;
            end
        end else begin
            count <= (count == TRIAL_END) ? 5'd0 : count + 5'd1;

            // The previous trial's bit is settled and the next one raised while rst
            // is high, so the replica never sees the trial bus move during a charge.
            if (count == 0) begin
                if (mask[5])
                    trial <= mask;
                else
                    trial <= (decision ? trial : trial & ~(mask << 1)) | mask;
            end

            if (count == RESET_END) begin
                rst    <= 1'b0;
                charge <= 1'b1;
            end

            if (count == CHARGE_END)
                charge <= 1'b0;

            if (count == TRIAL_END) begin
                if (mask[0]) begin
                    running <= 1'b0;
                    code    <= decision ? trial : trial & ~mask;
                    done    <= 1'b1;
                end else begin
                    mask <= mask >> 1;
                    rst  <= 1'b1;
                end
            end
        end
    end

endmodule
