// Counter against its reference model, over a fixed plan and seeded random traffic
`timescale 1ns / 1ps

module counter_tb;

    localparam real PERIOD     = 5.0;
    localparam int  MOST_EDGES = 7;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       pulse = 1'b0;
    logic [7:0] window = 8'bx;
    logic [7:0] threshold = 8'bx;

    logic [7:0] count, model_count;
    logic       decision, model_decision;
    logic       valid, model_valid;
    int         model_clocks;
    logic       model_clipped;

    counter dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .pulse     (pulse),
        .window    (window),
        .threshold (threshold),
        .count     (count),
        .decision  (decision),
        .valid     (valid)
    );

    counter_model model (
        .clk       (clk),
        .rst_n     (rst_n),
        .pulse     (pulse),
        .window    (window),
        .threshold (threshold),
        .count     (model_count),
        .decision  (model_decision),
        .valid     (model_valid),
        .clocks    (model_clocks),
        .clipped   (model_clipped)
    );

    // The clock starts after the first reset, so that the reset is asserted with no edge.
    logic clock_on = 1'b0;

    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    // tallies
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int planned = 0;
    int windows = 0;
    integer seed = 1;

    // cases of the plan, each marked when its event is seen
    typedef enum int {
        RESET_AT_ONCE, RESET_IN_RUN, RELEASE_GAP, FAST_PULSES, MOST_PULSES, SATURATION,
        FULL_COUNT_MET, SHORT_COUNT_MISSED, ZERO_THRESHOLD, WINDOW_1, WINDOW_255,
        WINDOW_256, SHORTENED_BELOW, SHORTENED_ABOVE, LENGTHENED, CASE_COUNT
    } case_name;

    bit reached[CASE_COUNT];

    function automatic string case_label(case_name name);
        case (name)
            RESET_AT_ONCE:      return "reset asserted with no clock edge";
            RESET_IN_RUN:       return "reset asserted in a running window";
            RELEASE_GAP:        return "edges between rst_n rising and the release";
            FAST_PULSES:        return "several edges in one clock";
            MOST_PULSES:        return "seven edges in one clock";
            SATURATION:         return "count held at 255 with edges to spare";
            FULL_COUNT_MET:     return "count 255 against threshold 255";
            SHORT_COUNT_MISSED: return "count 254 against threshold 255";
            ZERO_THRESHOLD:     return "count 0 against threshold 0";
            WINDOW_1:           return "window of 1 clock";
            WINDOW_255:         return "window of 255 clocks";
            WINDOW_256:         return "window 0, 256 clocks";
            SHORTENED_BELOW:    return "window shortened below the clocks run";
            SHORTENED_ABOVE:    return "window shortened above the clocks run";
            LENGTHENED:         return "window lengthened in its run";
            default:            return "unknown case";
        endcase
    endfunction

    // every output against the model, and none unknown
    task automatic check(string where);
        checks++;
        if ($isunknown(count))    unknown_outputs++;
        if ($isunknown(decision)) unknown_outputs++;
        if ($isunknown(valid))    unknown_outputs++;
        if (count !== model_count || decision !== model_decision || valid !== model_valid) begin
            failures++;
            if (failures <= 20)
                $display("counter_tb: %s at %t: count %0d decision %b valid %b, model %0d %b %b",
                         where, $time, count, decision, valid, model_count, model_decision,
                         model_valid);
        end
        if (model_valid === 1'b1) begin
            windows++;
            note_window();
        end
    endtask

    // cases seen in the model's windows
    int length_now;

    task automatic note_window();
        if (model_clipped) reached[SATURATION] = 1;
        if (threshold == 8'd255 && model_count == 8'd255 && model_decision)
            reached[FULL_COUNT_MET] = 1;
        if (threshold == 8'd255 && model_count == 8'd254 && !model_decision)
            reached[SHORT_COUNT_MISSED] = 1;
        if (threshold == 8'd0 && model_count == 8'd0 && model_decision)
            reached[ZERO_THRESHOLD] = 1;
        if (length_now == 1)   reached[WINDOW_1] = 1;
        if (length_now == 255) reached[WINDOW_255] = 1;
        if (length_now == 256) reached[WINDOW_256] = 1;
    endtask

    // Every rising clk edge once the clock runs, apart from the stimulus, which
    // counts the clocks it plans on its own.
    always @(posedge clk) begin
        #0.2;
        check("clock");
    end

    // One clock. The edges are sent after the check, clear of both clock edges, so
    // no expected count hangs on a race.
    task automatic run_clock(int edges);
        if (edges > MOST_EDGES) $fatal(1, "counter_tb: %0d edges do not fit in one clock", edges);
        @(posedge clk);
        planned++;
        #0.5;
        send(edges);
        if (edges >= 2)          reached[FAST_PULSES] = 1;
        if (edges == MOST_EDGES) reached[MOST_PULSES] = 1;
    endtask

    // edges 0.6 ns apart, the last falling 0.6 ns before the next clock edge
    task automatic send(int edges);
        repeat (edges) begin
            pulse = 1'b1;
            #0.3;
            pulse = 1'b0;
            #0.3;
        end
    endtask

    task automatic run_clocks(int clocks, int edges);
        repeat (clocks) run_clock(edges);
    endtask

    task automatic set_window(int length);
        window = 8'(length);
        length_now = (length == 0) ? 256 : length;
    endtask

    // the window is known to end at the next clock
    task automatic expect_end(string where);
        run_clock(0);
        planned++;
        checks++;
        if (valid !== 1'b1) begin
            failures++;
            $display("counter_tb: %s at %t: the window did not end at the next clock",
                     where, $time);
        end
    endtask

    // every output cleared, before any clock edge can act
    task automatic expect_cleared(string where);
        planned++;
        check(where);
        planned++;
        checks++;
        if (count !== 8'd0 || decision !== 1'b0 || valid !== 1'b0) begin
            failures++;
            $display("counter_tb: %s at %t: outputs not cleared at once", where, $time);
        end
    endtask

    // Reset mid-period. Four edges are then sent in the two clocks before the
    // release, which must not count.
    task automatic reset_and_release(int held_clocks);
        #0.2;
        rst_n = 1'b0;
        #0.1;
        expect_cleared("reset in a run");
        run_clocks(held_clocks, 3);
        rst_n = 1'b1;
        send(2);
        run_clock(2);
        reached[RELEASE_GAP] = 1;
    endtask

    // until the model has run this many clocks of its window
    task automatic run_until(int clocks, int edges);
        do run_clock(edges); while (model_clocks != clocks);
    endtask

    task automatic random_traffic(int clocks);
        int roll;
        repeat (clocks) begin
            roll = $unsigned($random(seed)) % 1000;
            if (roll < 8) set_window($unsigned($random(seed)) % 256);
            else if (roll < 12) set_window(1 + $unsigned($random(seed)) % 8);
            else if (roll < 20) threshold = $random(seed);
            run_clock($unsigned($random(seed)) % (MOST_EDGES + 1));
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // power-up reset with the inputs unknown and the clock stopped
        #1.0;
        rst_n = 1'b0;
        #0.5;
        expect_cleared("reset at power-up");
        reached[RESET_AT_ONCE] = 1;
        clock_on = 1'b1;
        run_clocks(4, 0);

        // release with edges in the gap, then short windows
        set_window(10);
        threshold = 8'd3;
        rst_n = 1'b1;
        send(2);
        run_clock(2);
        reached[RELEASE_GAP] = 1;
        run_clocks(40, 1);
        repeat (40) run_clock($unsigned($random(seed)) % 4);

        // edges faster than the clock
        run_clocks(30, MOST_EDGES);
        repeat (30) run_clock(2 + $unsigned($random(seed)) % 5);

        // saturation, in 100 clocks and in 256
        set_window(100);
        threshold = 8'd200;
        run_clocks(250, MOST_EDGES);
        set_window(0);
        threshold = 8'd255;
        run_clocks(600, MOST_EDGES);

        // Threshold 255 with one edge a clock gives 255 in every whole window, and 254
        // when one clock a window is left empty.
        set_window(255);
        run_clocks(800, 1);
        repeat (800) run_clock(model_clocks == 100 ? 0 : 1);

        // threshold 0 with no edge, and windows of 1 clock
        set_window(5);
        threshold = 8'd0;
        run_clocks(20, 0);
        set_window(1);
        run_clocks(10, 0);
        repeat (30) run_clock($unsigned($random(seed)) % (MOST_EDGES + 1));
        threshold = 8'd255;
        run_clocks(10, MOST_EDGES);
        threshold = 8'd4;
        repeat (30) run_clock($unsigned($random(seed)) % (MOST_EDGES + 1));

        // window shortened below the clocks already run, and to one past them
        set_window(200);
        threshold = 8'd50;
        run_clocks(210, 1);
        run_until(100, 1);
        set_window(20);
        expect_end("window 200 cut to 20 after 100 clocks");
        reached[SHORTENED_BELOW] = 1;
        run_until(0, 1);
        set_window(200);
        run_until(30, 2);
        set_window(31);
        expect_end("window 200 cut to 31 after 30 clocks");
        run_until(0, 1);
        set_window(200);
        run_until(30, 2);
        set_window(1);
        expect_end("window 200 cut to 1 after 30 clocks");

        // window shortened above the clocks run, and lengthened, to 0 among others
        set_window(200);
        run_until(0, 1);
        run_until(10, 1);
        set_window(50);
        reached[SHORTENED_ABOVE] = 1;
        run_clocks(120, 1);
        set_window(20);
        run_until(0, 1);
        run_until(10, 3);
        set_window(60);
        run_clocks(70, 3);
        set_window(20);
        run_until(0, 1);
        run_until(10, 1);
        set_window(0);
        reached[LENGTHENED] = 1;
        run_clocks(300, 1);

        // reset in a running window, then traffic again
        set_window(30);
        threshold = 8'd40;
        run_until(0, 1);
        run_until(15, 5);
        reached[RESET_IN_RUN] = 1;
        reset_and_release(3);
        run_clocks(100, 3);

        // seeded random traffic, with windows and thresholds changed at any clock
        random_traffic(3000);

        // one more reset at the end, after traffic
        reset_and_release(2);
        run_clocks(20, 1);

        finish_plan();
    end

    task automatic finish_plan();
        for (int name = 0; name < CASE_COUNT; name++)
            if (!reached[name]) begin
                failures++;
                $display("counter_tb: case not reached: %s", case_label(case_name'(name)));
            end
        if (checks != planned) begin
            $display("counter_tb: %0d checks run against %0d planned", checks, planned);
            $fatal(1, "counter_tb: the plan did not run whole");
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("checks = %0d", checks);
        $display("windows = %0d", windows);
        $display("counter_tb: plan complete");
        $finish;
    endtask

    // A hung bench stops with an error rather than ending quietly.
    initial begin
        #1ms;
        $fatal(1, "counter_tb: watchdog at %t", $time);
    end

endmodule
