// ---------------------------------------------------------------------------
// model_tb.sv   acquisitions of the channel model from a list of hits
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// Each line of +hits holds the charge (fC), the hit's delay after S1 (ns)
// and optionally four levels added to what the cells take (V, at the
// amplifier output). Each acquisition has the clocks, reset and START of the
// transistor benches, with its own origin every SPAN, and its four reads go
// to +samples as "acquisition N S0 S1 S2 S3".
module model_tb;

    localparam real SPAN    = 5000.0;
    localparam real RELEASE = 20.5;
    localparam real FIRST   = 625.0;
    localparam real PERIOD  = 500.0;
    localparam real EARLY   = 10.0;

    logic       clk2      = 1'b0;
    logic       clk16     = 1'b0;
    logic       rst_n     = 1'b0;
    logic       start     = 1'b0;
    logic       test_en   = 1'b0;
    logic       auto_walk = 1'b0;
    logic [2:0] phase     = 3'd0;
    logic       hit       = 1'b0;
    real        vtph      = 1.2;
    real        vtpl      = 1.2;
    real        charge    = 0.0;
    logic       busy;
    logic [1:0] slot;
    real        outp;
    real        outn;

    channel_model dut (.*);

    // clocks, digital edges at the middle of 1 ns analog edges
    initial begin
        #0.5;
        forever begin
            clk16 = 1'b1;
            #31.25 clk16 = 1'b0;
            #31.25;
        end
    end

    initial begin
        #125.5;
        forever begin
            clk2 = 1'b1;
            #250 clk2 = 1'b0;
            #250;
        end
    end

    // acquisitions
    string hits_path;
    string samples_path;
    int    hits_file;
    int    samples_file;
    int    count;
    int    found;
    real   delay;
    real   levels [4];
    real   origin;
    real   reads  [4];
    string line;

    initial begin
        if (!$value$plusargs("hits=%s", hits_path)) $fatal(1, "no +hits file");
        if (!$value$plusargs("samples=%s", samples_path)) $fatal(1, "no +samples file");
        hits_file = $fopen(hits_path, "r");
        if (hits_file == 0) $fatal(1, "hits file %s can't be read", hits_path);
        samples_file = $fopen(samples_path, "w");
        if (samples_file == 0) $fatal(1, "samples file %s can't be written", samples_path);

        count = 0;
        while (!$feof(hits_file)) begin
            if ($fgets(line, hits_file) == 0) break;
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            levels = '{0.0, 0.0, 0.0, 0.0};
            found = $sscanf(line, "%f %f %f %f %f %f", charge, delay,
                            levels[0], levels[1], levels[2], levels[3]);
            if (found != 2 && found != 6) $fatal(1, "unreadable hit line: %s", line);

            // reset, START at E0, hit, four reads
            origin = count * SPAN;
            #(origin - $realtime) rst_n = 1'b0;
            for (int k = 0; k < 4; k++) dut.noise[k] = levels[k];
            #RELEASE rst_n = 1'b1;
            #(origin + FIRST - 224.5 - $realtime) start = 1'b1;
            #400 start = 1'b0;
            // the model takes the charge at the centroid of the sensor pulse
            if (charge != 0.0) begin
                #(origin + FIRST + 2.0 * PERIOD + delay - $realtime) hit = 1'b1;
                #1 hit = 1'b0;
            end
            for (int k = 0; k < 4; k++) begin
                #(origin + FIRST + (k + 5) * PERIOD - EARLY - $realtime);
                reads[k] = outp - outn;
            end
            $fdisplay(samples_file, "acquisition %0d %.9e %.9e %.9e %.9e", count,
                      reads[0], reads[1], reads[2], reads[3]);
            count++;
        end
        $fclose(hits_file);
        $fclose(samples_file);
        $display("acquisitions = %0d", count);
        $finish;
    end

endmodule
