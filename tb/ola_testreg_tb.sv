// Self-checking bench for ola_testreg against a reference model of the register.
`timescale 1ns/1ps

module ola_testreg_tb;

    logic       tck = 0;
    logic       tdi = 0;
    logic       tld = 0;
    logic       trst_n = 1;
    logic       bw_sel = 0;
    logic [1:0] gain = 0;
    logic [5:0] code = 6'd26;
    logic       tdo, bw5, g0, g1, g2, g3, tap1, tap2, tap3, tap4, tap5, tap6, bus_off;
    logic [5:0] trim;

    ola_testreg dut (.*);

    // reference model
    logic [14:0] model_shift = 0;
    logic [14:0] model_update = 0;
    integer     failures = 0;
    integer     checks = 0;

    function automatic logic [18:0] expected(input logic [14:0] update, input logic bw_in, input logic [1:0] gain_in,
                                             input logic [5:0] code_in);
        logic [1:0] gain_code;
        logic [5:0] taps;
        logic       bw;
        logic [5:0] trim_code;
        gain_code = update[7] ? update[5:4] : gain_in;
        bw        = update[7] ? update[6] : bw_in;
        trim_code = update[14] ? update[13:8] : code_in;
        taps = 6'b0;
        if (update[3] && update[2:0] >= 1 && update[2:0] <= 6)
            taps[update[2:0] - 1] = 1'b1;
        // {trim5..trim0, bw5, g3, g2, g1, g0, tap6..tap1, bus_off, spare}
        expected = {trim_code, bw, gain_code == 2'd3, gain_code == 2'd2, gain_code == 2'd1, gain_code == 2'd0,
                    taps, taps == 6'b0, 1'b0};
    endfunction

    task automatic check(input string where);
        logic [18:0] want;
        logic [18:0] got;
        want = expected(model_update, bw_sel, gain, code);
        got  = {trim, bw5, g3, g2, g1, g0, tap6, tap5, tap4, tap3, tap2, tap1, bus_off, 1'b0};
        checks++;
        if (got !== want || tdo !== model_shift[0]) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t (%s): got %b tdo %b, want %b tdo %b", $time, where, got, tdo, want, model_shift[0]);
        end
    endtask

    task automatic clock;
        #20 tck = 1;
        if (!tld) begin
            model_shift = {tdi, model_shift[14:1]};
        end else begin
            model_update = model_shift;
            model_shift[13:8] = code;
        end
        #20 tck = 0;
    endtask

    task automatic load(input logic [14:0] word);
        tld = 0;
        for (int i = 0; i < 15; i++) begin
            tdi = word[i];
            clock();
            #1 check("shift");
        end
        tld = 1;
        clock();
        tld = 0;
        #1 check("update");
    endtask

    // Read the code back: one update edge loads it into bits 13:8, and the next
    // fourteen shifts bring those bits out on tdo after the eight of the word.
    task automatic read_back(input logic [5:0] value);
        logic [5:0] seen;
        code = value;
        tld = 1;
        clock();
        tld = 0;
        #1 check("read-back load");
        for (int i = 0; i < 14; i++) begin
            if (i >= 8)
                seen[i - 8] = tdo;
            tdi = $urandom % 2;
            clock();
            #1 check("read-back shift");
        end
        checks++;
        if (seen !== value) begin
            failures++;
            if (failures <= 10)
                $display("read-back of code %0d gave %0d on tdo", value, seen);
        end
    endtask

    integer seed = 7;

    initial begin
        // reset clears both registers
        #5 trst_n = 0;
        #25 trst_n = 1;
        #5 check("after reset");

        // tester's sequence: node 3, bus on, gain override 01, tuned code in use
        load(15'h009B);
        if (!(tap3 && g1 && !bus_off && !bw5 && trim == 6'd26)) begin
            failures++;
            $display("tester sequence did not select node 3 at 6 dB on the tuned code");
        end

        // every word of the low byte, with the pins, the code and the trim bits moving too
        for (int word = 0; word < 256; word++) begin
            bw_sel = $urandom(seed) % 2;
            gain = $urandom % 4;
            code = $urandom % 64;
            #1 check("pins");
            load({7'($urandom % 128), word[7:0]});
        end

        // every trim override, then the tuned code again with trim_sel clear
        for (int value = 0; value < 64; value++) begin
            code = $urandom % 64;
            load({1'b1, value[5:0], 8'h00});
            if (trim !== value[5:0]) begin
                failures++;
                $display("trim override %0d gave trim %0d", value, trim);
            end
            code = ~code;
            #1 check("override holds");
        end
        load({1'b0, 6'h3F, 8'h00});
        for (int value = 0; value < 64; value++) begin
            code = value[5:0];
            #1 check("trim follows code");
        end

        // tuned code on tdo
        for (int value = 0; value < 64; value++)
            read_back(value[5:0]);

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
            code = $urandom % 64;
            clock();
            #1 check("random");
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
