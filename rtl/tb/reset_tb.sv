// ----------------------------------------------------------------------------
// reset_tb.sv  --  unknown outputs of sar_ctrl under reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD  = 31.25;
    localparam real QUARTER = PERIOD / 4.0;
    localparam int  CASES   = 6;
    localparam int  WIDTH   = 32;

    // Each case drives a design of its own, so that every one starts from power-up
    localparam int STOPPED_LOW   = 0;
    localparam int STOPPED_HIGH  = 1;
    localparam int RUNNING       = 2;
    localparam int UNKNOWN       = 3;
    localparam int IN_CONVERSION = 4;
    localparam int IN_PULSE      = 5;

    logic [CASES-1:0] clk   = '0;
    logic [CASES-1:0] rst_n = '1;
    logic [CASES-1:0] en    = '0;
    logic [CASES-1:0] slow  = '0;
    logic [CASES-1:0] comp  = '0;
    wire  [WIDTH-1:0] outputs [CASES];

    for (genvar c = 0; c < CASES; c++) begin : cases
        logic       track, precharge, comp_clk, drdy;
        logic [8:0] up, dn;
        logic [9:0] dout;

        sar_ctrl dut (
            .clk(clk[c]), .rst_n(rst_n[c]), .en(en[c]), .slow(slow[c]), .comp(comp[c]),
            .track, .precharge, .comp_clk, .up, .dn, .dout, .drdy
        );

        assign outputs[c] = {track, precharge, comp_clk, up, dn, dout, drdy};
    end

    // ------------------------------------------------------------------ clocks
    initial clk[STOPPED_HIGH] = 1'b1;

    always #(PERIOD / 2.0) begin
        clk[RUNNING]       = !clk[RUNNING];
        clk[UNKNOWN]       = !clk[UNKNOWN];
        clk[IN_CONVERSION] = !clk[IN_CONVERSION];
        clk[IN_PULSE]      = !clk[IN_PULSE];
    end

    // ------------------------------------------------------------------ checks
    logic [WIDTH-1:0] unknown = '0;

    function automatic string output_name(int position);
        if (position == 31) return "track";
        if (position == 30) return "precharge";
        if (position == 29) return "comp_clk";
        if (position >= 20) return $sformatf("up[%0d]", position - 20);
        if (position >= 11) return $sformatf("dn[%0d]", position - 11);
        if (position >= 1)  return $sformatf("dout[%0d]", position - 1);
        return "drdy";
    endfunction

    function automatic string case_name(int c);
        case (c)
            STOPPED_LOW:   return "clock stopped low";
            STOPPED_HIGH:  return "clock stopped high";
            RUNNING:       return "clock running";
            UNKNOWN:       return "EN, SLOW and COMP unknown";
            IN_CONVERSION: return "asserted in a conversion";
            default:       return "asserted in a comparator pulse";
        endcase
    endfunction

    task automatic check(int c, string when);
        for (int b = 0; b < WIDTH; b++) begin
            if (outputs[c][b] !== 1'b0 && outputs[c][b] !== 1'b1) begin
                unknown[b] = 1'b1;
                $display("%12.3f ns  UNKNOWN  %s = %b, %s, %s", $realtime, output_name(b),
                         outputs[c][b], case_name(c), when);
            end
        end
    endtask

    // Checks just after RST_N falls, before any clock edge, and a few clocks later
    task automatic assert_reset(int c);
        rst_n[c] = 1'b0;
        #1.0;
        check(c, "1 ns after RST_N fell");
        #(6.0 * PERIOD);
        check(c, "6 clocks after RST_N fell");
    endtask

    // Runs two conversions and part of a third with a changing comparator
    task automatic convert(int c);
        rst_n[c] = 1'b0;
        repeat (2) @(posedge clk[c]);
        #(QUARTER);
        rst_n[c] = 1'b1;
        en[c]    = 1'b1;
        repeat (40) begin
            @(posedge clk[c]);
            #(QUARTER);
            comp[c] = !comp[c];
        end
    endtask

    // ------------------------------------------------------------------ cases
    initial begin
        en[STOPPED_LOW]   = 1'b1;
        en[STOPPED_HIGH]  = 1'b1;
        en[RUNNING]       = 1'b1;
        slow[RUNNING]     = 1'b1;
        comp[RUNNING]     = 1'b1;
        en[UNKNOWN]       = 1'bx;
        slow[UNKNOWN]     = 1'bx;
        comp[UNKNOWN]     = 1'bx;
        #1.0;

        fork
            assert_reset(STOPPED_LOW);
            assert_reset(STOPPED_HIGH);
            assert_reset(RUNNING);
            assert_reset(UNKNOWN);
            begin
                convert(IN_CONVERSION);
                en[IN_CONVERSION]   = 1'bx;
                slow[IN_CONVERSION] = 1'bx;
                comp[IN_CONVERSION] = 1'bx;
                assert_reset(IN_CONVERSION);
            end
            begin
                convert(IN_PULSE);
                #(PERIOD / 2.0);
                en[IN_PULSE]   = 1'bx;
                slow[IN_PULSE] = 1'bx;
                comp[IN_PULSE] = 1'bx;
                assert_reset(IN_PULSE);
            end
        join

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
