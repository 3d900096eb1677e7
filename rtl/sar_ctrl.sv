// ----------------------------------------------------------------------------
// sar_ctrl.sv  --  SAR sequencer with the slow-mode divide
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       slow,
    input  logic       comp,
    output logic       track,
    output logic       precharge,
    output logic       comp_clk,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [9:0] dout,
    output logic       drdy
);

    localparam logic [3:0] LAST_SAMPLE = 4'd5;
    localparam logic [3:0] LAST_PHASE  = 4'd15;

    logic       running;
    logic       first;
    logic       slow_mode;
    logic [3:0] phase;
    logic [2:0] divide;
    logic [9:0] bits;

    logic advance;
    logic deciding;
    logic fire;
    logic boundary;

    // ------------------------------------------------------------------ step
    assign advance  = !slow_mode || divide == 3'd7;
    assign deciding = running && phase > LAST_SAMPLE;
    assign fire     = deciding && advance;
    assign boundary = running && advance && phase == LAST_PHASE;

    // ------------------------------------------------------------------ comparator clock
    // The comparator fires while clk is low, in the last clock of a step, so
    // its decision is ready at the rising edge that ends the step.  The enable
    // passes a latch that is open while clk is high and holds while the
    // gated clock is high, so a late change of fire cannot cut a pulse short.
    // Reset clears the latch, so comp_clk is low under RST_N with the clock
    // stopped.
    logic fire_held;

    always_latch begin
        if (!rst_n)
            fire_held = 1'b0;
        else if (clk)
            fire_held = fire;
    end

    assign comp_clk = !clk && fire_held;

    // ------------------------------------------------------------------ sequence
    logic       running_next;
    logic [3:0] phase_next;

    always_comb begin
        running_next = en;
        phase_next   = phase;
        if (!en || !running)
            phase_next = 4'd0;
        else if (advance)
            phase_next = phase + 4'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running   <= 1'b0;
            first     <= 1'b1;
            slow_mode <= 1'b0;
            phase     <= 4'd0;
            divide    <= 3'd0;
            track     <= 1'b0;
            precharge <= 1'b1;
        end else begin
            running <= running_next;
            phase   <= phase_next;
            divide  <= (slow_mode && running && en && !advance) ? divide + 3'd1 : 3'd0;
            if (!en)
                first <= 1'b1;
            else if (boundary)
                first <= 1'b0;
            if (!running || boundary)
                slow_mode <= slow;

            // Registered, so that the switches never see a glitch of the
            // phase decode.
            track     <= running_next && phase_next <= LAST_SAMPLE;
            precharge <= !running_next || phase_next <= LAST_SAMPLE;
        end
    end

    // ------------------------------------------------------------------ decisions
    // Decision n of a conversion ends phase 6 + n.  It sets bit 9 - n and, but
    // for the last, connects the slice of the next capacitor (8 - n).
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bits <= 10'd0;
            up   <= 9'd0;
            dn   <= 9'd0;
            dout <= 10'd0;
            drdy <= 1'b0;
        end else begin
            drdy <= 1'b0;
            if (!en || !running || boundary) begin
                up <= 9'd0;
                dn <= 9'd0;
            end
            if (en && fire) begin
                bits[LAST_PHASE - phase] <= comp;
                if (phase != LAST_PHASE) begin
                    up[LAST_PHASE - 4'd1 - phase] <= !comp;
                    dn[LAST_PHASE - 4'd1 - phase] <= comp;
                end
            end
            if (en && boundary) begin
                dout <= {bits[9:1], comp};
                drdy <= !first;
            end
        end
    end

endmodule
