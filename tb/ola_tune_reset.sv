// Reset test: from an unknown power-up state, rst_n alone must make every output known.
`timescale 1ns/1ps

module ola_tune_reset;

    logic       fref = 1'bx;
    logic       tune = 1'bx;
    logic       rst_n = 1'bx;
    logic       above = 1'bx;
    logic       rst, charge, done;
    logic [5:0] trial, code;

    ola_tune dut (.*);

    logic [14:0] outputs;
    assign outputs = {rst, charge, trial, code, done};

    integer unknowns = 0;

    task automatic count_unknowns;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknowns++;

        // idle: nominal code, done low, replica switches open
        if (!(code === 6'd26 && done === 1'b0 && rst === 1'b0 && charge === 1'b0))
            unknowns++;
    endtask

    initial begin
        // rst_n asserts without fref
        #10 rst_n = 0;
        #10 count_unknowns();

        // fref starts while rst_n is held, with tune and above still unknown
        fref = 0;
        repeat (8) #15.625 fref = !fref;
        count_unknowns();

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
