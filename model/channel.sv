// ---------------------------------------------------------------------------
// channel.sv   real-number model of the readout channel
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module channel_model (
    input  logic       clk2,
    input  logic       clk16,
    input  logic       rst_n,
    input  logic       start,
    input  logic       test_en,
    input  logic       auto_walk,
    input  logic [2:0] phase,
    input  real        vtph,
    input  real        vtpl,
    input  logic       hit,
    input  real        charge,
    output logic       busy,
    output logic [1:0] slot,
    output real        outp,
    output real        outn
);

    // -----------------------------------------------------------------------
    // Parameters
    // -----------------------------------------------------------------------

    // Typical-corner values of the block runs, used when no +params file is
    // given. A file given must name every parameter.
    real csa_gain     = 53.0e-3;    // V/fC, CSA step extrapolated to the hit
    real csa_rise     = 5.0e-9;     // s, CSA rise time constant
    real csa_decay    = 1.08e-6;    // s, CSA decay time constant
    real shaper_slow  = 800e-9;     // s, slower loaded pole of the shaper
    real shaper_fast  = 400e-9;     // s, faster loaded pole of the shaper
    real shaper_gain  = 0.37;       // shaper peak over CSA step
    real amp_gain     = 4.0;        // closed-loop gain
    real latency      = 6.0e-9;     // s, start of the amplifier's pulse after the hit
    real path [4][4];               // OUTP - OUTN in slot k over the level held in cell j
    real pedestal [4] = '{0.0, 0.0, 0.0, 0.0};    // V at OUTP - OUTN
    real droop        = 0.0;        // V/s at OUTP - OUTN in a readout slot
    real read_early   = 10e-9;      // s, read before the end of a readout slot
    real common       = 1.5;        // V, OUTN in a readout slot
    real cinj         = 10e-15;     // F, injection capacitor as drawn

    // Lines "name value", "pedestal k value" or "path k j value". Every
    // parameter must be given once or more.
    task automatic load_parameters(input string file_name);
        int          handle;
        int          found;
        int          index;
        int          column;
        logic [31:0] seen;
        real         value;
        string       name;
        string       line;
        handle = $fopen(file_name, "r");
        if (handle == 0) $fatal(1, "model parameters %s can't be read", file_name);
        seen = '0;
        while (!$feof(handle)) begin
            if ($fgets(line, handle) == 0) break;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            found = $sscanf(line, "%s %d %d %f", name, index, column, value);
            if (name == "path" && found == 4) begin
                if (index < 0 || index > 3 || column < 0 || column > 3)
                    $fatal(1, "bad cell index in: %s", line);
                path[index][column] = value;
                seen[16 + 4 * index + column] = 1'b1;
                continue;
            end
            found = $sscanf(line, "%s %d %f", name, index, value);
            if (name == "pedestal" && found == 3) begin
                if (index < 0 || index > 3) $fatal(1, "bad cell index in: %s", line);
                pedestal[index] = value;
                seen[12 + index] = 1'b1;
                continue;
            end
            found = $sscanf(line, "%s %f", name, value);
            if (found != 2) $fatal(1, "unreadable parameter line: %s", line);
            if      (name == "csa_gain")    begin csa_gain    = value; seen[0]  = 1'b1; end
            else if (name == "csa_rise")    begin csa_rise    = value; seen[1]  = 1'b1; end
            else if (name == "csa_decay")   begin csa_decay   = value; seen[2]  = 1'b1; end
            else if (name == "shaper_slow") begin shaper_slow = value; seen[3]  = 1'b1; end
            else if (name == "shaper_fast") begin shaper_fast = value; seen[4]  = 1'b1; end
            else if (name == "shaper_gain") begin shaper_gain = value; seen[5]  = 1'b1; end
            else if (name == "amp_gain")    begin amp_gain    = value; seen[6]  = 1'b1; end
            else if (name == "latency")     begin latency     = value; seen[7]  = 1'b1; end
            else if (name == "droop")       begin droop       = value; seen[8]  = 1'b1; end
            else if (name == "read_early")  begin read_early  = value; seen[9]  = 1'b1; end
            else if (name == "common")      begin common      = value; seen[10] = 1'b1; end
            else if (name == "cinj")        begin cinj        = value; seen[11] = 1'b1; end
            else $fatal(1, "unknown model parameter %s", name);
        end
        $fclose(handle);
        if (seen !== '1) $fatal(1, "%s misses parameters (found %b)", file_name, seen);
    endtask

    string parameter_file;
    initial begin
        for (int k = 0; k < 4; k++)
            for (int j = 0; j < 4; j++)
                path[k][j] = k == j ? 0.91 : 0.0;
        if ($value$plusargs("params=%s", parameter_file)) load_parameters(parameter_file);
    end

    // -----------------------------------------------------------------------
    // Sequencer
    // -----------------------------------------------------------------------

    logic [3:0] trk;
    logic       trk_ref;
    logic [3:0] rd;
    logic       rd_ref;
    logic       bus_rst;
    logic       inj;
    logic       fast_start;

    sequencer seq (
        .clk2      (clk2),
        .clk16     (clk16),
        .rst_n     (rst_n),
        .start     (start),
        .test_en   (test_en),
        .auto_walk (auto_walk),
        .phase     (phase),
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

    // -----------------------------------------------------------------------
    // Charge arriving at the CSA input
    // -----------------------------------------------------------------------

    // Each hit is kept with its time (s) and charge (fC). The injection
    // switch's fall from VTPH to VTPL puts Cinj (VTPH - VTPL) on the input
    // with the sign of the sensor's electrons, and its return the opposite.
    real hit_times   [$];
    real hit_charges [$];

    task automatic deposit(input real fc);
        hit_times.push_back($realtime * 1e-9);
        hit_charges.push_back(fc);
    endtask

    always @(posedge hit) deposit(charge);
    always @(posedge inj) deposit(cinj * (vtph - vtpl) * 1e15);
    always @(negedge inj) deposit(-cinj * (vtph - vtpl) * 1e15);

    // A reset of the channel forgets every hit. Without one, hits older than
    // 40 peaking times weigh under 1e-15 and are dropped.
    always @(negedge rst_n) begin
        hit_times.delete();
        hit_charges.delete();
    end

    // -----------------------------------------------------------------------
    // Pulse shape
    // -----------------------------------------------------------------------

    // CSA output for unit charge, t after the hit: the step decays with
    // csa_decay and rises through one pole of csa_rise.
    function automatic real csa_unit(input real t);
        if (t <= 0.0) return 0.0;
        return csa_gain * csa_decay / (csa_decay - csa_rise)
             * ($exp(-t / csa_decay) - $exp(-t / csa_rise));
    endfunction

    // Two-pole pulse u after its start, before scaling:
    //   p(u) = (exp(-u / slow) - exp(-u / fast)) / (1/fast - 1/slow)
    //        = u exp(-u / slow) (1 - exp(-z)) / z,   z = u (1/fast - 1/slow),
    // the second form kept so that equal poles give u exp(-u / tau).
    function automatic real two_pole(input real u);
        real z;
        real factor;
        if (u <= 0.0) return 0.0;
        z = u * (1.0 / shaper_fast - 1.0 / shaper_slow);
        if (z < 1e-6 && z > -1e-6) factor = 1.0 - z / 2.0 + z * z / 6.0;
        else                       factor = (1.0 - $exp(-z)) / z;
        return u * $exp(-u / shaper_slow) * factor;
    endfunction

    // Peak time of p, slow fast ln(slow/fast) / (slow - fast), which tends
    // to tau as the poles meet.
    function automatic real peak_time();
        real ratio;
        ratio = shaper_slow / shaper_fast;
        if (ratio < 1.000001 && ratio > 0.999999) return shaper_slow;
        return shaper_slow * shaper_fast * $ln(ratio) / (shaper_slow - shaper_fast);
    endfunction

    // Shaper output for unit charge, t after the pulse starts. The
    // pole-zero network cancels the CSA's decay, and the two loaded poles
    // shape the step. The peak is the CSA step times the shaper's gain.
    function automatic real shaper_unit(input real t);
        if (t <= 0.0) return 0.0;
        return csa_gain * shaper_gain * two_pole(t) / two_pole(peak_time());
    endfunction

    // Signals above their rest level at time t (s), from every hit. No later
    // stage reads the CSA output, because the pole-zero network cancels its
    // decay, and a testbench can call csa_signal to see it.
    function automatic real csa_signal(input real t);
        real sum = 0.0;
        foreach (hit_times[i]) sum += hit_charges[i] * csa_unit(t - hit_times[i]);
        return sum;
    endfunction

    function automatic real amp_signal(input real t);
        real sum = 0.0;
        foreach (hit_times[i])
            sum += hit_charges[i] * amp_gain * shaper_unit(t - latency - hit_times[i]);
        return sum;
    endfunction

    always @(posedge clk2) begin
        while (hit_times.size() > 0
               && $realtime * 1e-9 - hit_times[0] > 40.0 * (shaper_slow + csa_decay)) begin
            void'(hit_times.pop_front());
            void'(hit_charges.pop_front());
        end
    end

    // -----------------------------------------------------------------------
    // Hold cells
    // -----------------------------------------------------------------------

    // Each cell takes the amplifier output when its switch opens. Levels are
    // above the amplifier's rest level. noise[k] is added to what cell k
    // takes, for the Monte Carlo of the noise estimate.
    real held  [4] = '{0.0, 0.0, 0.0, 0.0};
    real noise [4] = '{0.0, 0.0, 0.0, 0.0};

    logic [3:0] tracking = 4'b0000;

    always @(trk) begin
        for (int k = 0; k < 4; k++)
            if (tracking[k] === 1'b1 && trk[k] === 1'b0 && rst_n)
                held[k] = amp_signal($realtime * 1e-9) + noise[k];
        tracking = trk;
    end

    // -----------------------------------------------------------------------
    // Readout
    // -----------------------------------------------------------------------

    // OUTP - OUTN in slot k is the cell's pedestal plus the levels held in
    // every cell through row k of the path matrix, the diagonal being the
    // cell's own path gain and the rest the crosstalk through the buses. It
    // droops through the slot, and read_early before the slot's end it has
    // exactly the values of the readout path's runs. With both buses reset
    // or no cell connected the difference is zero. It is updated every
    // nanosecond.
    real edge_time  = 0.0;
    real clk2_period = 500e-9;
    real slot_end   = 0.0;
    int  connected  = -1;
    real difference = 0.0;

    always @(posedge clk2) begin
        if (edge_time > 0.0) clk2_period = $realtime * 1e-9 - edge_time;
        edge_time = $realtime * 1e-9;
    end

    always @(rd or bus_rst) begin
        connected = -1;
        for (int k = 0; k < 4; k++)
            if (rd[k] && !bus_rst) connected = k;
        if (connected >= 0) slot_end = edge_time + clk2_period;
    end

    function automatic real readout(input real t);
        real sum;
        if (connected < 0) return 0.0;
        sum = pedestal[connected] + droop * (t - (slot_end - read_early));
        for (int j = 0; j < 4; j++) sum += path[connected][j] * held[j];
        return sum;
    endfunction

    always #1 difference = readout($realtime * 1e-9);
    always @(connected) difference = readout($realtime * 1e-9);

    assign outn = common;
    assign outp = common + difference;

endmodule
