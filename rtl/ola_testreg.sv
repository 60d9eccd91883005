// Serial test register and decode for the filter's test bus and setting overrides.
// Bits shift in LSB first on rising tck while tld is low, and a rising tck with tld
// high copies the shift register into the update register, which alone drives the
// decode, so no analog switch moves while bits shift. The same update edge loads the
// tuner's code into bits 13:8 of the shift register for read-back on tdo. trst_n
// clears both registers and never touches the tuner.

module ola_testreg (
    input  logic       tck,
    input  logic       tdi,
    input  logic       tld,
    input  logic       trst_n,
    input  logic       bw_sel,
    input  logic [1:0] gain,
    input  logic [5:0] code,
    output logic       tdo,
    output logic       bw5,
    output logic       g0,
    output logic       g1,
    output logic       g2,
    output logic       g3,
    output logic       tap1,
    output logic       tap2,
    output logic       tap3,
    output logic       tap4,
    output logic       tap5,
    output logic       tap6,
    output logic       bus_off,
    output logic [5:0] trim
);

    logic [14:0] shift;
    logic [14:0] update;

    // shift and update
    // code comes from the fref domain unsynchronised. The tester reads it back only
    // after tune_done has risen, when it no longer moves.
    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n) begin
            shift <= 15'h0000;
        end else if (!tld) begin
            shift <= {tdi, shift[14:1]};
        end else begin
            shift[13:8] <= code;
        end
    end

    always_ff @(posedge tck or negedge trst_n) begin
        if (!trst_n) begin
            update <= 15'h0000;
        end else if (tld) begin
            update <= shift;
        end
    end

    assign tdo = shift[0];

    // field decode
    logic [2:0] node;
    logic       bus_en;
    logic [1:0] gain_override;
    logic       bandwidth_override;
    logic       override;
    logic [1:0] gain_code;
    logic [5:0] trim_override;
    logic       trim_select;

    assign node               = update[2:0];
    assign bus_en             = update[3];
    assign gain_override      = update[5:4];
    assign bandwidth_override = update[6];
    assign override           = update[7];
    assign trim_override      = update[13:8];
    assign trim_select        = update[14];

    assign bw5       = override ? bandwidth_override : bw_sel;
    assign gain_code = override ? gain_override : gain;

    assign g0 = (gain_code == 2'd0);
    assign g1 = (gain_code == 2'd1);
    assign g2 = (gain_code == 2'd2);
    assign g3 = (gain_code == 2'd3);

    assign tap1 = bus_en && (node == 3'd1);
    assign tap2 = bus_en && (node == 3'd2);
    assign tap3 = bus_en && (node == 3'd3);
    assign tap4 = bus_en && (node == 3'd4);
    assign tap5 = bus_en && (node == 3'd5);
    assign tap6 = bus_en && (node == 3'd6);

    assign bus_off = !(tap1 || tap2 || tap3 || tap4 || tap5 || tap6);

    assign trim = trim_select ? trim_override : code;

endmodule
