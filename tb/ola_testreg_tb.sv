// Self-checking bench for ola_testreg against a reference model of the register.
`timescale 1ns/1ps

module ola_testreg_tb;

    logic       tck = 0;
    logic       tdi = 0;
    logic       tld = 0;
    logic       trst_n = 1;
    logic       bw_sel = 0;
    logic [1:0] gain = 0;
    logic       tdo, bw5, g0, g1, g2, g3, tap1, tap2, tap3, tap4, tap5, tap6, bus_off;

    ola_testreg dut (.*);

    // reference model
    logic [7:0] model_shift = 0;
    logic [7:0] model_update = 0;
    integer     failures = 0;
    integer     checks = 0;

    function automatic logic [12:0] expected(input logic [7:0] update, input logic bw_in, input logic [1:0] gain_in);
        logic [1:0] code;
        logic [5:0] taps;
        logic       bw;
        code = update[7] ? update[5:4] : gain_in;
        bw   = update[7] ? update[6] : bw_in;
        taps = 6'b0;
        if (update[3] && update[2:0] >= 1 && update[2:0] <= 6)
            taps[update[2:0] - 1] = 1'b1;
        // {bw5, g3, g2, g1, g0, tap6..tap1, bus_off, spare}
        expected = {bw, code == 2'd3, code == 2'd2, code == 2'd1, code == 2'd0, taps, taps == 6'b0, 1'b0};
    endfunction

    task automatic check(input string where);
        logic [12:0] want;
        logic [12:0] got;
        want = expected(model_update, bw_sel, gain);
        got  = {bw5, g3, g2, g1, g0, tap6, tap5, tap4, tap3, tap2, tap1, bus_off, 1'b0};
        checks++;
        if (got !== want || tdo !== model_shift[0]) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t (%s): got %b tdo %b, want %b tdo %b", $time, where, got, tdo, want, model_shift[0]);
        end
    endtask

    task automatic clock;
        #20 tck = 1;
        if (!tld) model_shift = {tdi, model_shift[7:1]};
        else model_update = model_shift;
        #20 tck = 0;
    endtask

    task automatic load(input logic [7:0] word);
        tld = 0;
        for (int i = 0; i < 8; i++) begin
            tdi = word[i];
            clock();
            #1 check("shift");
        end
        tld = 1;
        clock();
        tld = 0;
        #1 check("update");
    endtask

    integer seed = 7;

    initial begin
        // reset clears both registers
        #5 trst_n = 0;
        #25 trst_n = 1;
        #5 check("after reset");

        // tester's sequence: node 3, bus on, gain override 01
        load(8'h9B);
        if (!(tap3 && g1 && !bus_off && !bw5)) begin
            failures++;
            $display("tester sequence did not select node 3 at 6 dB");
        end

        // every word, with the pins moving too
        for (int word = 0; word < 256; word++) begin
            bw_sel = $urandom(seed) % 2;
            gain = $urandom % 4;
            #1 check("pins");
            load(word[7:0]);
        end

        // asynchronous reset in the middle of a shift
        tld = 0;
        tdi = 1;
        clock();
        clock();
        #3 trst_n = 0;
        model_shift = 0;
        model_update = 0;
        #1 check("reset mid-shift");
        #10 trst_n = 1;
        #1 check("release");

        // random traffic
        for (int i = 0; i < 2000; i++) begin
            tdi = $urandom % 2;
            tld = ($urandom % 9) == 0;
            bw_sel = $urandom % 2;
            gain = $urandom % 4;
            clock();
            #1 check("random");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
