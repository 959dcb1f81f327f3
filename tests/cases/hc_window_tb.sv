// Directed cases of the window counter: counts, boundaries, overload, restart, isolate, lengths.
`timescale 1ns / 1ps

module hc_window_tb;
    logic clk = 1'b0;
    always #50 clk = ~clk;

    int failures = 0;
    int passes = 0;

    task automatic check(input bit condition, input string what);
        if (condition) passes++;
        else begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, what);
        end
    endtask

    // a bound on the run, by clock count
    initial begin
        repeat (6000) @(posedge clk);
        $display("FAIL: the cases did not finish within 6000 clocks");
        $display("%0d passed, %0d failed", passes, failures + 1);
        $finish;
    end

    // window results, seen and expected: the edge or record after which each is out, its
    // count and its overload flag
    int seen_edge[$], expected_edge[$];
    logic [31:0] seen_n[$], expected_n[$];
    logic seen_overload[$], expected_overload[$];

    task automatic expect_window(input int edge_, input logic [31:0] n, input logic overloaded);
        expected_edge.push_back(edge_);
        expected_n.push_back(n);
        expected_overload.push_back(overloaded);
    endtask

    task automatic forget();
        seen_edge.delete();
        seen_n.delete();
        seen_overload.delete();
        expected_edge.delete();
        expected_n.delete();
        expected_overload.delete();
    endtask

    task automatic expect_results(input string what);
        check(seen_edge.size() == expected_edge.size(),
              $sformatf("%s: %0d results, %0d expected", what, seen_edge.size(),
                        expected_edge.size()));
        foreach (expected_edge[k]) begin
            if (k >= seen_edge.size()) break;
            check(seen_edge[k] == expected_edge[k],
                  $sformatf("%s: window %0d ends at %0d, expected %0d", what, k,
                            seen_edge[k], expected_edge[k]));
            check(seen_n[k] === expected_n[k],
                  $sformatf("%s: window %0d holds %0d counts, %0d expected", what, k,
                            seen_n[k], expected_n[k]));
            check(seen_overload[k] === expected_overload[k],
                  $sformatf("%s: window %0d overload flag %b, expected %b", what, k,
                            seen_overload[k], expected_overload[k]));
        end
        forget();
    endtask

    // ---------------------------------------------------------------------------------------
    // The window counter alone. Its inputs change 1 ns after a rising edge, so each tick's
    // inputs are sampled at the next edge, which gets the next edge number. A window started
    // by restart at edge R takes the count of edges R+1 to R+window_len, and its result is
    // out after edge R+window_len. No count is ever driven on a restart edge, since the
    // sequencer holds count low there.

    logic rst_n = 1'b1, hold = 1'b0, restart = 1'b0, count = 1'b0, overload = 1'b0;
    logic [31:0] window_len = 32'd0;
    logic [31:0] n_counts;
    logic valid, window_overload;

    hc_window unit (
        .clk, .rst_n, .hold, .restart, .count, .overload, .window_len,
        .n_counts, .valid, .window_overload
    );

    int edges = 0;

    task automatic tick(input bit c = 1'b0, input bit o = 1'b0, input bit r = 1'b0,
                        input bit h = 1'b0);
        count = c;
        overload = o;
        restart = r;
        hold = h;
        @(posedge clk);
        #1;
        edges++;
        if (valid) begin
            seen_edge.push_back(edges);
            seen_n.push_back(n_counts);
            seen_overload.push_back(window_overload);
        end
    endtask

    // hold stops the window in progress; the results so far are dropped
    task automatic idle();
        tick(.h(1'b1));
        tick(.h(1'b1));
        forget();
    endtask

    // fixed-seed count pattern
    int unsigned seed = 32'd12345;
    function automatic bit coin();
        seed = seed * 32'd1103515245 + 32'd12345;
        return seed[16];
    endfunction

    task automatic unit_cases();
        int start, driven, c, total, total_driven;
        int sums[4];

        rst_n = 1'b0;
        #1;
        check(valid === 1'b0 && n_counts === 32'd0 && window_overload === 1'b0,
              "window counter cleared by rst_n");
        tick();
        rst_n = 1'b1;
        tick();
        forget();

        // a known number of counts over one window
        window_len = 32'd100;
        tick(.r(1'b1));
        start = edges;
        driven = 0;
        for (int k = 1; k <= 100; k++) begin
            c = coin();
            driven += c;
            tick(.c(c));
        end
        check(driven > 20 && driven < 80, $sformatf("count pattern has %0d counts", driven));
        expect_window(start + 100, driven, 1'b0);
        expect_results("100-clock window");
        idle();

        // back-to-back windows with a count on every first and last clock
        window_len = 32'd20;
        tick(.r(1'b1));
        start = edges;
        total_driven = 0;
        for (int w = 0; w < 5; w++) begin
            driven = 0;
            for (int k = 1; k <= 20; k++) begin
                c = (k == 1 || k == 20) ? 1 : coin();
                driven += c;
                tick(.c(c));
            end
            total_driven += driven;
            expect_window(start + 20 * (w + 1), driven, 1'b0);
        end
        total = 0;
        foreach (seen_n[k]) total += seen_n[k];
        check(total == total_driven,
              $sformatf("back-to-back windows: %0d counted of %0d driven", total, total_driven));
        expect_results("back-to-back windows");
        idle();

        // overload in the middle, on the last clock, on the first clock, then none
        window_len = 32'd20;
        tick(.r(1'b1));
        start = edges;
        for (int w = 0; w < 5; w++) begin
            driven = 0;
            for (int k = 1; k <= 20; k++) begin
                c = coin();
                driven += c;
                tick(.c(c), .o((w == 1 && k == 10) || (w == 2 && k == 20) || (w == 3 && k == 1)));
            end
            expect_window(start + 20 * (w + 1), driven, w >= 1 && w <= 3);
        end
        expect_results("overload");
        idle();

        // a restart drops the window in progress
        window_len = 32'd50;
        tick(.r(1'b1));
        for (int k = 1; k <= 30; k++) tick(.c(coin()), .o(k == 3));
        tick(.r(1'b1));
        start = edges;
        driven = 0;
        for (int k = 1; k <= 50; k++) begin
            c = coin();
            driven += c;
            tick(.c(c));
        end
        expect_window(start + 50, driven, 1'b0);
        expect_results("restart in mid-window");
        idle();

        // hold drops the window in progress, and the restart after it starts afresh
        window_len = 32'd30;
        tick(.r(1'b1));
        for (int k = 1; k <= 20; k++) tick(.c(coin()));
        for (int k = 1; k <= 24; k++) tick(.h(1'b1));
        check(seen_edge.size() == 0, "no result across a hold");
        tick(.r(1'b1));
        start = edges;
        driven = 0;
        for (int k = 1; k <= 30; k++) begin
            c = coin();
            driven += c;
            tick(.c(c));
        end
        expect_window(start + 30, driven, 1'b0);
        expect_results("window after a hold");
        idle();

        // window_len = 0 gives no window, not one of 2^32 clocks: the clocks left are forced
        // to 3 on the way, and still no result comes
        window_len = 32'd0;
        tick(.r(1'b1));
        check(unit.running === 1'b0, "window_len 0 leaves the counter idle");
        for (int k = 1; k <= 100; k++) begin
            if (k == 20) begin
                force unit.remaining = 32'd3;
                #1 release unit.remaining;
            end
            tick(.c(coin()), .o(k == 50));
        end
        expect_results("window_len 0");
        idle();

        // window_len = 1: a result every clock
        window_len = 32'd1;
        tick(.r(1'b1));
        start = edges;
        for (int k = 1; k <= 12; k++) begin
            c = coin();
            tick(.c(c), .o(k == 5));
            expect_window(start + k, c, k == 5);
        end
        expect_results("window_len 1");
        idle();

        // window_len changed in mid-window takes effect at the next window
        window_len = 32'd30;
        tick(.r(1'b1));
        start = edges;
        sums = '{0, 0, 0, 0};
        for (int k = 1; k <= 140; k++) begin
            if (k == 11) window_len = 32'd50;
            if (k == 91) window_len = 32'd10;
            c = coin();
            if (k <= 30) sums[0] += c;
            else if (k <= 80) sums[1] += c;
            else if (k <= 130) sums[2] += c;
            else sums[3] += c;
            tick(.c(c));
        end
        expect_window(start + 30, sums[0], 1'b0);
        expect_window(start + 80, sums[1], 1'b0);
        expect_window(start + 130, sums[2], 1'b0);
        expect_window(start + 140, sums[3], 1'b0);
        expect_results("window_len changed in mid-window");
        idle();

        // The full 32 bits: window_len = 2^32 - 1 loads whole and gives no result within
        // 300 clocks. The count is then forced to 2^31 - 16 and the clocks left to 39 (a
        // forced state, not a run of 2^31 clocks), and 20 more counts take it past 2^31.
        window_len = 32'hFFFF_FFFF;
        tick(.r(1'b1));
        check(unit.remaining === 32'hFFFF_FFFE && unit.running === 1'b1,
              $sformatf("window_len 2^32-1 loads 2^32-2 clocks left, got %h", unit.remaining));
        for (int k = 1; k <= 300; k++) tick(.c(coin()));
        check(seen_edge.size() == 0, "no result within 300 clocks of a 2^32-1 window");
        force unit.counts = 32'h7FFF_FFF0;
        force unit.remaining = 32'd39;
        #1;
        release unit.counts;
        release unit.remaining;
        start = edges;
        driven = 0;
        for (int k = 1; k <= 40; k++) begin
            c = k % 2;
            driven += c;
            tick(.c(c));
        end
        expect_window(start + 40, 32'h7FFF_FFF0 + driven, 1'b0);
        expect_results("count past 2^31");
        check(unit.remaining === 32'hFFFF_FFFE, "the next window loads 2^32-2 clocks left again");
        idle();
    endtask

    // ---------------------------------------------------------------------------------------
    // The logic top, driven through comp and isolate only. Its outputs are recorded 1 ns after
    // every rising edge. The window counter sees at an edge what was recorded after the edge
    // before, so with rst_int seen falling at record E, window k of length L holds the count
    // pulses recorded from E+1+kL to E+(k+1)L, is void if rst_int is high at any of those,
    // and its result is recorded at E+(k+1)L+1.

    logic top_rst_n = 1'b1, isolate = 1'b0, comp = 1'b0;
    logic [31:0] top_len = 32'd21;
    logic rst_int, in_en, inj, top_count, top_overload, top_valid, top_window_overload;
    logic [31:0] top_n_counts;

    hc_logic top (
        .clk, .rst_n(top_rst_n), .isolate, .comp, .window_len(top_len),
        .rst_int, .in_en, .inj, .count(top_count), .overload(top_overload),
        .n_counts(top_n_counts), .valid(top_valid), .window_overload(top_window_overload)
    );

    // records of the top's outputs and window_len
    logic trace_rst_int[$], trace_in_en[$], trace_count[$], trace_overload[$];
    logic trace_valid[$], trace_window_overload[$];
    logic [31:0] trace_n[$];
    int trace_len[$];
    bit recording = 1'b0;

    always @(posedge clk) begin
        #1;
        if (recording) begin
            trace_rst_int.push_back(rst_int);
            trace_in_en.push_back(in_en);
            trace_count.push_back(top_count);
            trace_overload.push_back(top_overload);
            trace_valid.push_back(top_valid);
            trace_window_overload.push_back(top_window_overload);
            trace_n.push_back(top_n_counts);
            trace_len.push_back(int'(top_len));
        end
    end

    task automatic top_clocks(input int n);
        repeat (n) @(posedge clk);
        #2;
    endtask

    // comparator high for one clock, 10 ns after a rising edge: one injection
    task automatic comp_pulse();
        @(posedge clk);
        #10 comp = 1'b1;
        #100 comp = 1'b0;
    endtask

    task automatic wait_rst_int(input logic level);
        while (rst_int !== level) top_clocks(1);
    endtask

    task automatic top_cases();
        int fall, len, last, n, flagged, pulses_driven, first_after, isolate_start, rise, records;
        bit void_, overloaded, one_mode, mode;

        top_rst_n = 1'b0;
        recording = 1'b1;
        top_clocks(3);
        top_rst_n = 1'b1;
        wait_rst_int(1'b0);

        // comparator held high over several windows of 21 clocks, so that counts fall on
        // first and last clocks; overload rises, then falls when the run ends
        top_clocks(3);
        comp = 1'b1;
        top_clocks(110);
        comp = 1'b0;
        repeat (4) begin
            comp_pulse();
            top_clocks(7);
        end
        top_clocks(10);

        // isolate high in mid-window, for 40 clocks of isolate mode with a window of 60
        isolate = 1'b1;
        isolate_start = trace_rst_int.size();
        wait_rst_int(1'b1);
        top_len = 32'd60;
        wait_rst_int(1'b0);
        top_clocks(5);
        comp_pulse();
        top_clocks(10);
        comp_pulse();
        top_clocks(20);
        isolate = 1'b0;

        // back to integrate: five injections inside the first window
        wait_rst_int(1'b1);
        wait_rst_int(1'b0);
        first_after = trace_rst_int.size() - 1;
        top_clocks(5);
        pulses_driven = 0;
        repeat (5) begin
            comp_pulse();
            pulses_driven++;
            top_clocks(6);
        end
        top_clocks(70);
        recording = 1'b0;
        records = trace_rst_int.size();

        // results as recorded
        for (int i = 0; i < records; i++)
            if (trace_valid[i] === 1'b1) begin
                seen_edge.push_back(i);
                seen_n.push_back(trace_n[i]);
                seen_overload.push_back(trace_window_overload[i]);
            end

        // results from the bench's own count of pulses
        for (int i = 1; i < records; i++) begin
            if (!(trace_rst_int[i - 1] === 1'b1 && trace_rst_int[i] === 1'b0)) continue;
            fall = i;
            len = trace_len[i];
            if (len == 0) continue;
            for (int k = 0; ; k++) begin
                last = fall + (k + 1) * len;
                if (last + 1 >= records) break;
                void_ = 1'b0;
                overloaded = 1'b0;
                one_mode = 1'b1;
                mode = trace_in_en[fall + 1 + k * len];
                n = 0;
                for (int j = fall + 1 + k * len; j <= last; j++) begin
                    if (trace_rst_int[j] !== 1'b0) void_ = 1'b1;
                    if (trace_overload[j] === 1'b1) overloaded = 1'b1;
                    if (trace_in_en[j] !== mode) one_mode = 1'b0;
                    if (trace_count[j] === 1'b1) n++;
                end
                if (void_) break;
                check(one_mode, $sformatf("window ending at record %0d holds one mode", last));
                expect_window(last + 1, n, overloaded);
            end
        end

        flagged = 0;
        foreach (expected_edge[k]) if (expected_edge[k] < first_after && expected_overload[k]) flagged++;
        check(flagged >= 2, $sformatf("%0d windows of the long run flag overload", flagged));
        check(expected_edge.size() >= 8,
              $sformatf("%0d windows completed on the logic top", expected_edge.size()));

        // valid is a one-clock pulse for windows longer than one clock
        for (int i = 1; i < records; i++)
            if (trace_valid[i] === 1'b1)
                check(trace_valid[i - 1] !== 1'b1, $sformatf("valid high two clocks in a row at %0d", i));

        // no result from entering isolate to the end of the first window after it, which
        // holds the five injections
        rise = isolate_start;
        while (rise < records && trace_rst_int[rise] !== 1'b1) rise++;
        n = -1;
        foreach (seen_edge[k]) begin
            check(!(seen_edge[k] > rise && seen_edge[k] < first_after + 61),
                  $sformatf("result at record %0d, between entering isolate and the end of the first window after it",
                            seen_edge[k]));
            if (n < 0 && seen_edge[k] > first_after) begin
                n = seen_n[k];
                check(seen_edge[k] == first_after + 61,
                      $sformatf("first window after isolate ends at record %0d, expected %0d",
                                seen_edge[k], first_after + 61));
            end
        end
        check(n == pulses_driven,
              $sformatf("first window after isolate holds %0d counts, %0d driven", n, pulses_driven));

        expect_results("logic top");
    endtask

    initial begin
        unit_cases();
        top_cases();
        $display("%0d passed, %0d failed", passes, failures);
        $finish;
    end
endmodule
