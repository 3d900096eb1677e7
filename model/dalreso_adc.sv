// ----------------------------------------------------------------------------
// dalreso_adc.sv  --  real-number model of the converter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ============================================================================
// Analog part: top plates, reservoirs and comparator
// ============================================================================
// The differential top-plate voltage is the held input less the step of every
// connected bit. Bit k steps by
//
//     step_k = 2 beta_k C_k / (2 beta_k + 1 + c_B,k - S_k) / C_T * V_R,k
//
// with S_k = C_k/C_T + (2 beta_k + 1 + c_B,k) * sum over the bits switched
// before it of C_i / ((2 beta_i + 1 + c_B,i) C_T), and V_R,k the voltage of
// its reservoir when it connects. Each reservoir loses droop_k of its
// voltage a second from the end of precharge, and keeps the charge that it
// shared with its DAC capacitor until the next precharge, which refills it
// with the time constant recharge_tau. Each step falls short by inject_k and
// moves the top plates by shift_k whichever way it goes, the charge that the
// bit's switches and the comparator put on them.
// The top plates leak through the off sampling switches, leak_top and
// leak_input being the change of each side's leakage current with its top
// plate and its input pin.
module dalreso_analog (
    input  logic       track,
    input  logic       precharge,
    input  logic       comp_clk,
    input  logic [8:0] up,
    input  logic [8:0] dn,
    input  real        vin,
    output logic       comp
);

    localparam int  SWITCHED  = 9;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real UNIT_F    = 2.3236e-15;
    localparam real SECOND    = 1.0e9;

    // ------------------------------------------------------------------ parameters
    // Ideal reservoirs and plates until a parameter file is read.
    real c_dac       [SWITCHED];
    real c_reservoir [SWITCHED];
    real c_bottom    [SWITCHED];
    real droop       [SWITCHED];
    real inject      [SWITCHED];
    real shift       [SWITCHED];
    real c_total      = 601.0 * UNIT_F;
    real vref         = 1.0;
    real temp_k       = 300.15;
    real offset       = 0.0;
    real noise        = 0.0;
    real leak_top     = 0.0;
    real leak_input   = 0.0;
    real recharge_tau = 0.0;

    // ------------------------------------------------------------------ state
    real         step       [SWITCHED];
    real         reservoir  [SWITCHED];
    real         left_at    [SWITCHED];
    real         connect_v  [SWITCHED];
    real         connect_at [SWITCHED];
    real         direction  [SWITCHED];
    real         held;
    real         last_update;
    real         precharge_from;
    int unsigned state = 32'h2545_f491;

    // ------------------------------------------------------------------ noise
    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 1.0) / 4294967297.0;
    endfunction

    function automatic real gauss();
        real first, second;
        first  = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    // ------------------------------------------------------------------ closed form
    task automatic weights();
        real earlier, ratio, share;
        earlier = 0.0;
        for (int k = SWITCHED - 1; k >= 0; k--) begin
            ratio   = c_bottom[k] / c_dac[k];
            share   = c_dac[k] / c_total
                    + (2.0 * c_reservoir[k] / c_dac[k] + 1.0 + ratio) * earlier;
            step[k] = 2.0 * c_reservoir[k] / c_dac[k] * c_dac[k] / c_total
                    / (2.0 * c_reservoir[k] / c_dac[k] + 1.0 + ratio - share);
            earlier += c_dac[k] / ((2.0 * c_reservoir[k] / c_dac[k] + 1.0 + ratio) * c_total);
        end
    endtask

    function automatic real gain(int k);
        return step[k] * c_total / c_dac[k];
    endfunction

    // ------------------------------------------------------------------ parameter file
    // Each line is: name value source, the source naming the block run and
    // corner that gave the value.
    task automatic load(string path);
        int    handle, count;
        string name, source;
        real   value;
        bit    known;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model: cannot read %s", path);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s %e %s\n", name, value, source);
            if (count <= 0)
                continue;
            if (count != 3)
                $fatal(1, "model: unreadable line in %s after %s", path, name);
            known = 1'b1;
            if (name == "c_total")
                c_total = value;
            else if (name == "vref")
                vref = value;
            else if (name == "temp_k")
                temp_k = value;
            else if (name == "offset")
                offset = value;
            else if (name == "noise")
                noise = value;
            else if (name == "leak_top")
                leak_top = value;
            else if (name == "leak_input")
                leak_input = value;
            else if (name == "recharge_tau")
                recharge_tau = value;
            else begin
                known = 1'b0;
                for (int k = 0; k < SWITCHED; k++) begin
                    if (name == $sformatf("c_dac%0d", k)) begin
                        c_dac[k] = value;
                        known    = 1'b1;
                    end
                    if (name == $sformatf("c_reservoir%0d", k)) begin
                        c_reservoir[k] = value;
                        known          = 1'b1;
                    end
                    if (name == $sformatf("c_bottom%0d", k)) begin
                        c_bottom[k] = value;
                        known       = 1'b1;
                    end
                    if (name == $sformatf("droop%0d", k)) begin
                        droop[k] = value;
                        known    = 1'b1;
                    end
                    if (name == $sformatf("inject%0d", k)) begin
                        inject[k] = value;
                        known     = 1'b1;
                    end
                    if (name == $sformatf("shift%0d", k)) begin
                        shift[k] = value;
                        known    = 1'b1;
                    end
                end
            end
            if (!known)
                $fatal(1, "model: unknown parameter %s in %s", name, path);
            $display("model parameter %-14s = %12.5e  from %s", name, value, source);
        end
        $fclose(handle);
    endtask

    // ------------------------------------------------------------------ set-up
    initial begin
        string path;
        int    seed;
        for (int k = 0; k < SWITCHED; k++) begin
            c_dac[k]       = real'(1 << k) * UNIT_F;
            c_reservoir[k] = 1.0e6 * c_dac[k];
            c_bottom[k]    = 0.0;
            droop[k]       = 0.0;
            inject[k]      = 0.0;
            shift[k]       = 0.0;
            reservoir[k]   = 0.0;
            left_at[k]     = 0.0;
            connect_v[k]   = 0.0;
            connect_at[k]  = 0.0;
            direction[k]   = 0.0;
        end
        if ($value$plusargs("params=%s", path))
            load(path);
        if ($value$plusargs("seed=%d", seed))
            state = 32'h2545_f491 ^ (32'(seed) * 32'h9e37_79b9);
        weights();
        for (int k = SWITCHED - 1; k >= 0; k--)
            $display("model gain of bit %0d = %.6f", k, gain(k));
        held           = 0.0;
        last_update    = 0.0;
        precharge_from = 0.0;
        comp           = 1'b0;
    end

    // ------------------------------------------------------------------ top plates
    // $realtime is copied to a real first, because Verilator truncates it
    // to whole time units inside some expressions.
    function automatic real now_s();
        real at;
        at = $realtime;
        return at / SECOND;
    endfunction

    function automatic real bit_voltage(int k, real at);
        if (direction[k] == 0.0)
            return 0.0;
        return direction[k] * connect_v[k] * (1.0 - droop[k] * (at - connect_at[k]));
    endfunction

    function automatic real residue(real at);
        real total;
        total = held;
        for (int k = 0; k < SWITCHED; k++)
            if (direction[k] != 0.0)
                total -= step[k] * bit_voltage(k, at) - direction[k] * inject[k] - shift[k];
        return total;
    endfunction

    // ------------------------------------------------------------------ events
    // One process takes every edge, so that edges of one instant are taken
    // in a fixed order in both simulators. Leakage moves the held charge
    // between events, which lie at most one slow-mode phase apart; the droop
    // over that time is far below an LSB, so one Euler step each serves.
    logic       track_was     = 1'b0;
    logic       precharge_was = 1'b0;
    logic       comp_clk_was  = 1'b0;
    logic [8:0] up_was        = '0;
    logic [8:0] dn_was        = '0;

    always @(track or precharge or comp_clk or up or dn) begin
        real at;
        at = now_s();
        if (!track)
            held += (leak_top * residue(last_update) + leak_input * vin) / c_total
                    * (at - last_update);
        last_update = at;

        // sampling ends
        if (track_was && !track)
            held = vin + $sqrt(2.0 * BOLTZMANN * temp_k / c_total) * gauss();
        if (track)
            held = vin;

        // reservoirs recharge while precharge is high
        if (!precharge_was && precharge)
            precharge_from = at;
        if (precharge_was && !precharge) begin
            for (int k = 0; k < SWITCHED; k++) begin
                if (recharge_tau > 0.0)
                    reservoir[k] = vref - (vref - reservoir[k])
                                 * $exp(-(at - precharge_from) / recharge_tau);
                else
                    reservoir[k] = vref;
                left_at[k] = at;
            end
        end

        // A released bit leaves its reservoir at the level that it shared
        // with its plates.
        for (int k = 0; k < SWITCHED; k++) begin
            if ((up[k] && !up_was[k]) || (dn[k] && !dn_was[k])) begin
                connect_v[k]  = reservoir[k] * (1.0 - droop[k] * (at - left_at[k]));
                connect_at[k] = at;
                direction[k]  = dn[k] ? 1.0 : -1.0;
            end else if (!up[k] && !dn[k] && direction[k] != 0.0) begin
                reservoir[k] = gain(k) * bit_voltage(k, at) * direction[k];
                direction[k] = 0.0;
            end
        end

        // comparator
        if (!comp_clk_was && comp_clk)
            comp <= residue(at) - offset + noise * gauss() > 0.0;

        track_was     = track;
        precharge_was = precharge;
        comp_clk_was  = comp_clk;
        up_was        = up;
        dn_was        = dn;
    end

endmodule

// ============================================================================
// Converter: sequencer and analog part
// ============================================================================
module dalreso_adc (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       slow,
    input  real        vin,
    output logic [9:0] dout,
    output logic       drdy
);

    logic       track, precharge, comp_clk, comp;
    logic [8:0] up, dn;

    sar_ctrl control (
        .clk, .rst_n, .en, .slow, .comp,
        .track, .precharge, .comp_clk, .up, .dn, .dout, .drdy
    );

    dalreso_analog analog (
        .track, .precharge, .comp_clk, .up, .dn, .vin, .comp
    );

endmodule
