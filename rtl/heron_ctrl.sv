`timescale 1ns / 1ps

// Channel control for HERON. After every release of RST_N a start-up sequence precharges ZREF,
// runs the fast trim of the zero-crossing reference with the arming latch free, reruns the trim
// (at most eight times) when an event arms the channel during it, opens the start-up switch and
// holds CLR until SHOUT has settled. The channel then runs: a synchronised HIT, or ARM held for
// 64 clocks without a HIT, drives CLR, and ZHOLD blinds the slow reference loop from arming until
// a fixed hold time after CLR falls. With TEST high each HIT edge after start-up counts in a 10-bit
// saturating counter that READ copies into a shift register read out MSB first on SDO.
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
    output logic zpre,
    output logic zfast,
    output logic zhold,
    output logic sdo
);

    localparam int CountBits = 10;
    localparam int TimeoutClocks = 64;
    localparam int HoldClocks = 50;

    // start-up sequence, in clocks
    localparam int PrechargeClocks = 100;
    localparam int TrimClocks = 100;
    localparam int RetrimWaitClocks = 64;
    localparam int HandoverClocks = 2;
    localparam int SettleClocks = 128;
    localparam int MaxRetrims = 8;

    localparam int RetrimBits = $clog2(MaxRetrims + 1);
    localparam int HoldBits = $clog2(HoldClocks + 1);

    typedef enum logic [2:0] {
        Precharge,
        Trim,
        Retrim,
        Handover,
        Settle,
        Running
    } phase_t;

    logic [1:0] reset_sync;
    logic       reset_active;

    phase_t     phase, next_phase;
    logic [7:0] phase_clocks;
    logic       phase_done;

    logic [RetrimBits-1:0] retrims;
    logic                  trim_open;

    logic [1:0] hit_sync, arm_sync, test_sync, read_sync;
    logic       arm_synced;
    logic       hit_seen, read_seen;
    logic       hit_edge, read_edge;

    logic [$clog2(TimeoutClocks)-1:0] armed_clocks;
    logic                             armed_timeout;

    logic [CountBits-1:0] count, shift;

    logic [HoldBits-1:0] hold_clocks;
    logic                hold_reload;
    logic                clr_next;

    logic clr_reg, rsta_reg, zpre_reg, zfast_reg, zhold_reg;

    // reset: asserted straight from RST_N, released on the clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_active = !rst_n || !reset_sync[1];

    // start-up sequence
    // While retrims are left, CLR is low in Trim and a synchronised ARM restarts the trim after a
    // wait. Once they are used up, ARM is ignored, so that a channel that keeps arming still starts.
    assign trim_open = retrims < RetrimBits'(MaxRetrims);

    always_comb begin
        next_phase = phase;
        case (phase)
            Precharge: if (phase_clocks == 8'(PrechargeClocks - 1)) next_phase = Trim;
            Trim:      if (trim_open && arm_synced)                  next_phase = Retrim;
                       else if (phase_clocks == 8'(TrimClocks - 1))  next_phase = Handover;
            Retrim:    if (phase_clocks == 8'(RetrimWaitClocks - 1)) next_phase = Trim;
            Handover:  if (phase_clocks == 8'(HandoverClocks - 1))   next_phase = Settle;
            Settle:    if (phase_clocks == 8'(SettleClocks - 1))     next_phase = Running;
            default:   next_phase = Running;
        endcase
    end
    assign phase_done = next_phase != phase;

    always_ff @(posedge clk or posedge reset_active) begin
        if (reset_active) begin
            phase        <= Precharge;
            phase_clocks <= '0;
            retrims      <= '0;
        end else if (phase_done) begin
            phase        <= next_phase;
            phase_clocks <= '0;
            if (next_phase == Retrim) retrims <= retrims + 1'b1;
        end else if (phase != Running) begin
            phase_clocks <= phase_clocks + 1'b1;
        end
    end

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
    assign arm_synced = arm_sync[1];
    assign read_edge  = read_sync[1] && !read_seen;

    // HIT edges count only once the channel runs
    assign hit_edge = hit_sync[1] && !hit_seen && phase == Running;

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

    // next CLR
    assign clr_next = next_phase == Running ? hit_sync[1] || armed_timeout
                                            : next_phase != Trim || !trim_open;

    // ZHOLD hold-off
    // The count is reloaded through start-up too, so ZHOLD also stays high after the CLR that
    // ends Settle.
    assign hold_reload = next_phase != Running || clr_next || arm_synced;

    always_ff @(posedge clk or posedge reset_active) begin
        if (reset_active)           hold_clocks <= HoldBits'(HoldClocks);
        else if (hold_reload)       hold_clocks <= HoldBits'(HoldClocks);
        else if (hold_clocks != '0) hold_clocks <= hold_clocks - 1'b1;
    end

    // CLR, the start-up switch and the reference loop modes
    // Each is a flip-flop decoded from the next phase, because a decode of the phase register
    // itself can glitch between phases and a glitch on ZPRE would move ZREF. ZHOLD rises only in
    // the second clock of Handover, so that ZFAST is off before the integrator inputs are shorted
    // and they are shorted before RSTA falls.
    always_ff @(posedge clk or posedge reset_active) begin
        if (reset_active) begin
            clr_reg   <= 1'b1;
            rsta_reg  <= 1'b1;
            zpre_reg  <= 1'b1;
            zfast_reg <= 1'b0;
            zhold_reg <= 1'b1;
        end else begin
            clr_reg   <= clr_next;
            rsta_reg  <= next_phase != Settle && next_phase != Running;
            zpre_reg  <= next_phase == Precharge;
            zfast_reg <= next_phase == Trim;
            case (next_phase)
                Trim:     zhold_reg <= 1'b0;
                Handover: zhold_reg <= phase == Handover;
                Running:  zhold_reg <= hold_reload || hold_clocks != '0;
                default:  zhold_reg <= 1'b1;
            endcase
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

    // outputs
    // The reset levels also reach the pins through gates on reset_active. In simulation an
    // asynchronous reset acts only on an edge, and a run that starts with RST_N already low has
    // none, so the flip-flops alone would stay unknown until the first clock. Every flip-flop
    // already holds its reset level when reset_active falls, so the gates cannot glitch.
    assign clr   = clr_reg || reset_active;
    assign rsta  = rsta_reg || reset_active;
    assign zpre  = zpre_reg || reset_active;
    assign zfast = zfast_reg && !reset_active;
    assign zhold = zhold_reg || reset_active;
    assign sdo   = shift[CountBits-1] && !reset_active;

endmodule
