// ---------------------------------------------------------------------------
// sequencer.sv   sample, readout and test-pulse sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
    input  logic       clk2,
    input  logic       clk16,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_en,
    input  logic       auto_walk,
    input  logic [2:0] phase,
    output logic       busy,
    output logic [1:0] slot,
    output logic [3:0] trk,
    output logic       trk_ref,
    output logic [3:0] rd,
    output logic       rd_ref,
    output logic       bus_rst,
    output logic       inj,
    output logic       fast_start
);

    localparam int unsigned LAST_SAMPLE = 3;   // period of S3 tracking
    localparam int unsigned FIRST_SLOT  = 4;
    localparam int unsigned LAST_SLOT   = 7;
    localparam int unsigned LAST_TEST   = 39;  // 32 periods of pulse decay

    // -----------------------------------------------------------------------
    // CLK2 edge detection
    // -----------------------------------------------------------------------

    // CLK2 is sampled on CLK16 falling edges, half a CLK16 period away from
    // every CLK2 edge, so it never races CLK16. The first rising edge after a
    // low-to-high change of that sample is the second CLK16 edge of a CLK2
    // period (tick 1), and tick 7 is the last before the next CLK2 rising edge.
    logic       clk2_fall;
    logic       clk2_last;
    logic [2:0] tick;
    logic       locked;
    logic       clk2_rise;
    logic       edge_e;

    always_ff @(negedge clk16 or negedge rst_n)
        if (!rst_n) clk2_fall <= 1'b1;
        else        clk2_fall <= clk2;

    assign clk2_rise = clk2_fall & ~clk2_last;
    assign edge_e    = locked & (tick == 3'd7);

    always_ff @(posedge clk16 or negedge rst_n)
        if (!rst_n) begin
            clk2_last <= 1'b1;
            tick      <= 3'd0;
            locked    <= 1'b0;
        end else begin
            clk2_last <= clk2_fall;
            tick      <= clk2_rise ? 3'd1 : tick + 3'd1;
            if (clk2_rise) locked <= 1'b1;
        end

    // -----------------------------------------------------------------------
    // Acquisition state
    // -----------------------------------------------------------------------

    // step counts CLK2 periods from the one that START opens (E0 to E1 is 0)
    logic       test;
    logic [5:0] step;
    logic [2:0] inject_tick;
    logic [2:0] walk;
    logic       take;
    logic       finish;

    assign take   = edge_e & start & ~busy;
    assign finish = edge_e & busy
                  & (test ? step == 6'(LAST_TEST) : step == 6'(LAST_SLOT));

    always_ff @(posedge clk16 or negedge rst_n)
        if (!rst_n) begin
            busy        <= 1'b0;
            test        <= 1'b0;
            step        <= 6'd0;
            inject_tick <= 3'd0;
            walk        <= 3'd0;
        end else if (take) begin
            busy        <= 1'b1;
            test        <= test_en;
            step        <= 6'd0;
            inject_tick <= auto_walk ? walk : phase;
            if (test_en) walk <= walk + 3'd1;
        end else if (finish) begin
            busy        <= 1'b0;
        end else if (edge_e & busy) begin
            step        <= step + 6'd1;
        end

    // -----------------------------------------------------------------------
    // Next-state view for the rising-edge outputs
    // -----------------------------------------------------------------------

    logic       busy_next;
    logic [5:0] step_next;
    logic [2:0] tick_next;
    logic       readout_next;

    assign busy_next    = take | (busy & ~finish);
    assign step_next    = take ? 6'd0 : (edge_e & busy ? step + 6'd1 : step);
    assign tick_next    = clk2_rise ? 3'd1 : tick + 3'd1;
    assign readout_next = busy_next & step_next >= 6'(FIRST_SLOT)
                        & step_next <= 6'(LAST_SLOT);

    // -----------------------------------------------------------------------
    // Readout outputs
    // -----------------------------------------------------------------------

    // rd[k] and rd_ref close at tick 2 of slot k, after the break and the
    // bus reset, and open at the CLK2 edge that ends the slot
    always_ff @(posedge clk16 or negedge rst_n)
        if (!rst_n) begin
            slot   <= 2'd0;
            rd     <= 4'd0;
            rd_ref <= 1'b0;
        end else begin
            slot   <= readout_next ? 2'(step_next - 6'(FIRST_SLOT)) : 2'd0;
            rd     <= (readout_next & tick_next >= 3'd2)
                    ? 4'b0001 << (step_next - 6'(FIRST_SLOT)) : 4'd0;
            rd_ref <= readout_next & tick_next >= 3'd2;
        end

    // -----------------------------------------------------------------------
    // Two-edge outputs
    // -----------------------------------------------------------------------

    // Each output that must move on both CLK16 edges is the AND (or OR) of a
    // rising-edge flop and a falling-edge flop. Only one input moves at any
    // edge, and reset moves both in the same direction, so the gate never
    // glitches. The rising-edge flop of an AND drops for one CLK16 period at
    // the closing CLK2 edge, while its falling-edge partner is still high.
    logic [3:0] trk_set;
    logic [3:0] trk_hold;
    logic       ref_set;
    logic       ref_hold;
    logic       inj_set;
    logic       inj_hold;
    logic       reset_set;
    logic       reset_hold;

    always_ff @(negedge clk16 or negedge rst_n)
        if (!rst_n) begin
            trk_set   <= 4'd0;
            ref_set   <= 1'b0;
            inj_set   <= 1'b0;
            reset_set <= 1'b1;
        end else begin
            for (int k = 0; k < 4; k++)
                trk_set[k] <= busy & step == 6'(k);
            ref_set   <= busy & step <= 6'(LAST_SAMPLE);
            inj_set   <= busy & test
                       & ((step == 6'd2 & tick >= inject_tick)
                          | (step > 6'd2 & step <= 6'(LAST_SLOT)));
            reset_set <= ~busy | step > 6'(LAST_SLOT)
                       | (step >= 6'(FIRST_SLOT) & tick == 3'd0);
        end

    always_ff @(posedge clk16 or negedge rst_n)
        if (!rst_n) begin
            trk_hold   <= 4'd0;
            ref_hold   <= 1'b0;
            inj_hold   <= 1'b0;
            reset_hold <= 1'b1;
        end else begin
            for (int k = 0; k < 4; k++)
                trk_hold[k] <= ~(edge_e & busy & step == 6'(k));
            ref_hold   <= ~(edge_e & busy & step == 6'(LAST_SAMPLE));
            inj_hold   <= ~(edge_e & busy & step == 6'(LAST_SLOT));
            reset_hold <= ~readout_next
                        & ~(edge_e & busy & step == 6'(LAST_SLOT));
        end

    assign trk     = trk_set & trk_hold;
    assign trk_ref = ref_set & ref_hold;
    assign inj     = inj_set & inj_hold;
    assign bus_rst = reset_set | reset_hold;

    // fast_start follows RST_N with no clock, so that a power-up needs none.
    // Once it has stayed high for 0.4 to 1.1 us, the analog side resets the
    // CSA and shorts the bias filters of the CSA and of VREF, so a short
    // reset of the logic leaves them alone.
    assign fast_start = ~rst_n;

endmodule
