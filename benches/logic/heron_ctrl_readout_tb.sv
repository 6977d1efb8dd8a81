`timescale 1ns / 1ps

// One count read-out of heron_ctrl, dumped to readout.vcd for the datasheet's timing plot.
module heron_ctrl_readout_tb;

    localparam int Period = 10;
    localparam int Hits = 613;
    localparam int StartUpClocks = 2 + 100 + 100 + 2 + 128 + 4;
    localparam int ReadClocks = 14;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic test = 1'b0;
    logic read = 1'b0;
    logic sdi = 1'b0;
    logic hit = 1'b0;
    logic arm = 1'b0;
    logic clr, rsta, zpre, zfast, zhold, sdo;

    int value = 0;

    heron_ctrl dut (.*);

    always #(Period / 2.0) clk = !clk;

    initial begin
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        test = 1'b1;
        repeat (StartUpClocks) @(negedge clk);

        // hits, each held for three clocks as CLR would hold it
        repeat (Hits) begin
            @(negedge clk) hit = 1'b1;
            repeat (3) @(negedge clk);
            hit = 1'b0;
            repeat (2) @(negedge clk);
        end
        repeat (4) @(negedge clk);

        // READ on a falling edge; the MSB is on SDO after the third rising edge
        $dumpfile("readout.vcd");
        $dumpvars(0, clk, read, sdi, sdo, test, hit);
        repeat (3) @(negedge clk);
        read = 1'b1;
        for (int edge_index = 1; edge_index <= ReadClocks; edge_index++) begin
            @(posedge clk);
            @(negedge clk);
            if (edge_index >= 3 && edge_index <= 12) value = (value << 1) | sdo;
        end
        read = 1'b0;
        repeat (4) @(negedge clk);
        $dumpflush;

        $display("hits = %0d", Hits);
        $display("count = %0d", value);
        $finish(0);
    end

endmodule
