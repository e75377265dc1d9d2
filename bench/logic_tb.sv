// ---------------------------------------------------------------------------
// logic_tb.sv   self-checking bench of the sequencer in the channel
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    localparam realtime FAST   = 62.5;     // CLK16 period
    localparam realtime SLOW   = 500.0;    // CLK2 period
    localparam realtime FIRST  = 125.0;    // first CLK2 rising edge
    localparam realtime WINDOW = 1.0;      // tolerance of an edge
    localparam realtime STEP   = 0.001;    // one time step
    localparam int      DECAY  = 32;       // CLK2 periods of BUSY after inj
    localparam real     GAIN   = 0.0672;   // V/fC
    localparam real     CHARGE = 4.0;      // fC
    localparam real     IDLE   = 0.02;     // V

    // lines of the event log
    localparam int TRK        = 0;
    localparam int TRK_REF    = 4;
    localparam int RD         = 5;
    localparam int RD_REF     = 9;
    localparam int BUS_RST    = 10;
    localparam int INJ        = 11;
    localparam int BUSY       = 12;
    localparam int FAST_START = 13;
    localparam int SLOT       = 14;
    localparam int LINES      = 14;

    // -----------------------------------------------------------------------
    // Clocks, controls and the channel
    // -----------------------------------------------------------------------

    logic       clk2      = 1'b0;
    logic       clk16     = 1'b0;
    logic       rst_n;
    logic       start     = 1'b0;
    logic       test_en   = 1'b0;
    logic       auto_walk = 1'b0;
    logic [2:0] phase     = 3'd0;
    logic       hit       = 1'b0;
    real        vtph      = 1.2;
    real        vtpl      = 0.8;
    real        charge    = 0.0;
    logic       busy;
    logic [1:0] slot;
    real        outp;
    real        outn;
    int         ticks     = 0;

    // CLK16 rises at every multiple of 62.5 ns, CLK2 with every eighth
    // from 125 ns, as in the analog benches
    initial forever begin
        clk16 = 1'b1;
        if (ticks % 8 == 2) clk2 = 1'b1;
        if (ticks % 8 == 6) clk2 = 1'b0;
        #(FAST / 2) clk16 = 1'b0;
        #(FAST / 2) ticks++;
    end

    channel_model dut (
        .clk2      (clk2),
        .clk16     (clk16),
        .rst_n     (rst_n),
        .start     (start),
        .test_en   (test_en),
        .auto_walk (auto_walk),
        .phase     (phase),
        .vtph      (vtph),
        .vtpl      (vtpl),
        .hit       (hit),
        .charge    (charge),
        .busy      (busy),
        .slot      (slot),
        .outp      (outp),
        .outn      (outn)
    );

    // -----------------------------------------------------------------------
    // Results
    // -----------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    function automatic void check(input bit pass, input string name, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL: %s: %s", name, what);
        end
    endfunction

    function automatic real distance(input real a, input real b);
        return a > b ? a - b : b - a;
    endfunction

    function automatic string line_name(input int line);
        if (line < TRK_REF)            return $sformatf("trk[%0d]", line - TRK);
        if (line >= RD && line < RD_REF) return $sformatf("rd[%0d]", line - RD);
        case (line)
            TRK_REF:    return "trk_ref";
            RD_REF:     return "rd_ref";
            BUS_RST:    return "bus_rst";
            INJ:        return "inj";
            BUSY:       return "busy";
            FAST_START: return "fast_start";
            default:    return "slot";
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Event log
    // -----------------------------------------------------------------------

    // output changes, unknown levels as -1
    realtime log_time  [$];
    int      log_line  [$];
    int      log_level [$];

    logic [LINES-1:0] lines;
    logic [LINES-1:0] logged      = 'x;
    logic [1:0]       logged_slot = 'x;

    assign lines = {dut.seq.fast_start, busy, dut.seq.inj, dut.seq.bus_rst, dut.seq.rd_ref,
                    dut.seq.rd, dut.seq.trk_ref, dut.seq.trk};

    function automatic void record(input int line, input logic [1:0] level);
        log_time.push_back($realtime);
        log_line.push_back(line);
        log_level.push_back($isunknown(level) ? -1 : int'(level));
    endfunction

    always @(lines) begin
        for (int i = 0; i < LINES; i++)
            if (lines[i] !== logged[i]) record(i, {1'b0, lines[i]});
        logged = lines;
    end

    always @(slot) begin
        if (slot !== logged_slot) record(SLOT, slot);
        logged_slot = slot;
    end

    // level at time t
    function automatic int level_at(input int line, input realtime t);
        int level = -1;
        for (int i = 0; i < log_time.size() && log_time[i] <= t; i++)
            if (log_line[i] == line) level = log_level[i];
        return level;
    endfunction

    // changes to a level in [from, to)
    function automatic int changes(input int line, input int level, input realtime from,
                                   input realtime to);
        int count = 0;
        for (int i = 0; i < log_time.size(); i++)
            if (log_line[i] == line && log_level[i] == level
                && log_time[i] >= from && log_time[i] < to)
                count++;
        return count;
    endfunction

    // time of change n to a level, or -1
    function automatic realtime change_at(input int line, input int level, input int n,
                                          input realtime from);
        int count = 0;
        for (int i = 0; i < log_time.size(); i++)
            if (log_line[i] == line && log_level[i] == level && log_time[i] >= from) begin
                if (count == n) return log_time[i];
                count++;
            end
        return -1.0;
    endfunction

    // changes to any level in [from, to)
    function automatic int all_changes(input int line, input realtime from, input realtime to);
        int count = 0;
        for (int i = 0; i < log_time.size(); i++)
            if (log_line[i] == line && log_time[i] >= from && log_time[i] < to)
                count++;
        return count;
    endfunction

    function automatic string moves(input int line, input int level);
        if (line == SLOT) return $sformatf("slot turns %0d", level);
        return {line_name(line), level ? " rises" : " falls"};
    endfunction

    function automatic void expect_change(input string name, input int line, input int level,
                                          input int n, input realtime from,
                                          input realtime expected);
        realtime seen = change_at(line, level, n, from);
        if (seen < 0)
            check(0, name, $sformatf("%s never, expected at %.3f ns", moves(line, level),
                                     expected));
        else
            check(distance(seen, expected) <= WINDOW, name,
                  $sformatf("%s at %.3f ns, expected at %.3f ns", moves(line, level), seen,
                            expected));
    endfunction

    function automatic void expect_changes(input string name, input int line, input int level,
                                           input realtime from, input realtime to,
                                           input int count);
        int seen = changes(line, level, from, to);
        check(seen == count, name,
              $sformatf("%s %0d times from %.3f to %.3f ns, expected %0d", moves(line, level),
                        seen, from, to, count));
    endfunction

    function automatic void expect_interval(input string name, input string what,
                                            input realtime seen, input realtime expected);
        check(distance(seen, expected) <= WINDOW, name,
              $sformatf("%s %.3f ns, expected %.3f ns", what, seen, expected));
    endfunction

    // -----------------------------------------------------------------------
    // Invariants
    // -----------------------------------------------------------------------

    // Checked on the settled outputs, one time step after every change,
    // once the first reset has taken effect. Within a time step the flops
    // take their new values one by one, so an overlap of a delta is no fault.
    bit armed = 0;

    always @(negedge rst_n) if (!armed) #(STEP) armed = 1;

    always @(lines or slot) begin
        #(STEP);
        if (armed) invariants();
    end

    // Icarus 13 can find an unknown bit in a concatenation of known
    // vectors, so $isunknown takes each vector on its own.
    function automatic void invariants();
        string      name       = $sformatf("invariant at %.3f ns", $realtime);
        logic [3:0] trk        = dut.seq.trk;
        logic [3:0] rd         = dut.seq.rd;
        logic       trk_ref    = dut.seq.trk_ref;
        logic       rd_ref     = dut.seq.rd_ref;
        logic       bus_rst    = dut.seq.bus_rst;
        logic       inj        = dut.seq.inj;
        logic       fast_start = dut.seq.fast_start;
        logic       open       = ~|{trk, trk_ref, rd, rd_ref, inj};

        check(!$isunknown(lines) && !$isunknown(slot), name,
              $sformatf("unknown output, lines %b slot %b", lines, slot));
        check($countones(trk) <= 1, name, $sformatf("cells tracking together, trk %b", trk));
        check($countones(rd) <= 1, name, $sformatf("cells read together, rd %b", rd));
        check(rd_ref === |rd, name, $sformatf("rd_ref %b with rd %b", rd_ref, rd));
        check(!(bus_rst && (|rd || rd_ref)), name,
              $sformatf("bus reset during a read, rd %b rd_ref %b", rd, rd_ref));
        check(!((|trk || trk_ref) && (|rd || rd_ref)), name,
              $sformatf("tracking during a read, trk %b trk_ref %b rd %b", trk, trk_ref, rd));
        check(!(|rd) || rd === 4'b0001 << slot, name,
              $sformatf("rd %b shown as slot %0d", rd, slot));
        check(open || busy === 1'b1, name, "a switch closed while not busy");
        check(fast_start === ~rst_n, name,
              $sformatf("fast_start %b with rst_n %b", fast_start, rst_n));
    endfunction

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------

    // acquisitions to judge
    string   acquisition_name  [$];
    realtime acquisition_edge  [$];
    int      acquisition_tick  [$];

    // resets to judge, with the lines active before them
    string   reset_name    [$];
    realtime reset_at      [$];
    realtime reset_release [$];
    int      reset_closed  [$];
    realtime reset_take    [$];

    // OUTP - OUTN of the last acquisition
    real idle_level;
    real slot_level  [4];
    real clear_level [4];

    task automatic wait_until(input realtime t);
        if (t < $realtime) $fatal(1, "stimulus at %.3f ns lies in the past", t);
        #(t - $realtime);
    endtask

    function automatic realtime clock_edge(input realtime e0, input int n);
        return e0 + n * SLOW;
    endfunction

    // The first edge at which START can be taken after a reset released at
    // t. The sequencer locks on the first CLK2 rising edge that follows a
    // CLK16 falling edge at which it saw CLK2 low.
    function automatic realtime first_take(input realtime t);
        realtime e = FIRST;
        while (e - FAST / 2 <= t) e += SLOW;
        return e + SLOW;
    endfunction

    // With hold set, START stays high over every edge of the acquisition
    // and falls 175 ns after the edge that ends BUSY.
    task automatic acquire(input string name, input realtime e0, input bit test,
                           input int phase_code, input bit walk, input int k,
                           input real hit_charge, input bit hold, input realtime rise);
        realtime stop = clock_edge(e0, test ? 8 + DECAY : 8);

        acquisition_name.push_back(name);
        acquisition_edge.push_back(e0);
        acquisition_tick.push_back(test ? k : -1);
        test_en   = test;
        phase     = phase_code;
        auto_walk = walk;
        charge    = hit_charge;

        wait_until(rise);
        start = 1'b1;
        wait_until(e0 - 100.0);
        idle_level = outp - outn;
        if (!hold) begin
            wait_until(e0 + 175.0);
            start = 1'b0;
        end
        if (hit_charge > 0.0) begin
            wait_until(clock_edge(e0, 1) - 100.0);
            hit = 1'b1;
            #2 hit = 1'b0;
        end

        // OUTP - OUTN at the end of each bus reset and of each slot
        for (int n = 0; n < 4; n++) begin
            wait_until(clock_edge(e0, 4 + n) + 1.5 * FAST - 1.0);
            clear_level[n] = outp - outn;
            wait_until(clock_edge(e0, 5 + n) - 10.0);
            slot_level[n] = outp - outn;
        end

        if (hold) begin
            wait_until(stop + 175.0);
            start = 1'b0;
        end
    endtask

    // acquisition cut by RST_N
    task automatic interrupt(input string name, input realtime e0, input bit test,
                             input int phase_code, input realtime at, input realtime released,
                             input int closed);
        test_en   = test;
        phase     = phase_code;
        auto_walk = 1'b0;
        charge    = 0.0;
        wait_until(e0 - 225.0);
        start = 1'b1;
        wait_until(e0 + 175.0);
        start = 1'b0;
        wait_until(at);
        rst_n = 1'b0;
        wait_until(released);
        rst_n = 1'b1;
        reset_name.push_back(name);
        reset_at.push_back(at);
        reset_release.push_back(released);
        reset_closed.push_back(closed);
        reset_take.push_back(first_take(released));
    endtask

    // -----------------------------------------------------------------------
    // Checks of an acquisition
    // -----------------------------------------------------------------------

    function automatic void judge_acquisition(input string name, input realtime e0, input int k);
        bit      test = k >= 0;
        realtime stop = clock_edge(e0, test ? 8 + DECAY : 8);
        realtime from = e0 - 100.0;
        realtime to   = stop + 400.0;
        realtime sampled;
        realtime read;
        realtime opened;

        // BUSY, taken once at E0 whatever START does later
        expect_change(name, BUSY, 1, 0, from, e0);
        expect_change(name, BUSY, 0, 0, from, stop);
        expect_changes(name, BUSY, 1, from, to, 1);
        expect_changes(name, BUSY, 0, from, to, 1);

        // samples at E1 to E4, each cell tracking the period before
        for (int n = 0; n < 4; n++) begin
            expect_change(name, TRK + n, 1, 0, from, clock_edge(e0, n) + FAST / 2);
            expect_change(name, TRK + n, 0, 0, from, clock_edge(e0, n + 1));
            expect_changes(name, TRK + n, 1, from, to, 1);
            expect_changes(name, TRK + n, 0, from, to, 1);
        end
        expect_change(name, TRK_REF, 1, 0, from, e0 + FAST / 2);
        expect_change(name, TRK_REF, 0, 0, from, clock_edge(e0, 4));
        expect_changes(name, TRK_REF, 1, from, to, 1);
        expect_changes(name, TRK_REF, 0, from, to, 1);

        // readout slots from E4 to E8, cell k in slot k
        for (int n = 0; n < 4; n++) begin
            realtime slot_start = clock_edge(e0, 4 + n);
            expect_change(name, RD + n, 1, 0, from, slot_start + 2 * FAST);
            expect_change(name, RD + n, 0, 0, from, slot_start + SLOW);
            expect_changes(name, RD + n, 1, from, to, 1);
            expect_changes(name, RD + n, 0, from, to, 1);
            expect_change(name, RD_REF, 1, n, from, slot_start + 2 * FAST);
            expect_change(name, RD_REF, 0, n, from, slot_start + SLOW);
            sampled = change_at(TRK + n, 0, 0, from);
            read    = change_at(RD + n, 0, 0, from);
            expect_interval(name, $sformatf("sample %0d read after", n), read - sampled, 4 * SLOW);
        end
        expect_changes(name, RD_REF, 1, from, to, 4);
        expect_changes(name, RD_REF, 0, from, to, 4);

        // slot index, 0 outside the readout
        for (int n = 1; n < 4; n++) begin
            expect_change(name, SLOT, n, 0, from, clock_edge(e0, 4 + n));
            expect_changes(name, SLOT, n, from, to, 1);
        end
        expect_change(name, SLOT, 0, 0, from, clock_edge(e0, 8));
        expect_changes(name, SLOT, 0, from, to, 1);

        // Break before make. Each slot opens the outgoing switch at its CLK2
        // edge, resets both buses for one CLK16 period from half a period
        // later, and closes the incoming cell half a period after that.
        // The bus reset comes back in the same way after the last slot.
        expect_change(name, BUS_RST, 0, 0, from, clock_edge(e0, 4));
        for (int n = 0; n < 5; n++)
            expect_change(name, BUS_RST, 1, n, from, clock_edge(e0, 4 + n) + FAST / 2);
        for (int n = 0; n < 4; n++)
            expect_change(name, BUS_RST, 0, n + 1, from, clock_edge(e0, 4 + n) + 1.5 * FAST);
        expect_changes(name, BUS_RST, 1, from, to, 5);
        expect_changes(name, BUS_RST, 0, from, to, 5);
        for (int n = 0; n < 4; n++) begin
            realtime reset_start = change_at(BUS_RST, 1, n, from);
            realtime reset_end   = change_at(BUS_RST, 0, n + 1, from);
            realtime outgoing    = n == 0 ? change_at(TRK_REF, 0, 0, from)
                                          : change_at(RD + n - 1, 0, 0, from);
            expect_interval(name, $sformatf("bus reset of slot %0d starts after the break by", n),
                            reset_start - outgoing, FAST / 2);
            expect_interval(name, $sformatf("bus reset of slot %0d lasts", n),
                            reset_end - reset_start, FAST);
            expect_interval(name, $sformatf("cell %0d closes after the bus reset by", n),
                            change_at(RD + n, 1, 0, from) - reset_end, FAST / 2);
        end

        // injection
        if (test) begin
            realtime fired;
            realtime returned;
            expect_change(name, INJ, 1, 0, from, clock_edge(e0, 2) + (k + 0.5) * FAST);
            expect_change(name, INJ, 0, 0, from, clock_edge(e0, 8));
            expect_changes(name, INJ, 1, from, to, 1);
            expect_changes(name, INJ, 0, from, to, 1);
            fired    = change_at(INJ, 1, 0, from);
            returned = change_at(INJ, 0, 0, from);
            expect_interval(name, "inj fires after S1 by", fired - change_at(TRK + 1, 0, 0, from),
                            (k + 0.5) * FAST);
            check(returned >= change_at(RD + 3, 0, 0, from) - WINDOW, name,
                  $sformatf("inj returns at %.3f ns, before the end of the readout", returned));
            expect_interval(name, "BUSY stays high after inj returns for",
                            change_at(BUSY, 0, 0, from) - returned, DECAY * SLOW);
        end else begin
            expect_changes(name, INJ, 1, from, to, 0);
        end

        expect_changes(name, FAST_START, 1, from, to, 0);
    endfunction

    // -----------------------------------------------------------------------
    // Checks of a reset
    // -----------------------------------------------------------------------

    function automatic int reset_level(input int line);
        return line == BUS_RST || line == FAST_START;
    endfunction

    function automatic void judge_reset(input string name, input realtime at,
                                        input realtime released, input int closed,
                                        input realtime take);
        // the state it cut
        for (int line = 0; line <= SLOT; line++)
            if (closed[line])
                check(level_at(line, at - STEP) == 1 - reset_level(line)
                      || (line == SLOT && level_at(line, at - STEP) > 0),
                      name, $sformatf("%s was not active before the reset", line_name(line)));

        // every switch open, buses reset, inj returned, in the time step of RST_N
        for (int line = 0; line <= SLOT; line++) begin
            check(level_at(line, at) == reset_level(line), name,
                  $sformatf("%s is %0d in the time step of RST_N low", line_name(line),
                            level_at(line, at)));
            check(all_changes(line, at + STEP / 2, released) == 0, name,
                  $sformatf("%s moves while RST_N is low", line_name(line)));
        end

        // release, then the lock to CLK2 before START is taken
        expect_change(name, FAST_START, 0, 0, at, released);
        for (int line = 0; line <= SLOT; line++)
            if (line != FAST_START)
                check(all_changes(line, released, released + 400.0) == 0, name,
                      $sformatf("%s moves at the release", line_name(line)));
        expect_changes(name, BUSY, 1, at + STEP / 2, take - WINDOW, 0);
        expect_change(name, BUSY, 1, 0, released, take);
    endfunction

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    real pedestal [4];

    initial begin
        realtime e;
        realtime at;
        realtime released;
        real     signal;
        int      acquisitions;
        int      injections;

        // power-on, START held from the release to the end of BUSY
        #1 rst_n = 1'b0;
        wait_until(20.0);
        rst_n = 1'b1;
        reset_name.push_back("power-on");
        reset_at.push_back(1.0);
        reset_release.push_back(20.0);
        reset_closed.push_back(0);
        reset_take.push_back(first_take(20.0));
        e = clock_edge(FIRST, 1);
        acquire("pedestal", e, 0, 0, 0, 0, 0.0, 1, 25.0);
        for (int n = 0; n < 4; n++) pedestal[n] = slot_level[n];
        check(distance(idle_level, 0.0) < IDLE, "output",
              $sformatf("idle OUTP - OUTN %.4f V", idle_level));

        // a hit, taken back to back at the first edge after BUSY
        e = clock_edge(e, 9);
        acquire("hit", e, 0, 0, 0, 0, CHARGE, 0, e - 225.0);
        check(distance(idle_level, 0.0) < IDLE, "output",
              $sformatf("idle OUTP - OUTN %.4f V", idle_level));
        for (int n = 0; n < 4; n++) begin
            signal = slot_level[n] - pedestal[n];
            check(distance(clear_level[n], 0.0) < IDLE, "output",
                  $sformatf("OUTP - OUTN %.4f V at the end of the bus reset of slot %0d",
                            clear_level[n], n));
            check(signal > 0.1 * GAIN * CHARGE && signal < 3.0 * GAIN * CHARGE, "output",
                  $sformatf("slot %0d reads %.4f V over its pedestal for %.1f fC", n, signal,
                            CHARGE));
        end
        acquisitions = 2;
        injections   = 0;

        // AUTO walks the tick from 0 after reset, PHASE ignored, and a plain
        // acquisition between two test ones leaves the walk alone
        e = clock_edge(e, 10);
        for (int n = 0; n < 9; n++) begin
            if (n == 4) begin
                acquire("plain among auto", e, 0, 5, 1, 0, 0.0, 0, e - 225.0);
                e = clock_edge(e, 10);
                acquisitions++;
            end
            acquire($sformatf("auto %0d", n), e, 1, 5, 1, n % 8, 0.0, 0, e - 225.0);
            e = clock_edge(e, 8 + DECAY + 2);
            acquisitions++;
            injections++;
        end

        // each PHASE, the last with START held through BUSY
        for (int p = 0; p < 8; p++) begin
            acquire($sformatf("phase %0d", p), e, 1, p, 0, p, 0.0, p == 7, e - 225.0);
            e = clock_edge(e, 8 + DECAY + 2);
            acquisitions++;
            injections++;
        end

        // reset while S2 is tracked, released while CLK2 is high
        at       = clock_edge(e, 2) + 200.0;
        released = clock_edge(e, 4) + 110.0;
        interrupt("reset while sampling", e, 0, 0, at, released,
                  1 << (TRK + 2) | 1 << TRK_REF | 1 << BUSY);
        e = clock_edge(e, 6);
        acquire("after reset while sampling", e, 0, 0, 0, 0, 0.0, 0, released + 5.0);
        e = clock_edge(e, 10);
        acquisitions += 2;

        // reset in slot 1 of a test acquisition, released while CLK2 is low
        at       = clock_edge(e, 5) + 300.0;
        released = clock_edge(e, 7) + 300.0;
        interrupt("reset while reading", e, 1, 3, at, released,
                  1 << (RD + 1) | 1 << RD_REF | 1 << BUS_RST | 1 << INJ | 1 << BUSY | 1 << SLOT);
        e = clock_edge(e, 9);
        acquire("after reset while reading", e, 1, 6, 0, 6, 0.0, 0, released + 5.0);
        e = clock_edge(e, 8 + DECAY + 2);
        acquisitions += 2;
        injections   += 2;

        // Reset in the decay after an injection, released 20 ns before a
        // CLK2 edge. That edge comes too soon to be seen, the next locks,
        // and START, high from the release, is taken at the one after.
        at       = clock_edge(e, 20) + 200.0;
        released = clock_edge(e, 21) - 20.0;
        interrupt("reset in the decay", e, 1, 0, at, released, 1 << BUSY);
        e = clock_edge(e, 23);
        acquire("after reset in the decay", e, 0, 0, 0, 0, 0.0, 0, released + 5.0);
        acquisitions += 2;
        injections++;
        wait_until(clock_edge(e, 12));

        // judgement
        for (int i = 0; i < acquisition_name.size(); i++)
            judge_acquisition(acquisition_name[i], acquisition_edge[i], acquisition_tick[i]);
        for (int i = 0; i < reset_name.size(); i++)
            judge_reset(reset_name[i], reset_at[i], reset_release[i], reset_closed[i],
                        reset_take[i]);
        expect_changes("whole run", BUSY, 1, 0.0, $realtime, acquisitions);
        expect_changes("whole run", INJ, 1, 0.0, $realtime, injections);

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
