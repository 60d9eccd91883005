// Self-checking bench for ola_tune against a reference model of the SAR sequence,
// with a replica model that answers each trial from its time constant.
`timescale 1ns/1ps

module ola_tune_tb;

    localparam real PERIOD = 31.25;
    localparam int RUN_EDGES = 129;

    logic       fref = 0;
    logic       tune = 0;
    logic       rst_n = 0;
    logic       above = 0;
    logic       rst, charge, done;
    logic [5:0] trial, code;

    ola_tune dut (.*);

    integer failures = 0;
    integer checks = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("failure at %0t: %s", $time, what);
    endtask

    // fref, which the bench can stop
    logic fref_on = 1;

    initial forever begin
        #(PERIOD / 2);
        if (fref_on) fref = !fref;
    end

    // replica and comparator
    // The capacitor charges from reset with the time constant of the trial code, the
    // comparator decides on every rising edge, and its latch shows the decision from
    // 10 ns after the edge to the next one. The output is unknown before that, so a
    // tuner that takes it too early reads X.
    real        rc_factor = 1.0;
    integer     charged = 0;
    logic [5:0] charged_trial;
    logic       rst_before = 0;
    logic       node_above;

    function automatic logic keeps(input logic [5:0] value, input real factor);
        keeps = factor * (0.675 + 0.0125 * value) < 1.0;
    endfunction

    always @(posedge fref) begin
        rst_before = rst;
        if (rst === 1'b1) begin
            charged = 0;
        end else if (charge === 1'b1) begin
            if (charged == 0)
                charged_trial = trial;
            else if (trial !== charged_trial)
                fail("trial moved during a charge");
            charged++;
        end
        node_above = charged * 1.0 > 16.0 * rc_factor * (0.675 + 0.0125 * charged_trial);
        above = 1'bx;
        #10 above = node_above;
    end

    // trial bus moves only while rst is high
    always @(trial) begin
        if (rst_n === 1'b1 && !(rst_before === 1'b1 && rst === 1'b1))
            fail($sformatf("trial moved to %b with rst %b", trial, rst));
    end

    // Code steps only at reset and on the edge that raises done.
    integer  code_steps = 0;
    realtime done_rise = -1.0;

    always @(posedge done) done_rise = $realtime;

    always @(code) begin
        realtime moved;
        moved = $realtime;
        #0.1;
        if (rst_n === 1'b1) begin
            code_steps++;
            if (!(done === 1'b1 && done_rise == moved))
                fail($sformatf("code moved to %0d without done rising", code));
        end
    end

    // reference model
    logic       model_meta = 0;
    logic       model_reset_n = 0;
    logic       model_tune_meta = 0;
    logic       model_tune_sync = 0;
    logic       model_tune_last = 0;
    integer     model_position = -1;
    logic [5:0] model_trial = 0;
    logic [5:0] model_kept = 0;
    logic [5:0] model_code = 26;
    logic       model_rst = 0;
    logic       model_charge = 0;
    logic       model_done = 0;

    task automatic model_clear;
        model_meta = 0;
        model_reset_n = 0;
        model_tune_meta = 0;
        model_tune_sync = 0;
        model_tune_last = 0;
        model_position = -1;
        model_trial = 0;
        model_code = 26;
        model_rst = 0;
        model_charge = 0;
        model_done = 0;
    endtask

    always @(negedge rst_n) model_clear();

    always @(posedge fref) begin
        logic was_released;
        logic start;
        int   index;
        int   phase;
        if (rst_n === 1'b1) begin
            was_released = model_reset_n;
            model_reset_n = model_meta;
            model_meta = 1;
            if (was_released) begin
                start = model_tune_sync && !model_tune_last;
                model_tune_last = model_tune_sync;
                model_tune_sync = model_tune_meta;
                model_tune_meta = tune;
                if (model_position >= 0)
                    model_position++;
                else if (start)
                    model_position = 0;
                if (model_position == 6 * 21) begin
                    model_code = model_kept;
                    model_done = 1;
                    model_rst = 0;
                    model_charge = 0;
                    model_position = -1;
                end else if (model_position >= 0) begin
                    index = model_position / 21;
                    phase = model_position % 21;
                    if (model_position == 0) begin
                        model_kept = 0;
                        model_done = 0;
                    end
                    if (phase == 1)
                        model_trial = model_kept | (6'b100000 >> index);
                    if (phase == 20 && keeps(model_trial, rc_factor))
                        model_kept = model_trial;
                    model_rst = phase < 4;
                    model_charge = phase >= 4 && phase < 20;
                end
            end
        end
        #2;
        if (rst_n !== 1'bx)
            compare("edge");
    end

    task automatic compare(input string where);
        checks++;
        if ({rst, charge, trial, code, done} !== {model_rst, model_charge, model_trial, model_code, model_done})
            fail($sformatf("%s: rst %b charge %b trial %0d code %0d done %b, model %b %b %0d %0d %b", where,
                           rst, charge, trial, code, done, model_rst, model_charge, model_trial, model_code,
                           model_done));
    endtask

    // stimulus
    integer seed = 5;

    // Inputs move at a random phase, clear of both fref edges.
    task automatic after_edge;
        @(posedge fref);
        #(2 + $urandom(seed) % 12);
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge fref);
    endtask

    function automatic logic [5:0] expected_code(input real factor);
        expected_code = 0;
        for (int value = 0; value < 64; value++)
            if (keeps(value[5:0], factor))
                expected_code = value[5:0];
    endfunction

    // One run from a tune edge: the code against the closed form, and its length.
    task automatic run(input real factor, input string name);
        int   count;
        logic seen_low;
        rc_factor = factor;
        after_edge();
        tune = 1;
        count = 0;
        seen_low = 0;
        do begin
            @(posedge fref);
            count++;
            #3;
            if (done === 1'b0)
                seen_low = 1;
        end while (!(seen_low && done === 1'b1) && count < 400);
        checks++;
        if (count != RUN_EDGES)
            fail($sformatf("%s: done after %0d fref edges, not %0d", name, count, RUN_EDGES));
        checks++;
        if (code !== expected_code(factor))
            fail($sformatf("%s: code %0d for RC factor %0.4f, expected %0d", name, code, factor,
                           expected_code(factor)));
        edges($urandom % 6);
        after_edge();
        tune = 0;
        edges(4);
    endtask

    integer first_steps;
    logic [5:0] good_code;

    initial begin
        // power-up and release
        #1 rst_n = 1'bx;
        #20 rst_n = 0;
        #2 compare("reset");
        edges(5);
        after_edge();
        rst_n = 1;
        edges(10);

        // The ends first: every trial above gives 63, none gives 0.
        run(0.60, "saturated high");
        run(1.60, "saturated low");
        run(1.481, "code 0 just kept");
        run(1.482, "code 0 just missed");
        run(0.6835, "code 63 just kept");
        run(0.6845, "code 63 just missed");

        // the RC factors of the plan's crossings and tt either side of code 26
        run(0.708, "crossings low");
        run(1.367, "crossings high");
        run(0.997, "just below nominal");
        run(1.003, "just above nominal");

        // every code, the RC factor half an LSB above it
        for (int value = 0; value < 64; value++)
            run(1.0 / (0.675 + 0.0125 * (value + 0.5)), $sformatf("sweep %0d", value));

        // Code steps once a run, on the done edge.
        first_steps = code_steps;
        run(0.8, "step once");
        checks++;
        if (code_steps - first_steps > 1)
            fail($sformatf("code moved %0d times in one run", code_steps - first_steps));

        // tune edges during a run are ignored
        rc_factor = 1.21;
        after_edge();
        tune = 1;
        edges(30);
        repeat (4) begin
            after_edge();
            tune = 0;
            edges($urandom % 8 + 1);
            after_edge();
            tune = 1;
            edges($urandom % 8 + 1);
        end
        edges(100);
        checks++;
        if (!(done === 1'b1 && code === expected_code(1.21)))
            fail("run with tune edges inside it did not end on its own code");
        edges(200);
        checks++;
        if (!(done === 1'b1 && rst === 1'b0 && charge === 1'b0))
            fail("a tune edge inside a run started another run");
        after_edge();
        tune = 0;
        edges(4);

        // rst_n in the middle of a run, during a charge and during a reset
        for (int point = 0; point < 2; point++) begin
            rc_factor = 0.9;
            after_edge();
            tune = 1;
            edges(point == 0 ? 50 : 64);
            #5 rst_n = 0;
            #1 compare("reset during a run");
            checks++;
            if (!(code === 6'd26 && done === 1'b0 && rst === 1'b0 && charge === 1'b0))
                fail("rst_n did not return the tuner to idle at code 26");
            tune = 0;
            edges(4);
            after_edge();
            rst_n = 1;
            edges(6);
        end

        // tune held high across a release starts a run
        after_edge();
        rst_n = 0;
        rc_factor = 1.1;
        tune = 1;
        edges(3);
        after_edge();
        rst_n = 1;
        edges(140);
        checks++;
        if (!(done === 1'b1 && code === expected_code(1.1)))
            fail("tune high at the release did not run");
        after_edge();
        tune = 0;
        edges(4);

        // fref stopping mid-run keeps the last good code, with done low
        run(0.95, "before the stop");
        good_code = code;
        rc_factor = 1.25;
        after_edge();
        tune = 1;
        edges(47);
        #5 fref_on = 0;
        #5000;
        checks++;
        if (!(code === good_code && done === 1'b0))
            fail($sformatf("fref stopped with the clock high: code %0d done %b, last good code %0d", code, done,
                           good_code));
        fref_on = 1;
        edges(100);
        checks++;
        if (!(code === expected_code(1.25) && done === 1'b1))
            fail("the run did not finish after fref came back");
        after_edge();
        tune = 0;
        edges(4);

        good_code = code;
        rc_factor = 0.85;
        after_edge();
        tune = 1;
        edges(90);
        #20 fref_on = 0;
        #5000;
        checks++;
        if (!(code === good_code && done === 1'b0))
            fail("fref stopped with the clock low: the last good code did not stay");
        rst_n = 0;
        #1 compare("reset with fref stopped");
        tune = 0;
        fref_on = 1;
        edges(3);
        after_edge();
        rst_n = 1;
        edges(6);

        // random traffic
        for (int i = 0; i < 300; i++) begin
            rc_factor = 0.55 + ($urandom % 1100) / 1000.0;
            after_edge();
            case ($urandom % 8)
                0: rst_n = 0;
                1, 2: rst_n = 1;
                default: tune = $urandom % 2;
            endcase
            edges($urandom % 40);
        end
        rst_n = 1;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
