// ----------------------------------------------------------------------------
// model_tb.sv  --  code records of the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Plusargs: +params=FILE (model parameters), +seed=N (noise), +input=FILE,
// +codes=FILE (one code a line), +count=N (flagged codes recorded; the first
// conversion after reset is not flagged). The input file holds one of
//     sine  AMPLITUDE_V FREQUENCY_HZ PHASE_DEG
//     ramp  START_V SLOPE_V_PER_S
//     steps, then TIME_S VOLTS pairs
// and an optional line "slow 1" for 250 kS/s. Times count from power-up,
// with RST_N rising at 400 ns as in the transistor benches.
module model_tb;

    localparam real CLOCK_NS = 31.25;
    localparam int  MAX_STEPS = 64;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       en    = 1'b1;
    logic       slow  = 1'b0;
    real        vin   = 0.0;
    logic [9:0] dout;
    logic       drdy;

    dalreso_adc adc (.clk, .rst_n, .en, .slow, .vin, .dout, .drdy);

    // ------------------------------------------------------------------ stimulus
    typedef enum int {SINE, RAMP, STEPS} shape_t;

    shape_t shape;
    real   amplitude, frequency, phase_deg, start_v, slope;
    real   step_at [MAX_STEPS];
    real   step_v  [MAX_STEPS];
    int    steps = 0;

    task automatic read_input(string path);
        int    handle, count, flag;
        string word, kind;
        real   first, second;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_tb: cannot read %s", path);
        count = $fscanf(handle, "%s", kind);
        if (count != 1)
            $fatal(1, "model_tb: %s is empty", path);
        if (kind == "sine") begin
            shape = SINE;
            if ($fscanf(handle, "%e %e %e\n", amplitude, frequency, phase_deg) != 3)
                $fatal(1, "model_tb: sine needs amplitude, frequency and phase");
        end else if (kind == "ramp") begin
            shape = RAMP;
            if ($fscanf(handle, "%e %e\n", start_v, slope) != 2)
                $fatal(1, "model_tb: ramp needs start and slope");
        end else if (kind == "steps")
            shape = STEPS;
        else
            $fatal(1, "model_tb: unknown input %s", kind);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s", word);
            if (count <= 0)
                continue;
            if (word == "slow") begin
                if ($fscanf(handle, "%d\n", flag) != 1)
                    $fatal(1, "model_tb: slow needs 0 or 1");
                slow = flag != 0;
            end else if (shape == STEPS && $sscanf(word, "%e", first) == 1) begin
                if ($fscanf(handle, "%e\n", second) != 1 || steps == MAX_STEPS)
                    $fatal(1, "model_tb: bad step in %s", path);
                step_at[steps] = first;
                step_v[steps]  = second;
                steps++;
            end else
                $fatal(1, "model_tb: unreadable %s in %s", word, path);
        end
        $fclose(handle);
    endtask

    function automatic real input_at(real at_s);
        real level;
        case (shape)
            SINE:    return amplitude * $sin(6.283185307179586 * frequency * at_s
                                             + phase_deg / 57.29577951308232);
            RAMP:    return start_v + slope * at_s;
            default: begin
                level = 0.0;
                for (int n = 0; n < steps; n++)
                    if (at_s >= step_at[n])
                        level = step_v[n];
                return level;
            end
        endcase
    endfunction

    // ------------------------------------------------------------------ clock and input
    // The input moves a quarter clock after each rising edge, when no edge of
    // the sequencer reaches the analog part, and takes its value at the next
    // rising edge, where sampling ends. At an edge it would race with the
    // comparator's firing, whose top-plate leakage reads it.
    always #(CLOCK_NS / 2) clk = !clk;

    always @(posedge clk) begin
        real at;
        #(CLOCK_NS / 4);
        // $realtime is copied to a real first, because Verilator truncates it
        // to whole time units inside some expressions.
        at  = $realtime;
        vin = input_at((at + 0.75 * CLOCK_NS) * 1.0e-9);
    end

    initial begin
        clk = 1'b1;
        #400 rst_n = 1'b1;
    end

    // ------------------------------------------------------------------ record
    int    wanted, recorded = 0, handle;
    string path;

    initial begin
        if (!$value$plusargs("input=%s", path))
            $fatal(1, "model_tb: no +input");
        read_input(path);
        if (!$value$plusargs("count=%d", wanted) || wanted <= 0)
            $fatal(1, "model_tb: no +count");
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "model_tb: no +codes");
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_tb: cannot write %s", path);
        vin = input_at(0.0);
    end

    always @(posedge clk) begin
        if (drdy) begin
            $fdisplay(handle, "%0d", dout);
            recorded++;
            if (recorded == wanted) begin
                $fclose(handle);
                $display("model_tb: %0d codes", wanted);
                $finish;
            end
        end
    end

endmodule
