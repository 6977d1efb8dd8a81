`timescale 1ns / 1ps

// Reset test of heron_ctrl: no output may be unknown while or after RST_N is low.
module heron_ctrl_reset_tb;

    localparam int ShownUnknowns = 10;

    // Both resets are low from time 0 with no edge. One channel is clocked from the start, the
    // other's clock floats until 500 ns and again during the held reset mid-run.
    logic clk = 1'b0;
    logic late_clk = 1'bz;
    logic rst_n = 1'b0;
    logic late_rst_n = 1'b0;
    bit   late_clock_on = 1'b0;

    // pins that can float are Z, the latch outputs X
    logic test = 1'bz;
    logic read = 1'bz;
    logic sdi = 1'bz;
    logic hit = 1'bx;
    logic arm = 1'bx;

    logic [5:0] clocked_pins, late_pins;

    heron_ctrl clocked (
        .clk(clk), .rst_n(rst_n), .test(test), .read(read), .sdi(sdi), .hit(hit), .arm(arm),
        .clr(clocked_pins[5]), .rsta(clocked_pins[4]), .zpre(clocked_pins[3]),
        .zfast(clocked_pins[2]), .zhold(clocked_pins[1]), .sdo(clocked_pins[0])
    );

    heron_ctrl late (
        .clk(late_clk), .rst_n(late_rst_n), .test(test), .read(read), .sdi(sdi), .hit(hit), .arm(arm),
        .clr(late_pins[5]), .rsta(late_pins[4]), .zpre(late_pins[3]),
        .zfast(late_pins[2]), .zhold(late_pins[1]), .sdo(late_pins[0])
    );

    always #5 clk = !clk;
    always @(clk) late_clk = late_clock_on ? clk : 1'bz;

    // sampling
    string pin_names[6] = '{"CLR", "RSTA", "ZPRE", "ZFAST", "ZHOLD", "SDO"};
    int unknown_outputs = 0;
    int samples = 0;

    function automatic void check(string channel, logic [5:0] pins);
        samples++;
        for (int index = 0; index < 6; index++) begin
            if (pins[5 - index] !== 1'b0 && pins[5 - index] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= ShownUnknowns)
                    $display("unknown at %0.3f ns: %s of the %s channel is %b",
                             $realtime, pin_names[index], channel, pins[5 - index]);
            end
        end
    endfunction

    function automatic void check_both();
        check("clocked", clocked_pins);
        check("late-clocked", late_pins);
    endfunction

    initial #0.001 check_both();
    always @(negedge clk) check_both();
    always @(negedge rst_n) #0.1 check("clocked", clocked_pins);
    always @(negedge late_rst_n) #0.1 check("late-clocked", late_pins);

    // stimulus
    task automatic float_pins();
        test = 1'bz;
        read = 1'bz;
        sdi = 1'bz;
        hit = 1'bx;
        arm = 1'bx;
    endtask

    task automatic drive_pins();
        test = 1'b1;
        read = 1'b0;
        sdi = 1'b0;
        hit = 1'b0;
        arm = 1'b0;
    endtask

    task automatic run_channel();
        repeat (3) begin
            @(negedge clk) hit = 1'b1;
            repeat (3) @(negedge clk);
            hit = 1'b0;
            repeat (3) @(negedge clk);
        end

        @(negedge clk) arm = 1'b1;
        repeat (80) @(negedge clk);
        arm = 1'b0;

        @(negedge clk) read = 1'b1;
        repeat (14) begin
            @(negedge clk) sdi = !sdi;
        end
        read = 1'b0;
        repeat (10) @(negedge clk);
    endtask

    initial begin
        #498 late_clock_on = 1'b1;
        #302 drive_pins();
        #200 rst_n = 1'b1;
        #200 late_rst_n = 1'b1;
        repeat (400) @(negedge clk);
        run_channel();

        // held reset mid-run, with the late channel's clock floating
        @(negedge clk);
        #2;
        rst_n = 1'b0;
        late_rst_n = 1'b0;
        late_clock_on = 1'b0;
        float_pins();
        repeat (20) @(negedge clk);
        late_clock_on = 1'b1;
        repeat (5) @(negedge clk);
        drive_pins();
        repeat (2) @(negedge clk);
        #2;
        rst_n = 1'b1;
        late_rst_n = 1'b1;
        repeat (400) @(negedge clk);
        run_channel();

        // short pulse over one falling edge
        @(posedge clk);
        #3;
        rst_n = 1'b0;
        late_rst_n = 1'b0;
        #4;
        rst_n = 1'b1;
        late_rst_n = 1'b1;
        repeat (400) @(negedge clk);
        run_channel();

        $display("%0d samples of six outputs on two channels", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
