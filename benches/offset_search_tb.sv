// Self-checking testbench of the start-up offset search against a comparator model.
`timescale 1ns / 1ps

module offset_search_tb;

    localparam real PERIOD = 20.0;                              // 50 MHz
    localparam int WAIT_CYCLES = 128;
    localparam int SETTLE_CYCLES = 8;
    localparam int VOTES = 31;
    localparam int BITS = 5;
    localparam int SYNC_STAGES = 2;
    localparam int BIT_CYCLES = SETTLE_CYCLES + VOTES;
    localparam int SEARCH_CYCLES = WAIT_CYCLES + BITS * BIT_CYCLES;
    localparam logic [4:0] FIRST_TRIAL = 5'b10000;
    localparam int LISTED_FAILURES = 200;                       // later failures are counted only

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic crossing = 1'b0;
    logic trim_override = 1'b0;
    logic [4:0] trim_value = 5'bx;
    logic [4:0] trim;
    logic cal;
    logic done;

    offset_search dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // FIGURES
    int failures = 0;
    int searches = 0;
    int reached[32];
    int resets_in_search = 0;
    int override_checks[2][2];                                  // [after done][on]
    int mixed_decisions = 0;
    int close_kept = 0;
    int close_dropped = 0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= LISTED_FAILURES)
            $display("failed at %0t: %s", $time, message);
    endfunction

    // COMPARATOR MODEL
    // The comparator's input is shorted while cal is high. Its input-referred
    // offset, the trim and the half-LSB shift all count in LSB, and crossing is
    // high while their sum is positive. Offset binary puts zero trim at 15.5.
    real offset = 0.0;
    real noise = 0.0;                                           // rms decision noise, LSB
    int noise_seed = 7;
    int stimulus_seed = 11;

    function automatic real difference();
        return offset + 15.5 - real'(trim) + (cal ? 0.5 : 0.0);
    endfunction

    // Each new value comes after a random delay, so crossing moves at any point
    // of the clock cycle. A value never lands on a rising edge, where the bench
    // and the synchroniser could read it in either order.
    initial forever begin
        real picoseconds;
        #($dist_uniform(noise_seed, 500, 23000) / 1000.0);
        picoseconds = $realtime * 1000.0;
        if (longint'(picoseconds) % 20000 == 10000)
            #0.001;
        crossing = difference() + noise * $dist_normal(noise_seed, 0, 1000) / 1000.0 > 0.0;
    end

    // SAMPLES
    // edges counts the rising clock edges since rst_n was last released, and
    // samples holds crossing as the first synchroniser stage saw it on each.
    int edges = 0;
    logic samples[0:1023];

    always @(negedge rst_n)
        edges = 0;

    always @(posedge clk)
        if (rst_n === 1'b1 && edges < 1023) begin
            edges = edges + 1;
            samples[edges] = crossing;
        end

    // REFERENCE MODEL
    // The search waits WAIT_CYCLES edges, then spends BIT_CYCLES edges on each
    // bit from the MSB and decides it on the last of them. The decision counts
    // the synchronised values of its last VOTES edges, each of which is crossing
    // as sampled SYNC_STAGES edges earlier. A high majority keeps the trial bit,
    // and the next bit is then tried.
    function automatic int highs_of(input int decision);
        int highs = 0;
        for (int vote = decision - VOTES + 1; vote <= decision; vote++)
            highs += samples[vote - SYNC_STAGES] ? 1 : 0;
        return highs;
    endfunction

    // Returns {cal, done, trim} as expected after count edges.
    function automatic logic [6:0] predict(input int count);
        logic [4:0] code;
        logic finished;
        code = FIRST_TRIAL;
        finished = 1'b0;
        for (int step = 0; step < BITS; step++) begin
            int position;
            position = BITS - 1 - step;
            if (count >= WAIT_CYCLES + (step + 1) * BIT_CYCLES) begin
                if (2 * highs_of(WAIT_CYCLES + (step + 1) * BIT_CYCLES) < VOTES)
                    code[position] = 1'b0;
                if (position > 0)
                    code[position - 1] = 1'b1;
                else
                    finished = 1'b1;
            end
        end
        return {!finished, finished, code};
    endfunction

    function automatic logic [4:0] search_code();
        return predict(edges) & 7'h1f;
    endfunction

    // Ideal end of a search without noise: the largest code at which crossing
    // is high during cal, clipped to the trim range.
    function automatic int ideal_code(input real offset_lsb);
        int code = int'($ceil(offset_lsb + 16.0)) - 1;
        return code < 0 ? 0 : code > 31 ? 31 : code;
    endfunction

    // CHECKER
    // Runs on every falling edge from the first one, which follows a rising
    // edge with rst_n low, so every output must be known from there on.
    always @(negedge clk) begin
        logic [4:0] code;
        logic calibrating, finished;
        if (^{trim, cal, done} === 1'bx) begin
            fail($sformatf("unknown output: trim %b, cal %b, done %b", trim, cal, done));
        end else begin
            {calibrating, finished, code} = predict(edges);
            if (trim !== (trim_override ? trim_value : code))
                fail($sformatf("edge %0d: trim %0d, expected %0d (override %b)", edges, trim,
                               trim_override ? trim_value : code, trim_override));
            if (cal !== calibrating)
                fail($sformatf("edge %0d: cal %b, expected %b", edges, cal, calibrating));
            if (done !== finished)
                fail($sformatf("edge %0d: done %b, expected %b", edges, done, finished));
        end
    end

    // STIMULUS
    // Changes are made a few ns after a falling edge, well away from the rising edges.
    task automatic between_edges();
        @(negedge clk);
        #($dist_uniform(stimulus_seed, 1000, 8000) / 1000.0);
    endtask

    task automatic set_override(input logic on);
        logic after_done;
        after_done = done;
        trim_override = on;
        if (on)
            trim_value = $dist_uniform(stimulus_seed, 0, 31);
        #0.5;
        override_checks[after_done][on]++;
        if (on && trim !== trim_value)
            fail($sformatf("override on: trim %0d, trim_value %0d", trim, trim_value));
        if (!on && trim !== search_code())
            fail($sformatf("override off: trim %0d, search code %0d", trim, search_code()));
    endtask

    task automatic reset_in_search();
        rst_n = 1'b0;
        #0.5;
        if (trim !== (trim_override ? trim_value : FIRST_TRIAL) || cal !== 1'b1 || done !== 1'b0)
            fail($sformatf("reset in a search: trim %0d, cal %b, done %b", trim, cal, done));
        repeat ($dist_uniform(stimulus_seed, 1, 3))
            @(negedge clk);
        between_edges();
        rst_n = 1'b1;
        resets_in_search++;
    endtask

    // One search from reset. override_from and reset_at are edge counts (0 for
    // none). Unless the override moved the trim during the search, the result
    // must be the ideal code without noise and within one code of it with 0.3 LSB
    // of noise. Half an LSB from its threshold a sample is wrong once in 21, and
    // 16 wrong samples of 31 then have a probability near 1e-13, so only a trial
    // code closer than that can be decided wrongly. One code at most lies so close.
    task automatic run_search(input real offset_lsb, input real noise_lsb, input int override_from = 0,
                              input int override_edges = 0, input int reset_at = 0,
                              input bit override_after = 1'b0);
        logic [4:0] code;
        int ideal;
        int distance;

        offset = offset_lsb;
        noise = noise_lsb;
        between_edges();
        rst_n = 1'b0;
        repeat (2)
            @(negedge clk);
        between_edges();
        rst_n = 1'b1;

        // SEARCH
        for (int clock = 0; clock < 3 * SEARCH_CYCLES && done !== 1'b1; clock++) begin
            between_edges();
            if (reset_at > 0 && edges == reset_at) begin
                reset_at = 0;
                reset_in_search();
            end
            if (override_from > 0 && edges == override_from)
                set_override(1'b1);
            if (override_from > 0 && edges == override_from + override_edges / 2 && trim_override)
                set_override(1'b1);
            if (override_from > 0 && edges == override_from + override_edges)
                set_override(1'b0);
        end
        if (trim_override)
            set_override(1'b0);
        if (done !== 1'b1) begin
            fail($sformatf("done did not rise (offset %.2f LSB)", offset_lsb));
            return;
        end
        if (edges != SEARCH_CYCLES)
            fail($sformatf("done rose %0d edges after reset, expected %0d", edges, SEARCH_CYCLES));

        // RESULT
        code = trim;
        searches++;
        reached[code]++;
        ideal = ideal_code(offset_lsb);
        distance = int'(code) - ideal;
        if (override_from == 0) begin
            if (noise_lsb == 0.0 && distance != 0)
                fail($sformatf("offset %.2f LSB without noise ended on %0d, ideal %0d", offset_lsb, code, ideal));
            if (distance > 1 || distance < -1)
                fail($sformatf("offset %.2f LSB ended on %0d, more than one code from %0d", offset_lsb, code, ideal));
        end

        // VOTES
        for (int step = 0; step < BITS; step++) begin
            int highs = highs_of(WAIT_CYCLES + (step + 1) * BIT_CYCLES);
            if (highs > 0 && highs < VOTES)
                mixed_decisions++;
            if (highs >= 12 && highs <= 15)
                close_dropped++;
            if (highs >= 16 && highs <= 19)
                close_kept++;
        end

        // OVERRIDE AFTER THE SEARCH
        if (override_after) begin
            repeat (2) begin
                between_edges();
                set_override(1'b1);
                repeat ($dist_uniform(stimulus_seed, 1, 5))
                    between_edges();
                set_override(1'b0);
            end
        end
        repeat (3)
            @(negedge clk);
    endtask

    // SCHEDULE
    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with the override's value unknown, which must not reach trim
        repeat (4)
            @(negedge clk);

        // every code once, without noise
        for (int code = 0; code < 32; code++)
            run_search(code - 15.5 + $dist_uniform(stimulus_seed, -300, 300) / 1000.0, 0.0, 0, 0, 0, code % 4 == 0);

        // beyond the trim range
        run_search(-21.0, 0.0);
        run_search(21.0, 0.0);

        // noisy votes near the threshold, and exactly on it, where a trial
        // code reads high with a probability of one half
        for (int count = 0; count < 24; count++)
            run_search($dist_uniform(stimulus_seed, 0, 31) - 16.0 + $dist_uniform(stimulus_seed, -100, 100) / 1000.0,
                       0.3);
        for (int count = 0; count < 64; count++)
            run_search($dist_uniform(stimulus_seed, 1, 31) - 16.0, 0.3);

        // override in the wait, in the settling and in the votes
        run_search(3.2, 0.0, 40, 50);
        run_search(-7.7, 0.3, 130, 6);
        run_search(0.1, 0.3, 150, 60, 0, 1'b1);
        run_search(9.4, 0.0, 250, 3);
        for (int count = 0; count < 3; count++)
            run_search($dist_uniform(stimulus_seed, -16000, 16000) / 1000.0, 0.3,
                       $dist_uniform(stimulus_seed, 1, SEARCH_CYCLES - 50), $dist_uniform(stimulus_seed, 1, 40));

        // reset in the wait, in the settling, in the votes and just before the last decision
        run_search(4.3, 0.0, 0, 0, 60);
        run_search(-2.6, 0.0, 0, 0, WAIT_CYCLES + 3);
        run_search(-11.2, 0.3, 0, 0, WAIT_CYCLES + BIT_CYCLES + SETTLE_CYCLES + 5);
        run_search(12.9, 0.0, 0, 0, SEARCH_CYCLES - 1);
        for (int count = 0; count < 3; count++)
            run_search($dist_uniform(stimulus_seed, -16000, 16000) / 1000.0, 0.3, 0, 0,
                       $dist_uniform(stimulus_seed, 1, SEARCH_CYCLES - 1));

        // COVERAGE
        for (int code = 0; code < 32; code++)
            if (reached[code] == 0)
                fail($sformatf("no search ended on code %0d", code));
        for (int after_done = 0; after_done < 2; after_done++)
            for (int on = 0; on < 2; on++)
                if (override_checks[after_done][on] == 0)
                    fail($sformatf("the override was never turned %s %s a search", on ? "on" : "off",
                                   after_done ? "after" : "during"));
        if (resets_in_search < 4)
            fail($sformatf("only %0d resets in a search", resets_in_search));
        if (mixed_decisions < 10 || close_kept == 0 || close_dropped == 0)
            fail($sformatf("too few mixed votes: %0d mixed, %0d close kept, %0d close dropped",
                           mixed_decisions, close_kept, close_dropped));

        $display("mixed decisions %0d, close kept %0d, close dropped %0d, resets in a search %0d",
                 mixed_decisions, close_kept, close_dropped, resets_in_search);
        $display("override checks during a search %0d on, %0d off; after %0d on, %0d off",
                 override_checks[0][1], override_checks[0][0], override_checks[1][1], override_checks[1][0]);
        if (failures > LISTED_FAILURES)
            $display("%0d further failures not listed", failures - LISTED_FAILURES);
        $display("searches = %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
