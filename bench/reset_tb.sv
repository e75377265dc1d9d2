// ---------------------------------------------------------------------------
// reset_tb.sv   unknown sequencer outputs after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam realtime FAST  = 62.5;     // CLK16 period
    localparam realtime SLOW  = 500.0;    // CLK2 period
    localparam realtime FIRST = 125.0;    // first CLK2 rising edge
    localparam realtime STEP  = 0.001;    // one time step
    localparam realtime STOP  = 40000.0;  // end of the run
    localparam int      CASES = 8;
    localparam int      BITS  = 16;

    // -----------------------------------------------------------------------
    // Clocks and controls
    // -----------------------------------------------------------------------

    logic clk2  = 1'b0;
    logic clk16 = 1'b0;
    int   ticks = 0;

    initial forever begin
        clk16 = 1'b1;
        if (ticks % 8 == 2) clk2 = 1'b1;
        if (ticks % 8 == 6) clk2 = 1'b0;
        #(FAST / 2) clk16 = 1'b0;
        #(FAST / 2) ticks++;
    end

    // Each case has its own sequencer, which starts with every flop unknown
    // as Icarus starts it, and its own clock enable. An enable changes only
    // while both clocks are low, 300 ns after a CLK2 rising edge.
    logic       run       [CASES];
    logic       rst_n     [CASES];
    logic       start     [CASES];
    logic       test_en   [CASES];
    logic [2:0] phase     [CASES];
    logic [BITS-1:0] bits [CASES];
    bit         armed     [CASES];
    logic [BITS-1:0] reported [CASES];

    int unknown_outputs = 0;
    int missed_states   = 0;
    int checks          = 0;

    function automatic string case_name(input int i);
        case (i)
            0:       return "power-on, clocks running";
            1:       return "power-on, clocks stopped";
            2:       return "mid-acquisition, clocks running";
            3:       return "mid-acquisition, clocks stopped";
            4:       return "mid-readout, clocks running";
            5:       return "mid-readout, clocks stopped";
            6:       return "mid test mode, clocks running";
            default: return "mid test mode, clocks stopped";
        endcase
    endfunction

    function automatic string bit_name(input int b);
        if (b == 15)          return "busy";
        if (b >= 13)          return $sformatf("slot[%0d]", b - 13);
        if (b >= 9)           return $sformatf("trk[%0d]", b - 9);
        if (b == 8)           return "trk_ref";
        if (b >= 4)           return $sformatf("rd[%0d]", b - 4);
        case (b)
            3:       return "rd_ref";
            2:       return "bus_rst";
            1:       return "inj";
            default: return "fast_start";
        endcase
    endfunction

    // Each unknown bit is named once for its case.
    function automatic void inspect(input int i, input logic [BITS-1:0] levels);
        checks++;
        for (int b = 0; b < BITS; b++)
            if ($isunknown(levels[b]) && !reported[i][b]) begin
                reported[i][b] = 1'b1;
                unknown_outputs++;
                $display("UNKNOWN: %s: %s at %.3f ns", case_name(i), bit_name(b), $realtime);
            end
    endfunction

    for (genvar i = 0; i < CASES; i++) begin : cases
        logic       busy;
        logic [1:0] slot;
        logic [3:0] trk;
        logic       trk_ref;
        logic [3:0] rd;
        logic       rd_ref;
        logic       bus_rst;
        logic       inj;
        logic       fast_start;

        sequencer seq (
            .clk2      (clk2 & run[i]),
            .clk16     (clk16 & run[i]),
            .rst_n     (rst_n[i]),
            .start     (start[i]),
            .test_en   (test_en[i]),
            .auto_walk (1'b0),
            .phase     (phase[i]),
            .busy      (busy),
            .slot      (slot),
            .trk       (trk),
            .trk_ref   (trk_ref),
            .rd        (rd),
            .rd_ref    (rd_ref),
            .bus_rst   (bus_rst),
            .inj       (inj),
            .fast_start(fast_start)
        );

        assign bits[i] = {busy, slot, trk, trk_ref, rd, rd_ref, bus_rst, inj, fast_start};

        // Checked at every change of an output once the first reset has
        // taken effect, and one time step after every clock and reset edge,
        // so that outputs that stay unknown are seen too.
        always @(bits[i]) if (armed[i]) inspect(i, bits[i]);

        always @(clk16 or clk2 or rst_n[i]) begin
            #(STEP);
            if (rst_n[i] === 1'b0) armed[i] = 1'b1;
            if (armed[i]) inspect(i, bits[i]);
        end
    end

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    task automatic wait_until(input realtime t);
        if (t < $realtime) $fatal(1, "stimulus at %.3f ns lies in the past", t);
        #(t - $realtime);
    endtask

    function automatic realtime clock_edge(input int n);
        return FIRST + n * SLOW;
    endfunction

    function automatic void expect_state(input int i, input bit reached, input string what);
        if (!reached) begin
            missed_states++;
            $display("MISSED: %s: %s", case_name(i), what);
        end
    endfunction

    // START over the CLK2 edge n
    task automatic take(input int i, input int n);
        wait_until(clock_edge(n) - 225.0);
        start[i] = 1'b1;
        wait_until(clock_edge(n) + 175.0);
        start[i] = 1'b0;
    endtask

    // Power-on: RST_N unknown, then low with every flop unknown, released
    // with the clocks as they are, then a test acquisition with clocks.
    task automatic power_on(input int i, input bit running);
        run[i]     = running;
        start[i]   = 1'b0;
        test_en[i] = 1'b0;
        phase[i]   = 3'd0;
        #5;
        expect_state(i, $isunknown(bits[i][15:1]), "outputs known before the first reset");
        rst_n[i] = 1'b0;
        wait_until(1005.0);
        rst_n[i] = 1'b1;
        wait_until(clock_edge(4) + 300.0);
        run[i]     = 1'b1;
        test_en[i] = 1'b1;
        phase[i]   = 3'd4;
        take(i, 7);
        wait_until(clock_edge(8) + 100.0);
        expect_state(i, bits[i][15] === 1'b1, "acquisition after the reset not taken");
    endtask

    // An acquisition from a reset at 20 ns, cut by RST_N low 400 ns after
    // CLK2 edge n. With clocks stopped, they stop 100 ns before the reset,
    // stay stopped through its release and start again after it. A test
    // acquisition follows.
    task automatic cut(input int i, input bit running, input bit test, input int n,
                       input logic [BITS-1:0] active);
        run[i]     = 1'b1;
        start[i]   = 1'b0;
        test_en[i] = test;
        phase[i]   = 3'd3;
        #5 rst_n[i] = 1'b0;
        wait_until(20.0);
        rst_n[i] = 1'b1;
        take(i, 1);

        wait_until(clock_edge(1 + n) + 300.0);
        run[i] = running;
        wait_until(clock_edge(1 + n) + 400.0);
        expect_state(i, (bits[i] & active) === active,
                     $sformatf("outputs %b before the reset, expected %b set", bits[i], active));
        rst_n[i] = 1'b0;
        wait_until(clock_edge(3 + n) + 400.0);
        rst_n[i] = 1'b1;
        wait_until(clock_edge(5 + n) + 300.0);
        run[i]     = 1'b1;
        test_en[i] = 1'b1;
        phase[i]   = 3'd6;
        take(i, 8 + n);
        wait_until(clock_edge(9 + n) + 100.0);
        expect_state(i, bits[i][15] === 1'b1, "acquisition after the reset not taken");
    endtask

    // bits: busy slot[1:0] trk[3:0] trk_ref rd[3:0] rd_ref bus_rst inj fast_start
    localparam logic [BITS-1:0] SAMPLING = 16'b1_00_0100_1_0000_0_0_0_0;
    localparam logic [BITS-1:0] READING  = 16'b1_01_0000_0_0010_1_0_0_0;
    localparam logic [BITS-1:0] TESTING  = 16'b1_10_0000_0_0100_1_0_1_0;

    initial begin
        for (int i = 0; i < CASES; i++) begin
            armed[i]    = 1'b0;
            reported[i] = '0;
        end

        fork
            power_on(0, 1);
            power_on(1, 0);
            cut(2, 1, 0, 2, SAMPLING);
            cut(3, 0, 0, 2, SAMPLING);
            cut(4, 1, 0, 5, READING);
            cut(5, 0, 0, 5, READING);
            cut(6, 1, 1, 6, TESTING);
            cut(7, 0, 1, 6, TESTING);
        join
        wait_until(STOP);

        for (int i = 0; i < CASES; i++)
            expect_state(i, armed[i], "reset never seen low");
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("missed_states = %0d", missed_states);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
