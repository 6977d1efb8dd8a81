`timescale 1ns / 1ps

// Channel control for HERON. HIT, ARM, TEST and READ are synchronised to CLK; a synchronised HIT,
// a reset, or ARM held for 64 clocks without a HIT drives CLR, which clears the arming latch and the
// stored HIT. With TEST high each HIT edge counts in a 10-bit saturating counter. The cycle that sees
// READ rise copies the count into the shift register, which then shifts out MSB first on SDO.
module heron_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic read,
    input  logic sdi,
    input  logic hit,
    input  logic arm,
    output logic clr,
    output logic rsta,
    output logic sdo
);

    localparam int CountBits = 10;
    localparam int TimeoutClocks = 64;

    logic [1:0] reset_sync;
    logic       reset_active;

    logic [1:0] hit_sync, arm_sync, test_sync, read_sync;
    logic       hit_seen, read_seen;
    logic       hit_edge, read_edge;

    logic [$clog2(TimeoutClocks)-1:0] armed_clocks;
    logic                             armed_timeout;

    logic [CountBits-1:0] count, shift;

    // reset: asserted at once, released on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_active = !reset_sync[1];

    // input synchronisers
    always_ff @(posedge clk or posedge reset_active) begin
        if (reset_active) begin
            hit_sync  <= '0;
            arm_sync  <= '0;
            test_sync <= '0;
            read_sync <= '0;
            hit_seen  <= 1'b0;
            read_seen <= 1'b0;
        end else begin
            hit_sync  <= {hit_sync[0], hit};
            arm_sync  <= {arm_sync[0], arm};
            test_sync <= {test_sync[0], test};
            read_sync <= {read_sync[0], read};
            hit_seen  <= hit_sync[1];
            read_seen <= read_sync[1];
        end
    end
    assign hit_edge  = hit_sync[1] && !hit_seen;
    assign read_edge = read_sync[1] && !read_seen;

    // armed time-out
    always_ff @(posedge clk or posedge reset_active) begin
        if (reset_active) begin
            armed_clocks  <= '0;
            armed_timeout <= 1'b0;
        end else if (!arm_sync[1] || hit_sync[1]) begin
            armed_clocks  <= '0;
            armed_timeout <= 1'b0;
        end else if (armed_clocks == TimeoutClocks - 1) begin
            armed_timeout <= 1'b1;
        end else begin
            armed_clocks <= armed_clocks + 1'b1;
        end
    end

    // CLR and the start-up switch
    always_ff @(posedge clk or posedge reset_active) begin
        if (reset_active) begin
            clr  <= 1'b1;
            rsta <= 1'b1;
        end else begin
            clr  <= hit_sync[1] || armed_timeout;
            rsta <= 1'b0;
        end
    end

    // test count and read-out
    // A hit in the READ cycle goes into the restarted count, so none is lost or counted twice.
    always_ff @(posedge clk or posedge reset_active) begin
        if (reset_active) begin
            count <= '0;
            shift <= '0;
        end else if (read_edge) begin
            shift <= count;
            count <= (hit_edge && test_sync[1]) ? CountBits'(1) : '0;
        end else begin
            if (read_sync[1]) shift <= {shift[CountBits-2:0], sdi};
            if (hit_edge && test_sync[1] && count != '1) count <= count + 1'b1;
        end
    end
    assign sdo = shift[CountBits-1];

endmodule
