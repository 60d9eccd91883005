// The register and the tuner joined as ola_leapfrog joins them, the tuned code into
// the register, so the flow times both and the crossing between their clocks.

module ola_logic (
    input  logic       tck,
    input  logic       tdi,
    input  logic       tld,
    input  logic       trst_n,
    input  logic       bw_sel,
    input  logic [1:0] gain,
    input  logic       fref,
    input  logic       tune,
    input  logic       rst_n,
    input  logic       above,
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
    output logic [5:0] trim,
    output logic       rst,
    output logic       charge,
    output logic [5:0] trial,
    output logic       tune_done
);

    logic [5:0] code;

    ola_tune tuner (
        .fref, .tune, .rst_n, .above, .rst, .charge, .trial, .code, .done(tune_done)
    );

    ola_testreg register (
        .tck, .tdi, .tld, .trst_n, .bw_sel, .gain, .code, .tdo, .bw5, .g0, .g1, .g2, .g3,
        .tap1, .tap2, .tap3, .tap4, .tap5, .tap6, .bus_off, .trim
    );

endmodule
