`timescale 1ns/1ps

module counter_tb;

    localparam real PERIOD = 1000.0 / 1.8;
    localparam real HALF = PERIOD / 2.0;
    localparam int RANDOM_SEGMENTS = 4000;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic det = 1'bx;
    logic ready = 1'bx;
    wire  pwm_en;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_applied = 1'b0;
    int edges = 0;
    int rise_edge = -1;
    int fall_edge = -1;
    int rises = 0;
    integer seed = 1187;

    umbrid_counter dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .det    (det),
        .ready  (ready),
        .pwm_en (pwm_en)
    );

    always #(HALF) clk = ~clk;

    always @(posedge clk) edges = edges + 1;
    always @(posedge pwm_en) rise_edge = edges;
    always @(negedge pwm_en) fall_edge = edges;
    always @(posedge pwm_en) if (reset_applied) rises = rises + 1;

    // reference model
    logic model_sample = 1'b0;
    logic model_ready = 1'b0;
    logic model_out = 1'b0;
    int   model_streak = 0;

    task automatic check_output(string where);
        if (reset_applied && $isunknown(pwm_en)) begin
            unknown_outputs = unknown_outputs + 1;
            $display("unknown pwm_en at %0.3f ns (%s)", $realtime, where);
        end else if (reset_applied && pwm_en !== model_out) begin
            failures = failures + 1;
            $display("mismatch at %0.3f ns (%s): pwm_en %b, model %b", $realtime, where,
                     pwm_en, model_out);
        end
    endtask

    always @(negedge rst_n) begin
        model_sample = 1'b0;
        model_ready = 1'b0;
        model_out = 1'b0;
        model_streak = 0;
    end

    always @(negedge clk) begin
        check_output("falling edge");
        if (rst_n) begin
            model_sample = det;
            model_ready = ready;
        end
    end

    // the output is compared before the design's own update lands, so with its old value
    always @(posedge clk) begin
        check_output("rising edge");
        if (rst_n) begin
            if (model_ready !== 1'b1) begin
                model_out = 1'b0;
                model_streak = 0;
            end else if (model_sample === model_out)
                model_streak = 0;
            else
                model_streak = model_streak + 1;
            if (model_streak == 7) begin
                model_out = ~model_out;
                model_streak = 0;
            end
        end
    end

    // stimulus helpers
    function automatic real random_offset();
        int picoseconds;
        picoseconds = 2000 + ($unsigned($random(seed)) % (int'(PERIOD * 1000.0) - 8000));
        if (picoseconds >= int'(HALF * 1000.0) - 2000)
            picoseconds = picoseconds + 4000;
        return picoseconds / 1000.0;
    endfunction

    task automatic hold(logic value, int samples);
        @(posedge clk);
        #(PERIOD / 4.0) det = value;
        repeat (samples) @(posedge clk);
        #(PERIOD / 4.0);
    endtask

    task automatic expect_level(logic value, string what);
        if (pwm_en !== value) begin
            failures = failures + 1;
            $display("%s: pwm_en %b, expected %b", what, pwm_en, value);
        end
    endtask

    task automatic reset_pulse(real width);
        rst_n = 1'b0;
        reset_applied = 1'b1;
        #1;
        expect_level(1'b0, "asynchronous reset");
        #(width - 1.0) rst_n = 1'b1;
    endtask

    task automatic settle_low();
        det = 1'b0;
        repeat (10) @(posedge clk);
        #(PERIOD / 4.0);
        expect_level(1'b0, "settle low");
    endtask

    // clock 1 is the first rising edge after the step
    task automatic step_case(real step_offset, real det_delay, int expected, string what);
        int first_edge;
        settle_low();
        @(posedge clk);
        #0.001 first_edge = edges;
        rise_edge = -1;
        #(step_offset + det_delay - 0.001) det = 1'b1;
        repeat (16) @(posedge clk);
        if (rise_edge - first_edge != expected) begin
            failures = failures + 1;
            $display("%s: rise at clock %0d, expected %0d", what, rise_edge - first_edge, expected);
        end else begin
            $display("%s: rise at clock %0d", what, rise_edge - first_edge);
        end
        settle_low();
    endtask

    task automatic expect_edges(int change_edge, int start_edge, int expected, string what);
        if (change_edge - start_edge != expected) begin
            failures = failures + 1;
            $display("%s: edge %0d, expected %0d", what, change_edge - start_edge, expected);
        end else begin
            $display("%s: edge %0d", what, change_edge - start_edge);
        end
    endtask

    // ready sequences, entered with ready low straight after a reset
    task automatic run_ready();
        int start_edge;
        int held_rises;

        held_rises = rises;
        det = 1'b1;
        repeat (20) @(posedge clk);
        repeat (40) begin
            @(posedge clk);
            #(PERIOD / 4.0) det = ~det;
        end
        repeat (10) begin
            hold(1'b1, 8);
            hold(1'b0, 8);
        end
        repeat (20) begin
            @(posedge clk);
            #(HALF - 30.0) det = ~det;
            #60.0 det = ~det;
        end
        det = 1'b1;
        @(posedge clk);
        #(PERIOD / 3.0) reset_pulse(2.0 * PERIOD);
        repeat (20) @(posedge clk);
        #1 expect_level(1'b0, "ready low through det patterns");
        if (rises != held_rises) begin
            failures = failures + 1;
            $display("ready low through det patterns: pwm_en rose %0d times", rises - held_rises);
        end

        // det already high, so the count starts with ready
        @(posedge clk);
        #0.001 start_edge = edges;
        rise_edge = -1;
        #(PERIOD / 4.0 - 0.001) ready = 1'b1;
        repeat (10) @(posedge clk);
        expect_edges(rise_edge, start_edge, 7, "ready rising a quarter period after an edge, det high");

        // four samples into a release count
        hold(1'b0, 4);
        start_edge = edges;
        fall_edge = -1;
        ready = 1'b0;
        repeat (3) @(posedge clk);
        expect_edges(fall_edge, start_edge, 1, "ready falling with pwm_en high");

        // ready sampled one period later from the second half of a period
        det = 1'b1;
        repeat (4) @(posedge clk);
        #0.001 start_edge = edges;
        rise_edge = -1;
        #(0.75 * PERIOD - 0.001) ready = 1'b1;
        repeat (10) @(posedge clk);
        expect_edges(rise_edge, start_edge, 8, "ready rising three quarters of a period after an edge, det high");

        // one low ready sample four samples into a count
        settle_low();
        hold(1'b1, 4);
        #(HALF - 30.0 - PERIOD / 4.0) ready = 1'b0;
        #60.0 ready = 1'b1;
        @(posedge clk);
        #0.001 start_edge = edges;
        rise_edge = -1;
        repeat (10) @(posedge clk);
        expect_edges(rise_edge, start_edge, 7, "ready low for one sample four samples into a count");
        settle_low();
    endtask

    // directed sequences
    task automatic run_directed();
        int start_edge;

        step_case(1.0, 0.0, 7, "step 1 ns after an edge, det at once");
        step_case(PERIOD - 20.0, 0.0, 8, "step 20 ns before an edge, det at once");
        step_case(PERIOD - 1.0, 4.5 * PERIOD, 12, "step 1 ns before an edge, det 4.5 periods later");
        step_case(1.0, 4.5 * PERIOD, 12, "step 1 ns after an edge, det 4.5 periods later");
        step_case(PERIOD - 1.0, 4.5 * PERIOD + 2.0, 13, "det 2 ns past the deadline");

        // six then seven samples, both ways
        settle_low();
        hold(1'b1, 6);
        det = 1'b0;
        repeat (10) @(posedge clk);
        #1 expect_level(1'b0, "six high samples");
        rise_edge = -1;
        @(posedge clk);
        #0.001 start_edge = edges;
        #(PERIOD / 4.0 - 0.001) det = 1'b1;
        repeat (7) @(posedge clk);
        #1 expect_level(1'b1, "seven high samples");
        if (rise_edge != start_edge + 7) begin
            failures = failures + 1;
            $display("seven high samples: rise %0d edges after det, expected 7",
                     rise_edge - start_edge);
        end
        hold(1'b0, 6);
        det = 1'b1;
        repeat (10) @(posedge clk);
        #1 expect_level(1'b1, "six low samples");
        hold(1'b0, 7);
        #1 expect_level(1'b0, "seven low samples");

        // glitches between falling edges are never sampled
        settle_low();
        repeat (20) begin
            @(negedge clk);
            #20.0 det = 1'b1;
            #(0.8 * PERIOD) det = 1'b0;
        end
        #1 expect_level(1'b0, "glitches between falling edges");

        // glitches across a falling edge give one sample each
        repeat (20) begin
            @(posedge clk);
            #(HALF - 30.0) det = 1'b1;
            #60.0 det = 1'b0;
            @(posedge clk);
        end
        #1 expect_level(1'b0, "isolated sampled glitches");

        // one low sample breaks a run of twelve
        hold(1'b1, 6);
        #(HALF - 30.0 - PERIOD / 4.0) det = 1'b0;
        #60.0 det = 1'b1;
        repeat (6) @(posedge clk);
        #(PERIOD / 4.0) det = 1'b0;
        repeat (4) @(posedge clk);
        #1 expect_level(1'b0, "run broken by one low sample");

        // reset in the middle of a run restarts the count
        settle_low();
        hold(1'b1, 5);
        reset_pulse(100.0);
        repeat (6) @(posedge clk);
        #1 expect_level(1'b0, "six samples after a reset in a run");
        repeat (2) @(posedge clk);
        #1 expect_level(1'b1, "eight samples after a reset in a run");

        // reset with pwm_en high
        @(posedge clk);
        #(PERIOD / 3.0) reset_pulse(3.0 * PERIOD);
        det = 1'b0;
        settle_low();
    endtask

    // random sequences
    int random_rises = 0;
    int random_falls = 0;

    task automatic run_random();
        int length;
        real first;
        real second;
        real swap;

        for (int segment = 0; segment < RANDOM_SEGMENTS; segment++) begin
            length = 1 + ($unsigned($random(seed)) % 10);
            @(posedge clk);
            #(random_offset());
            det = $random(seed);
            ready = ($unsigned($random(seed)) % 8) != 0;
            for (int slot = 0; slot < length; slot++) begin
                @(posedge clk);
                first = random_offset();
                second = random_offset();
                if (second < first) begin
                    swap = first;
                    first = second;
                    second = swap;
                end
                if (second - first < 1.0)
                    second = first + 1.0;
                case ($unsigned($random(seed)) % 100)
                    0: begin
                        #(first) rst_n = 1'b0;
                        #(second - first) rst_n = 1'b1;
                    end
                    1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15: begin
                        #(first) det = ~det;
                        #(second - first) det = ~det;
                    end
                    16, 17, 18: begin
                        #(first) ready = ~ready;
                        #(second - first) ready = ~ready;
                    end
                    default: ;
                endcase
            end
        end
    endtask

    always @(posedge pwm_en) if (reset_applied) random_rises = random_rises + 1;
    always @(negedge pwm_en) if (reset_applied && !$isunknown(pwm_en)) random_falls = random_falls + 1;

    initial begin
        // unknown det and ready before the first reset
        repeat (3) @(posedge clk);
        #(PERIOD / 3.0) rst_n = 1'b0;
        reset_applied = 1'b1;
        #1 expect_level(1'b0, "first reset");
        #(PERIOD) begin
            det = 1'b0;
            ready = 1'b0;
        end
        #(PERIOD) rst_n = 1'b1;

        run_ready();
        ready = 1'b1;
        run_directed();

        random_rises = 0;
        random_falls = 0;
        run_random();
        $display("random sequence: %0d rises, %0d falls", random_rises, random_falls);
        if (random_rises < 50 || random_falls < 50) begin
            failures = failures + 1;
            $display("random sequence too weak");
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
