`timescale 1ns / 1ps

// Self-checking testbench of heron_ctrl against a cycle-level model of the datasheet's behaviour.
module heron_ctrl_tb;

    localparam int Period = 10;
    localparam int CountLimit = 1023;
    localparam int ShownMismatches = 10;

    // start-up, in clocks after the internal reset falls
    localparam int SyncClocks = 2;
    localparam int PrechargeEnd = 100;
    localparam int TrimEnd = PrechargeEnd + 100;
    localparam int HandoverEnd = TrimEnd + 1;
    localparam int SettleEnd = HandoverEnd + 128;
    localparam int TimeoutClocks = 64;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic read = 1'b0;
    logic sdi = 1'b0;
    logic hit = 1'b0;
    logic arm = 1'b0;
    logic clr, rsta, zpre, zfast, sdo;

    heron_ctrl dut (.*);

    always #(Period / 2.0) clk = !clk;

    int seed;
    int cycles;
    int failures = 0;
    int mismatches_shown = 0;
    string activity = "power-up";

    // reference model
    // Each history holds the input as sampled at the last three rising edges, newest in bit 0,
    // so bit 1 is the synchronised level and bit 2 the one before it.
    logic [2:0] hit_history, arm_history, test_history, read_history;
    int  edges_since_release;
    int  clocks_running;
    int  armed_clocks;
    int  model_count;
    int  model_shift;
    bit  model_clr, model_rsta, model_zpre, model_zfast;

    // what the model saw, for the summary
    int reads_seen = 0;
    int saturated_reads = 0;
    int colliding_reads = 0;
    int timeouts_seen = 0;
    int resets_seen = 0;

    function automatic void model_reset();
        hit_history = '0;
        arm_history = '0;
        test_history = '0;
        read_history = '0;
        edges_since_release = 0;
        clocks_running = 0;
        armed_clocks = 0;
        model_count = 0;
        model_shift = 0;
        model_clr = 1'b1;
        model_rsta = 1'b1;
        model_zpre = 1'b1;
        model_zfast = 1'b0;
    endfunction

    function automatic void model_clock();
        bit hit_level, hit_rise, arm_level, test_level, read_level, read_rise;

        if (!rst_n) begin
            model_reset();
            return;
        end
        if (edges_since_release < SyncClocks) begin
            edges_since_release++;
            return;
        end

        hit_level = hit_history[1];
        hit_rise = hit_history[1] && !hit_history[2];
        arm_level = arm_history[1];
        test_level = test_history[1];
        read_level = read_history[1];
        read_rise = read_history[1] && !read_history[2];

        // start-up sequence and CLR
        if (clocks_running < SettleEnd) clocks_running++;
        model_zpre = clocks_running < PrechargeEnd;
        model_zfast = clocks_running >= PrechargeEnd && clocks_running < TrimEnd;
        model_rsta = clocks_running < HandoverEnd;
        model_clr = clocks_running < SettleEnd || hit_level || armed_clocks >= TimeoutClocks;

        // armed time-out
        if (arm_level && !hit_level) begin
            if (armed_clocks == TimeoutClocks - 1) timeouts_seen++;
            if (armed_clocks < TimeoutClocks) armed_clocks++;
        end else begin
            armed_clocks = 0;
        end

        // test count and read-out
        if (read_rise) begin
            reads_seen++;
            if (model_count == CountLimit) saturated_reads++;
            if (hit_rise && test_level) colliding_reads++;
            model_shift = model_count;
            model_count = (hit_rise && test_level) ? 1 : 0;
        end else begin
            if (read_level) model_shift = ((model_shift << 1) | sdi) & CountLimit;
            if (hit_rise && test_level && model_count < CountLimit) model_count++;
        end

        hit_history = {hit_history[1:0], hit};
        arm_history = {arm_history[1:0], arm};
        test_history = {test_history[1:0], test};
        read_history = {read_history[1:0], read};
    endfunction

    initial model_reset();
    always @(posedge clk) model_clock();
    always @(negedge rst_n) begin
        model_reset();
        resets_seen++;
    end

    // comparison, away from the rising edge
    function automatic void fail(string what);
        failures++;
        if (mismatches_shown < ShownMismatches) begin
            mismatches_shown++;
            $display("mismatch at %0.1f ns during %s: %s", $realtime, activity, what);
        end
    endfunction

    function automatic void compare_pin(string name, logic seen, logic expected);
        if (seen !== expected) fail($sformatf("%s is %b, the model gives %b", name, seen, expected));
    endfunction

    function automatic void compare_outputs();
        compare_pin("CLR", clr, model_clr);
        compare_pin("RSTA", rsta, model_rsta);
        compare_pin("ZPRE", zpre, model_zpre);
        compare_pin("ZFAST", zfast, model_zfast);
        compare_pin("SDO", sdo, model_shift[9]);
    endfunction

    always @(negedge clk) compare_outputs();
    always @(negedge rst_n) #1 compare_outputs();
    initial #1 compare_outputs();

    // stimulus helpers
    function automatic int pick(int low, int high);
        return low + int'({1'b0, $random(seed)} % (high - low + 1));
    endfunction

    task automatic falling_edges(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic hit_pulses(int count);
        repeat (count) begin
            @(negedge clk) hit = 1'b1;
            falling_edges(3);
            hit = 1'b0;
            falling_edges(2);
        end
    endtask

    // Reset held across rising edges, or a short pulse over one falling edge with no rising
    // edge inside it.
    task automatic reset_for(int clocks);
        @(negedge clk);
        #2 rst_n = 1'b0;
        falling_edges(clocks);
        #2 rst_n = 1'b1;
    endtask

    task automatic short_reset();
        @(posedge clk);
        #3 rst_n = 1'b0;
        #4 rst_n = 1'b1;
    endtask

    task automatic wait_start_up();
        falling_edges(SyncClocks + SettleEnd + 2);
    endtask

    // READ rises on a falling edge. The MSB is on SDO after the third rising edge and one bit
    // follows on each later edge. With hold 22 or more, the ten SDI bits that entered at the
    // fourth to thirteenth edges come out after the thirteenth to twenty-second.
    task automatic read_count(output int value, output int echoed, input int hold, input int pattern);
        value = 0;
        echoed = 0;
        @(negedge clk) read = 1'b1;
        for (int edge_index = 1; edge_index <= hold; edge_index++) begin
            sdi = (edge_index >= 4 && edge_index <= 13) ? pattern[13 - edge_index] : 1'(pick(0, 1));
            @(posedge clk);
            @(negedge clk);
            if (edge_index >= 3 && edge_index <= 12) value = (value << 1) | sdo;
            if (edge_index >= 13 && edge_index <= 22) echoed = (echoed << 1) | sdo;
        end
        read = 1'b0;
        sdi = 1'b0;
        falling_edges(3);
    endtask

    task automatic expect_count(int expected, string what);
        int value, echoed;
        read_count(value, echoed, 14, 0);
        if (value !== expected) fail($sformatf("%s read %0d, expected %0d", what, value, expected));
    endtask

    // directed cases
    task automatic power_up();
        activity = "power-up";
        falling_edges(20);
        #2 rst_n = 1'b1;
        wait_start_up();
    endtask

    task automatic read_bit_by_bit();
        int value, echoed;
        activity = "read-out bit by bit";
        test = 1'b1;
        expect_count(0, "count after start-up");
        hit_pulses(613);
        read_count(value, echoed, 24, 10'b0110101001);
        if (value !== 613) fail($sformatf("count read %0d, expected 613", value));
        if (echoed !== 10'b0110101001) fail($sformatf("SDI came back as %b", echoed[9:0]));
    endtask

    task automatic count_past_limit();
        activity = "count past 1023";
        test = 1'b1;
        hit_pulses(CountLimit + 7);
        expect_count(CountLimit, "saturated count");
        expect_count(0, "count after the saturated read");
        hit_pulses(3);
        test = 1'b0;
        hit_pulses(4);
        test = 1'b1;
        expect_count(3, "count with TEST low for four hits");
    endtask

    // The hit rises offset falling edges after READ (before it when negative), with four hits
    // counted ahead. A hit synchronised in the copying cycle must go into the new count.
    task automatic hit_across_read(int offset);
        int first, second, echoed;
        activity = $sformatf("hit %0d clocks from READ", offset);
        test = 1'b1;
        hit_pulses(4);
        falling_edges(3);
        fork
            begin
                falling_edges((offset > 0 ? offset : 0) + 1);
                hit = 1'b1;
                falling_edges(3);
                hit = 1'b0;
            end
            begin
                falling_edges(offset < 0 ? -offset : 0);
                read_count(first, echoed, 14, 0);
            end
        join
        falling_edges(4);
        read_count(second, echoed, 14, 0);
        if (first !== 4 + (offset < 0)) fail($sformatf("first read %0d, expected %0d", first, 4 + (offset < 0)));
        if (second !== (offset >= 0)) fail($sformatf("second read %0d, expected %0d", second, offset >= 0));
    endtask

    // ARM is synchronised by the second rising edge and counted from the third, so the time-out
    // flag is set at the 66th and CLR rises at the 67th.
    task automatic armed_timeout();
        activity = "armed time-out";
        @(negedge clk) arm = 1'b1;
        for (int edge_index = 1; edge_index <= 70; edge_index++) begin
            @(negedge clk);
            if (clr !== (edge_index >= 67)) fail($sformatf("CLR is %b after edge %0d of ARM", clr, edge_index));
        end
        arm = 1'b0;
        falling_edges(5);

        activity = "armed with a late hit";
        @(negedge clk) arm = 1'b1;
        falling_edges(60);
        hit = 1'b1;
        falling_edges(3);
        arm = 1'b0;
        hit = 1'b0;
        falling_edges(10);
    endtask

    task automatic reset_mid_run();
        activity = "short reset mid-run";
        test = 1'b1;
        hit_pulses(9);
        short_reset();
        wait_start_up();
        expect_count(0, "count after a short reset");

        activity = "reset held mid-run";
        hit_pulses(5);
        reset_for(7);
        hit_pulses(2);
        falling_edges(SyncClocks + SettleEnd);
        expect_count(2, "count of hits during start-up");
    endtask

    // random sequences
    // Each segment draws its own toggle rates. Inputs change once a cycle at a random point
    // between 1 and 9 ns after the rising edge, and RST_N away from the falling edge too. In a
    // latch segment ARM and HIT behave as the channel's latches do: HIT rises only while armed,
    // and CLR clears both.
    task automatic random_cycles(int total);
        int arm_choices[5] = '{0, 1, 3, 10, 30};
        int done = 0;
        activity = "random sequence";
        while (done < total) begin
            int length = pick(20, 400);
            bit like_latches = pick(0, 3) == 0;
            int hit_percent = pick(0, 3) * 12;
            int arm_percent = arm_choices[pick(0, 4)];
            int test_percent = pick(0, 2) * 2;
            int read_percent = pick(0, 2) * 5;
            int reset_chance = pick(0, 99);
            int reset_cycle = pick(0, length - 1);
            int reset_length = pick(0, 12);

            // now and then a long run for the counter to saturate
            if (pick(0, 29) == 0) begin
                length = pick(5000, 7000);
                hit_percent = 50;
                read_percent = 0;
                reset_chance = 99;
                test = 1'b1;
            end

            for (int cycle = 0; cycle < length; cycle++) begin
                @(posedge clk);
                if (reset_chance < 4 && cycle == reset_cycle) begin
                    #(pick(1, 2)) rst_n = 1'b0;
                    if (reset_length == 0) begin
                        #2 rst_n = 1'b1;
                    end else begin
                        repeat (reset_length) @(posedge clk);
                        #(pick(6, 8)) rst_n = 1'b1;
                    end
                    continue;
                end
                #(pick(1000, 8999) / 1000.0);
                if (like_latches) begin
                    if (clr && pick(0, 1)) begin
                        arm = 1'b0;
                        hit = 1'b0;
                    end else if (!arm) begin
                        arm = pick(0, 99) < 10;
                    end else if (!hit) begin
                        hit = pick(0, 99) < hit_percent;
                    end
                end else begin
                    if (pick(0, 99) < hit_percent) hit = !hit;
                    if (pick(0, 99) < arm_percent) arm = !arm;
                end
                if (pick(0, 99) < test_percent) test = !test;
                if (pick(0, 99) < read_percent) read = !read;
                sdi = 1'(pick(0, 1));
            end
            done += length;
        end
        hit = 1'b0;
        arm = 1'b0;
        read = 1'b0;
        falling_edges(4);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: +seed=N and +cycles=N are required");
            $finish(1);
        end

        power_up();
        read_bit_by_bit();
        count_past_limit();
        for (int offset = -3; offset <= 3; offset++) hit_across_read(offset);
        armed_timeout();
        reset_mid_run();
        random_cycles(cycles);

        $display("seen by the model: %0d reads (%0d at 1023, %0d with a hit in the copying cycle), %0d armed time-outs, %0d resets",
                 reads_seen, saturated_reads, colliding_reads, timeouts_seen, resets_seen);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
