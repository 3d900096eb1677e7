// ----------------------------------------------------------------------------
// sar_ctrl_tb.sv  --  self-checking bench of sar_ctrl with the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_ctrl_tb;

    // ------------------------------------------------------------------ constants
    localparam real PERIOD      = 31.25;
    localparam real QUARTER     = PERIOD / 4.0;
    localparam int  PHASES      = 16;
    localparam int  SAMPLING    = 6;
    localparam int  DECISIONS   = 10;
    localparam int  SLOW_DIVIDE = 8;
    localparam int  LONGEST     = PHASES * SLOW_DIVIDE;

    // Run length, in conversions
    localparam int  LEVELS      = 18;
    localparam int  SLOW_LEVELS = 6;
    localparam int  FAST_RAMP   = 1024;
    localparam int  SLOW_RAMP   = 40;
    localparam real RAMP_END    = 0.95;

    // An input this far from zero must give the MSB of its sign, well clear
    // of the comparator offset and the sampled noise.
    localparam real SIGN_MARGIN = 0.01;

    localparam int  RESET  = 0;
    localparam int  ENABLE = 1;

    // ------------------------------------------------------------------ design and model
    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       en    = 1'b0;
    logic       slow  = 1'b0;
    real        vin   = 0.0;
    logic       comp;
    logic       track, precharge, comp_clk, drdy;
    logic [8:0] up, dn;
    logic [9:0] dout;

    sar_ctrl dut (
        .clk, .rst_n, .en, .slow, .comp,
        .track, .precharge, .comp_clk, .up, .dn, .dout, .drdy
    );

    dalreso_analog analog (
        .track, .precharge, .comp_clk, .up, .dn, .vin, .comp
    );

    always #(PERIOD / 2.0) clk = !clk;

    // ------------------------------------------------------------------ failures
    int failures = 0;

    function automatic void fail(string message);
        failures++;
        $display("%12.3f ns  FAIL  %s", $realtime, message);
    endfunction

    // ------------------------------------------------------------------ coverage
    int checked_fast  = 0;
    int checked_slow  = 0;
    int first_after   [2];
    int aborted_by    [2];
    int mode_changes  = 0;
    int slow_held_off = 0;
    int ramp_bottom   = 0;
    int ramp_top      = 0;

    // ------------------------------------------------------------------ reference sequence
    // The specified sequence, stepped at every rising edge of clk and at once
    // when RST_N falls. position counts the clocks of the running conversion,
    // and decided, ended and flagged tell what happened at the last edge.
    bit running      = 1'b0;
    bit first        = 1'b1;
    int cause        = RESET;
    int divide       = 1;
    int position     = 0;
    bit decided      = 1'b0;
    bit ended        = 1'b0;
    bit flagged      = 1'b0;
    int ended_divide = 1;
    int ended_count  = 0;

    function automatic bit pulse_clock(int at, int steps);
        return at >= SAMPLING * steps && at % steps == steps - 1;
    endfunction

    task automatic stop(int reason);
        if (running)
            aborted_by[reason]++;
        running = 1'b0;
        first   = 1'b1;
        cause   = reason;
    endtask

    // A decision taken at the last edge still stands when RST_N falls after it
    always @(negedge rst_n) begin
        ended   = 1'b0;
        flagged = 1'b0;
        stop(RESET);
    end

    always @(posedge clk) begin
        decided = running && pulse_clock(position, divide);
        ended   = 1'b0;
        flagged = 1'b0;
        if (!rst_n) begin
            decided = 1'b0;
            stop(RESET);
        end else if (!en) begin
            stop(ENABLE);
        end else if (!running) begin
            running  = 1'b1;
            position = 0;
            divide   = slow ? SLOW_DIVIDE : 1;
        end else if (position == PHASES * divide - 1) begin
            ended        = 1'b1;
            flagged      = !first;
            first        = 1'b0;
            ended_divide = divide;
            ended_count++;
            position     = 0;
            divide       = slow ? SLOW_DIVIDE : 1;
            if (divide != ended_divide)
                mode_changes++;
        end else begin
            position++;
            if (slow != (divide == SLOW_DIVIDE))
                slow_held_off++;
        end
    end

    // ------------------------------------------------------------------ comparator pulses
    // The model's decision is the value of comp when comp_clk falls, at the
    // rising edge of clk that ends the step.
    int   captured = 0;
    logic decision;
    real  pulse_rise;

    always @(posedge comp_clk) begin
        pulse_rise = $realtime;
        if (clk !== 1'b0)
            fail("comp_clk rose while clk is high");
    end

    always @(negedge comp_clk) begin
        if (rst_n) begin
            captured++;
            decision = comp;
            if (clk !== 1'b1)
                fail("comp_clk fell while clk is low");
            if ($realtime - pulse_rise > PERIOD / 2.0 + 0.001
                    || $realtime - pulse_rise < PERIOD / 2.0 - 0.001)
                fail($sformatf("comp_clk pulse of %0.3f ns, expected the low half of clk",
                               $realtime - pulse_rise));
        end
    end

    // ------------------------------------------------------------------ held input
    real held = 0.0;

    always @(negedge track)
        held = vin;

    // ------------------------------------------------------------------ scoreboard
    // Outputs are compared with the reference in the low half of every clock,
    // where the registered outputs have settled and comp_clk shows its pulse.
    int         cycle       = 0;
    int         made        = 0;
    logic [9:0] code        = '0;
    logic       drdy_was    = 1'b0;
    logic       track_was   = 1'b0;
    int         drdy_at     = -1;
    int         drdy_divide = 1;
    int         fall_at     = -1;
    int         fall_divide = 1;
    int         ramp_from   = 0;
    int         ramp_to     = 0;
    int         ramp_sign   = 1;
    int         ramp_last   = -1;

    function automatic string state_name();
        if (!rst_n)
            return "RST_N low";
        if (!running)
            return "EN low";
        if (position < SAMPLING * divide)
            return $sformatf("sampling, clock %0d", position);
        return $sformatf("decision %0d, clock %0d", (position / divide) - SAMPLING, position);
    endfunction

    function automatic void compare(string name, logic seen, logic wanted);
        if (seen !== wanted)
            fail($sformatf("%s = %b, expected %b (%s)", name, seen, wanted, state_name()));
    endfunction

    function automatic void compare_slices(string name, logic [8:0] seen, logic [8:0] wanted);
        if (seen !== wanted)
            fail($sformatf("%s = %b, expected %b (%s)", name, seen, wanted, state_name()));
    endfunction

    function automatic void check_code();
        if (dout !== code) begin
            fail($sformatf("DOUT = %0d, the model decided %0d (%b)", dout, code, code));
            return;
        end
        if (ended_divide == SLOW_DIVIDE)
            checked_slow++;
        else
            checked_fast++;

        if ((held > SIGN_MARGIN && !dout[9]) || (held < -SIGN_MARGIN && dout[9]))
            fail($sformatf("DOUT = %0d for an input of %0.4f V", dout, held));

        // A ramp must give a monotonic record that reaches both ends
        if (ended_count > ramp_from && ended_count <= ramp_to) begin
            if (ramp_last >= 0 && (ramp_sign * (int'(dout) - ramp_last) < 0))
                fail($sformatf("ramp code %0d after %0d", dout, ramp_last));
            ramp_last = int'(dout);
            if (dout == 10'd0)
                ramp_bottom++;
            if (dout == 10'd1023)
                ramp_top++;
        end
    endfunction

    function automatic void score();
        logic [8:0] up_wanted, dn_wanted;
        bit         sampling;

        cycle++;

        // decision taken at the last edge
        if (captured != int'(decided))
            fail($sformatf("%0d comparator decisions at the last edge, expected %0d",
                           captured, int'(decided)));
        if (decided && made < DECISIONS) begin
            code[DECISIONS - 1 - made] = (captured == 1) ? decision : 1'bx;
            made++;
        end
        captured = 0;

        // conversion ended at the last edge
        if (ended) begin
            if (made != DECISIONS)
                fail($sformatf("conversion ended after %0d decisions", made));
            if (flagged)
                check_code();
            else
                first_after[cause]++;
            made = 0;
        end
        if (!running)
            made = 0;

        // DRDY, one clock for each conversion but the first
        if (drdy !== flagged) begin
            if (flagged)
                fail("no DRDY after a conversion");
            else if (drdy_was === 1'b1)
                fail("DRDY high for a second clock");
            else if (ended)
                fail($sformatf("DRDY on the first conversion after %s",
                               cause == RESET ? "RST_N" : "EN"));
            else
                fail($sformatf("DRDY = %b with no conversion ended (%s)", drdy, state_name()));
        end

        // conversion length, between DRDY pulses and between track falls
        if (!running) begin
            drdy_at = -1;
            fall_at = -1;
        end else if (drdy === 1'b1 && drdy_was !== 1'b1) begin
            if (drdy_at >= 0 && cycle - drdy_at != PHASES * drdy_divide)
                fail($sformatf("%0d clocks between DRDY pulses, expected %0d",
                               cycle - drdy_at, PHASES * drdy_divide));
            drdy_at     = cycle;
            drdy_divide = divide;
        end
        if (running && track === 1'b0 && track_was === 1'b1) begin
            if (fall_at >= 0 && cycle - fall_at != DECISIONS * fall_divide + SAMPLING * divide)
                fail($sformatf("%0d clocks between track falls, expected %0d", cycle - fall_at,
                               DECISIONS * fall_divide + SAMPLING * divide));
            fall_at     = cycle;
            fall_divide = divide;
        end
        drdy_was  = drdy;
        track_was = track;

        // switches and comparator clock
        sampling  = running && position < SAMPLING * divide;
        up_wanted = '0;
        dn_wanted = '0;
        if (running && !sampling) begin
            for (int n = 0; n < made && n < DECISIONS - 1; n++) begin
                up_wanted[8 - n] = !code[9 - n];
                dn_wanted[8 - n] = code[9 - n];
            end
        end
        compare("track", track, sampling);
        compare("precharge", precharge, !running || sampling);
        compare("comp_clk", comp_clk, running && pulse_clock(position, divide));
        compare_slices("up", up, up_wanted);
        compare_slices("dn", dn, dn_wanted);
    endfunction

    always @(posedge clk) begin
        #(3.0 * QUARTER);
        score();
    end

    // ------------------------------------------------------------------ stimulus
    // Every input changes a quarter period after a rising edge of clk.
    real levels [LEVELS] = '{0.0, 0.0005, -0.0005, 0.012, -0.012, 0.21, -0.21, 0.4261, -0.4261,
                             0.6, -0.6, 0.79, -0.79, 0.845, -0.845, 0.93, -0.93, 0.3337};

    task automatic clocks(int count);
        repeat (count) @(posedge clk);
        #(QUARTER);
    endtask

    // Moves on to the given clock of a conversion, at least one clock ahead
    task automatic reach(int at);
        int left;
        left = LONGEST;
        clocks(1);
        while (!(running && position == at) && left > 0) begin
            clocks(1);
            left--;
        end
        if (left == 0)
            fail($sformatf("clock %0d of a conversion never came", at));
    endtask

    task automatic convert(int count);
        int target, left;
        target = ended_count + count;
        left   = (count + 1) * LONGEST;
        while (ended_count < target && left > 0) begin
            clocks(1);
            left--;
        end
        if (ended_count < target)
            fail($sformatf("%0d conversions did not end", target - ended_count));
    endtask

    task automatic dc_level(real level);
        reach(1);
        vin = level;
        convert(1);
    endtask

    // The input moves every clock, from one end of the ramp at the start of
    // the first conversion to the other as the last one ends.
    task automatic ramp(real from, real to, int count);
        int total, elapsed, target;
        reach(0);
        total     = count * PHASES * divide;
        elapsed   = 0;
        target    = ended_count + count;
        ramp_from = ended_count;
        ramp_to   = target;
        ramp_sign = (to > from) ? 1 : -1;
        ramp_last = -1;
        while (ended_count < target && elapsed <= total) begin
            vin = from + (to - from) * real'(elapsed) / real'(total);
            clocks(1);
            elapsed++;
        end
        if (ended_count < target)
            fail($sformatf("ramp of %0d conversions did not end", count));
    endtask

    // ------------------------------------------------------------------ sequence
    initial begin
        #(QUARTER);

        // power-up under reset, EN raised while RST_N is low
        rst_n = 1'b0;
        clocks(4);
        en = 1'b1;
        clocks(3);

        // 2 MS/s
        rst_n = 1'b1;
        for (int n = 0; n < LEVELS; n++)
            dc_level(levels[n]);
        ramp(-RAMP_END, RAMP_END, FAST_RAMP);

        // SLOW raised during the decisions waits for the boundary
        reach(9);
        slow = 1'b1;
        convert(1);

        // 250 kS/s
        for (int n = 0; n < SLOW_LEVELS; n++)
            dc_level(levels[n + 5]);
        ramp(RAMP_END, -RAMP_END, SLOW_RAMP);

        // SLOW dropped while sampling, then a pulse inside one conversion
        reach(20);
        slow = 1'b0;
        convert(2);
        reach(3);
        slow = 1'b1;
        clocks(4);
        slow = 1'b0;
        convert(2);

        // SLOW changed in the last clock is taken at once, just after it is not
        reach(PHASES - 1);
        slow = 1'b1;
        convert(2);
        reach(0);
        slow = 1'b0;
        convert(2);

        // EN dropped in the decisions, in sampling and in the last clock
        vin = 0.5;
        reach(10);
        en = 1'b0;
        clocks(5);
        en = 1'b1;
        convert(3);
        reach(2);
        en = 1'b0;
        clocks(1);
        en = 1'b1;
        convert(3);
        reach(PHASES - 1);
        en = 1'b0;
        clocks(2);
        en = 1'b1;
        convert(3);

        // EN dropped at 250 kS/s, and SLOW changed while EN is low
        vin  = -0.3;
        slow = 1'b1;
        convert(2);
        reach(100);
        en = 1'b0;
        clocks(9);
        en = 1'b1;
        convert(3);
        reach(50);
        en   = 1'b0;
        slow = 1'b0;
        clocks(3);
        en = 1'b1;
        convert(2);
        en   = 1'b0;
        slow = 1'b1;
        clocks(2);
        en = 1'b1;
        convert(2);

        // RST_N asserted in a conversion at each speed
        vin = 0.7;
        reach(60);
        rst_n = 1'b0;
        clocks(3);
        rst_n = 1'b1;
        convert(3);
        slow = 1'b0;
        convert(2);
        reach(12);
        rst_n = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        convert(3);

        // RST_N and EN low together, EN raised after RST_N
        reach(7);
        rst_n = 1'b0;
        en    = 1'b0;
        clocks(2);
        rst_n = 1'b1;
        clocks(3);
        en = 1'b1;
        convert(3);
        clocks(4);

        // ------------------------------------------------------------------ summary
        if (checked_fast < FAST_RAMP)
            fail($sformatf("only %0d codes checked at 2 MS/s", checked_fast));
        if (checked_slow < SLOW_RAMP)
            fail($sformatf("only %0d codes checked at 250 kS/s", checked_slow));
        if (first_after[RESET] < 3 || first_after[ENABLE] < 6)
            fail("too few first conversions after RST_N or EN");
        if (aborted_by[RESET] < 3 || aborted_by[ENABLE] < 6)
            fail("too few conversions cut by RST_N or EN");
        if (mode_changes < 4 || slow_held_off == 0)
            fail("too few changes of SLOW");
        if (ramp_bottom == 0 || ramp_top == 0)
            fail("a ramp did not reach both ends of the code range");

        $display("codes checked        = %0d fast, %0d slow", checked_fast, checked_slow);
        $display("first conversions    = %0d after RST_N, %0d after EN",
                 first_after[RESET], first_after[ENABLE]);
        $display("conversions cut      = %0d by RST_N, %0d by EN",
                 aborted_by[RESET], aborted_by[ENABLE]);
        $display("mode changes         = %0d, %0d clocks with SLOW held off",
                 mode_changes, slow_held_off);
        $display("clocks               = %0d", cycle);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
