`timescale 1ns / 1ps

// Self-checking testbench of heron_ctrl against a cycle-level model of the datasheet's behaviour.
module heron_ctrl_tb;

    localparam int Period = 10;
    localparam int CountLimit = 1023;
    localparam int ShownMismatches = 10;

    localparam int TimeoutClocks = 64;
    localparam int HoldClocks = 50;

    // start-up, in clocks
    localparam int SyncClocks = 2;
    localparam int PrechargeClocks = 100;
    localparam int TrimClocks = 100;
    localparam int RetrimWaitClocks = 64;
    localparam int HandoverClocks = 2;
    localparam int SettleClocks = 128;
    localparam int MaxRetrims = 8;

    // rising edges from the release of RST_N to the first trim and to CLR falling, with no retrim
    localparam int TrimStart = SyncClocks + PrechargeClocks;
    localparam int StartUpClocks = TrimStart + TrimClocks + HandoverClocks + SettleClocks;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic read = 1'b0;
    logic sdi = 1'b0;
    logic hit = 1'b0;
    logic arm = 1'b0;
    logic clr, rsta, zpre, zfast, zhold, sdo;

    heron_ctrl dut (.*);

    always #(Period / 2.0) clk = !clk;

    int seed;
    int cycles;
    int failures = 0;
    int mismatches_shown = 0;
    string activity = "power-up";

    // rising edges since the release of RST_N, for placing stimulus in the start-up sequence
    int release_edges = 0;
    always @(posedge clk) release_edges = rst_n ? release_edges + 1 : 0;

    // reference model
    // Each history holds the input as sampled at the last three rising edges, newest in bit 0,
    // so bit 1 is the synchronised level and bit 2 the one before it.
    typedef enum {Precharge, Trim, Retrim, Handover, Settle, Running} phase_t;

    logic [2:0] hit_history, arm_history, test_history, read_history;
    int     edges_since_release;
    phase_t model_phase;
    int     phase_clocks;
    int     retrims;
    int     hold_left;
    int     armed_clocks;
    int     model_count;
    int     model_shift;
    bit     model_clr, model_rsta, model_zpre, model_zfast, model_zhold;

    // what the model saw, for the summary
    int reads_seen = 0;
    int saturated_reads = 0;
    int colliding_reads = 0;
    int timeouts_seen = 0;
    int resets_seen = 0;
    int retrims_seen = 0;

    function automatic void model_reset();
        hit_history = '0;
        arm_history = '0;
        test_history = '0;
        read_history = '0;
        edges_since_release = 0;
        model_phase = Precharge;
        phase_clocks = 0;
        retrims = 0;
        hold_left = HoldClocks;
        armed_clocks = 0;
        model_count = 0;
        model_shift = 0;
        model_clr = 1'b1;
        model_rsta = 1'b1;
        model_zpre = 1'b1;
        model_zfast = 1'b0;
        model_zhold = 1'b1;
    endfunction

    function automatic void enter(phase_t phase);
        model_phase = phase;
        phase_clocks = 0;
    endfunction

    function automatic void model_clock();
        bit hit_level, hit_rise, arm_level, test_level, read_level, read_rise, counted;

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

        // A HIT edge counts if it was seen in a Running clock.
        counted = hit_rise && test_level && model_phase == Running;

        // start-up sequence
        if (model_phase != Running) phase_clocks++;
        case (model_phase)
            Precharge: if (phase_clocks == PrechargeClocks) enter(Trim);
            Trim:
                if (arm_level && retrims < MaxRetrims) begin
                    retrims++;
                    retrims_seen++;
                    enter(Retrim);
                end else if (phase_clocks == TrimClocks) begin
                    enter(Handover);
                end
            Retrim:    if (phase_clocks == RetrimWaitClocks) enter(Trim);
            Handover:  if (phase_clocks == HandoverClocks) enter(Settle);
            Settle:    if (phase_clocks == SettleClocks) enter(Running);
            default: ;
        endcase

        // outputs for the coming clock
        model_zpre = model_phase == Precharge;
        model_zfast = model_phase == Trim;
        model_rsta = model_phase != Settle && model_phase != Running;
        case (model_phase)
            Running: model_clr = hit_level || armed_clocks >= TimeoutClocks;
            Trim:    model_clr = retrims == MaxRetrims;
            default: model_clr = 1'b1;
        endcase

        // ZHOLD
        // Low in Trim and in the first clock of Handover, otherwise high through start-up. Once
        // running, high while the synchronised ARM or CLR is and for HoldClocks after both are low.
        if (model_phase != Running) begin
            model_zhold = !(model_phase == Trim || (model_phase == Handover && phase_clocks == 0));
            hold_left = HoldClocks;
        end else if (model_clr || arm_level) begin
            model_zhold = 1'b1;
            hold_left = HoldClocks;
        end else begin
            model_zhold = hold_left > 0;
            if (hold_left > 0) hold_left--;
        end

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
            if (counted) colliding_reads++;
            model_shift = model_count;
            model_count = counted ? 1 : 0;
        end else begin
            if (read_level) model_shift = ((model_shift << 1) | sdi) & CountLimit;
            if (counted && model_count < CountLimit) model_count++;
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
        compare_pin("ZHOLD", zhold, model_zhold);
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
        falling_edges(StartUpClocks + 2);
    endtask

    // Returns on the falling edge after the given rising edge since the release. A level set
    // there is seen synchronised in the clock that ends three rising edges later.
    task automatic after_release_edge(int edge_number);
        if (release_edges > edge_number)
            fail($sformatf("stimulus for edge %0d came at edge %0d", edge_number, release_edges));
        while (release_edges < edge_number) @(negedge clk);
    endtask

    // Follows one start-up from the release, up to the given edge at most. It returns the trims
    // started (rises of ZFAST), the edge that ended Handover (RSTA falls) and the edge after which
    // CLR is low in running, or 0 for those not seen.
    task automatic watch_start_up(input int limit, output int trims, output int settle_edge,
                                  output int clr_edge);
        bit trimming = 1'b0;
        trims = 0;
        settle_edge = 0;
        clr_edge = 0;
        while (clr_edge == 0 && release_edges < limit) begin
            @(negedge clk);
            if (zfast && !trimming) trims++;
            trimming = zfast;
            if (!rsta && settle_edge == 0) settle_edge = release_edges;
            if (!rsta && !clr) clr_edge = release_edges;
        end
    endtask

    // ZHOLD must stay high for HoldClocks clocks after CLR falls, with ARM low by then.
    task automatic expect_hold_after_clr(string what);
        int held = 0;
        while (clr) @(negedge clk);
        while (zhold && held <= HoldClocks) begin
            held++;
            @(negedge clk);
        end
        if (held != HoldClocks) fail($sformatf("ZHOLD held %0d clocks after CLR fell %s, expected %0d",
                                               held, what, HoldClocks));
    endtask

    task automatic expect_reset_levels(string what);
        if (clr !== 1'b1 || rsta !== 1'b1 || zpre !== 1'b1 || zfast !== 1'b0 || zhold !== 1'b1)
            fail($sformatf("%s: CLR RSTA ZPRE ZFAST ZHOLD are %b%b%b%b%b, expected 11101",
                           what, clr, rsta, zpre, zfast, zhold));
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
        int trims, settle_edge, clr_edge;
        activity = "power-up";
        falling_edges(20);
        #2 rst_n = 1'b1;
        watch_start_up(StartUpClocks + 10, trims, settle_edge, clr_edge);
        if (trims != 1) fail($sformatf("%0d trims at power-up, expected one", trims));
        if (clr_edge != StartUpClocks)
            fail($sformatf("CLR fell after edge %0d of the start-up, expected %0d", clr_edge, StartUpClocks));
        expect_hold_after_clr("at the end of start-up");
        falling_edges(2);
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
        falling_edges(HoldClocks);
        @(negedge clk) arm = 1'b1;
        for (int edge_index = 1; edge_index <= 70; edge_index++) begin
            @(negedge clk);
            if (clr !== (edge_index >= 67)) fail($sformatf("CLR is %b after edge %0d of ARM", clr, edge_index));
            if (zhold !== (edge_index >= 3)) fail($sformatf("ZHOLD is %b after edge %0d of ARM", zhold, edge_index));
        end
        arm = 1'b0;
        expect_hold_after_clr("after a time-out");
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

    // ZHOLD follows ARM three edges late and stays HoldClocks longer when no CLR comes.
    task automatic arm_alone(int clocks);
        activity = $sformatf("ARM alone for %0d clocks", clocks);
        falling_edges(HoldClocks);
        @(negedge clk) arm = 1'b1;
        for (int edge_index = 1; edge_index <= clocks + HoldClocks + 6; edge_index++) begin
            @(negedge clk);
            if (edge_index == clocks) arm = 1'b0;
            if (zhold !== (edge_index >= 3 && edge_index < clocks + 3 + HoldClocks))
                fail($sformatf("ZHOLD is %b after edge %0d of ARM", zhold, edge_index));
            if (clr !== 1'b0) fail($sformatf("CLR is %b after edge %0d of ARM", clr, edge_index));
        end
    endtask

    task automatic hold_after_hit();
        activity = "ZHOLD around a hit";
        falling_edges(HoldClocks);
        @(negedge clk) arm = 1'b1;
        for (int edge_index = 1; edge_index <= 8; edge_index++) begin
            @(negedge clk);
            if (zhold !== (edge_index >= 3)) fail($sformatf("ZHOLD is %b after edge %0d of ARM", zhold, edge_index));
        end
        hit = 1'b1;
        falling_edges(3);
        if (clr !== 1'b1) fail("CLR is low three clocks after HIT");
        arm = 1'b0;
        hit = 1'b0;
        expect_hold_after_clr("after a hit");
        falling_edges(5);
    endtask

    task automatic reset_mid_run();
        int trims, settle_edge, clr_edge;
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
        falling_edges(StartUpClocks);
        expect_count(0, "count of hits during start-up");

        // reset inside the ZHOLD window, then with every output low
        activity = "reset while ZHOLD holds";
        falling_edges(HoldClocks);
        hit_pulses(1);
        while (clr) @(negedge clk);
        falling_edges(10);
        if (zhold !== 1'b1 || clr !== 1'b0) fail("ZHOLD low or CLR high ten clocks after a hit");
        @(negedge clk);
        #2 rst_n = 1'b0;
        #1 expect_reset_levels("just after RST_N fell in the ZHOLD window");
        falling_edges(3);
        #2 rst_n = 1'b1;
        watch_start_up(StartUpClocks + 10, trims, settle_edge, clr_edge);
        if (clr_edge != StartUpClocks)
            fail($sformatf("CLR fell after edge %0d of the start-up, expected %0d", clr_edge, StartUpClocks));
        expect_hold_after_clr("after a reset in the ZHOLD window");

        activity = "reset with ZHOLD low";
        falling_edges(3);
        if (zhold !== 1'b0 || clr !== 1'b0) fail("ZHOLD or CLR high before the reset");
        short_reset();
        #1 expect_reset_levels("just after a short reset");
        wait_start_up();
    endtask

    // ARM seen in the given clock of each of the first trims of one start-up, at most once per
    // trim. Clock 0 is the last of Precharge and TrimClocks + 1 the first of Handover.
    task automatic arm_in_trim(int trim_clock, int events);
        bit inside_trim = trim_clock >= 1 && trim_clock <= TrimClocks;
        int reruns = !inside_trim ? 0 : events < MaxRetrims ? events : MaxRetrims;
        int arms = events < reruns + 1 ? events : reruns + 1;
        int trim_start = TrimStart;
        int trims, settle_edge, clr_edge;
        int expected_clr_edge = StartUpClocks + reruns * (trim_clock + RetrimWaitClocks);

        activity = $sformatf("ARM in clock %0d of %0d trims", trim_clock, events);
        reset_for(3);
        fork
            for (int arm_index = 0; arm_index < arms; arm_index++) begin
                after_release_edge(trim_start + trim_clock - 3);
                arm = 1'b1;
                @(negedge clk) arm = 1'b0;
                trim_start += trim_clock + RetrimWaitClocks;
            end
            watch_start_up(expected_clr_edge + 10, trims, settle_edge, clr_edge);
        join
        if (trims != reruns + 1) fail($sformatf("%0d trims, expected %0d", trims, reruns + 1));
        if (clr_edge != expected_clr_edge)
            fail($sformatf("CLR fell after edge %0d of the start-up, expected %0d", clr_edge, expected_clr_edge));
        expect_hold_after_clr("at the end of start-up");
        falling_edges(2);
    endtask

    // A channel that keeps arming reruns the trim MaxRetrims times, each stopped in its first
    // clock, and then runs with CLR held by the armed time-out until ARM falls.
    task automatic arm_held_in_start_up();
        int trims, settle_edge, clr_edge;
        int expected_settle_edge = TrimStart + MaxRetrims * (1 + RetrimWaitClocks) + TrimClocks + HandoverClocks;

        activity = "ARM held through start-up";
        reset_for(3);
        arm = 1'b1;
        watch_start_up(expected_settle_edge + SettleClocks + 20, trims, settle_edge, clr_edge);
        if (trims != MaxRetrims + 1) fail($sformatf("%0d trims with ARM held, expected %0d", trims, MaxRetrims + 1));
        if (settle_edge != expected_settle_edge)
            fail($sformatf("RSTA fell after edge %0d with ARM held, expected %0d", settle_edge, expected_settle_edge));
        if (clr_edge != 0 || clr !== 1'b1 || zhold !== 1'b1) fail("CLR or ZHOLD low with ARM held into running");
        arm = 1'b0;
        expect_hold_after_clr("after ARM held through start-up");
        falling_edges(2);
    endtask

    // A HIT edge seen in the last clock of Settle is not counted, one a clock later is.
    task automatic hit_at_running_start(int offset);
        activity = $sformatf("hit %0d clocks from the end of start-up", offset);
        test = 1'b1;
        reset_for(3);
        after_release_edge(StartUpClocks + offset - 3);
        hit = 1'b1;
        falling_edges(3);
        hit = 1'b0;
        falling_edges(5);
        expect_count(offset > 0, "count of a hit at the end of start-up");
        falling_edges(HoldClocks);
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
        arm_alone(10);
        hold_after_hit();
        reset_mid_run();

        arm_in_trim(0, 1);
        arm_in_trim(1, 1);
        arm_in_trim(TrimClocks, 1);
        arm_in_trim(TrimClocks + 1, 1);
        arm_in_trim(37, 3);
        arm_in_trim(50, MaxRetrims);
        arm_in_trim(50, MaxRetrims + 3);
        arm_in_trim(1, MaxRetrims + 1);
        arm_in_trim(TrimClocks, MaxRetrims + 1);
        arm_held_in_start_up();
        for (int offset = -1; offset <= 2; offset++) hit_at_running_start(offset);

        random_cycles(cycles);

        $display("seen by the model: %0d reads (%0d at 1023, %0d with a hit in the copying cycle), %0d armed time-outs, %0d resets, %0d retrims",
                 reads_seen, saturated_reads, colliding_reads, timeouts_seen, resets_seen, retrims_seen);

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
