// Reset test: from an unknown power-up state, trst_n alone must make every output known.
`timescale 1ns/1ps

module ola_testreg_reset;

    logic       tck = 0;
    logic       tdi = 0;
    logic       tld = 0;
    logic       trst_n = 1'bx;
    logic       bw_sel = 0;
    logic [1:0] gain = 0;
    logic [5:0] code = 6'd26;
    logic [5:0] trim;
    logic       tdo, bw5, g0, g1, g2, g3, tap1, tap2, tap3, tap4, tap5, tap6, bus_off;

    ola_testreg dut (.*);

    logic [19:0] outputs;
    assign outputs = {trim, tdo, bw5, g0, g1, g2, g3, tap1, tap2, tap3, tap4, tap5, tap6, bus_off, 1'b0};

    integer unknowns;

    initial begin
        #10 trst_n = 0;
        #10 unknowns = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknowns++;

        // cleared state: bus off, 10 MHz, 0 dB, the tuner's code on trim
        if (!(bus_off === 1 && tap6 === 0 && bw5 === 0 && g0 === 1 && g1 === 0 && g2 === 0 && g3 === 0
              && trim === code))
            unknowns++;

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
