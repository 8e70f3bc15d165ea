`timescale 1ns/1ps

module qtank_cal_tb;

    localparam int  MARGIN       = 3;
    localparam real PERIOD       = 50.0;
    localparam int  DONE_EDGE    = 36;
    localparam int  HOLD_EDGES   = 40;
    localparam int  CLOCK_TARGET = 21;
    localparam int  CLOCK_LIMIT  = 32;

    logic       clk   = 1'b0;
    logic       start = 1'b0;
    logic       osc   = 1'b1;
    logic [4:0] code;
    logic       quench;
    logic       kick;
    logic       strobe;
    logic       done;

    qtank_cal #(.MARGIN(MARGIN)) dut (
        .clk(clk),
        .start(start),
        .osc(osc),
        .code(code),
        .quench(quench),
        .kick(kick),
        .strobe(strobe),
        .done(done)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures     = 0;
    int threshold    = 32;
    int clocks       = 0;
    int worst_clocks = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %0.1f ns, threshold %0d: %s", $realtime, threshold, message);
    endtask

    function automatic bit near(input realtime measured, input realtime wanted);
        return measured > wanted - 0.01 && measured < wanted + 0.01;
    endfunction

    // tank and comparator model
    // The tanks ring only if the tail closes while the transconductors are on at a code at or
    // above the threshold, and a quench stops them. The comparator holds its verdict between strobes.
    logic ringing = 1'b0;

    always @(posedge quench)
        ringing <= 1'b0;

    always @(negedge kick)
        if (quench === 1'b0 && code >= threshold)
            ringing <= 1'b1;

    always @(posedge strobe)
        osc <= ringing;

    // sequence rules
    realtime quench_rise = 0.0;
    realtime quench_fall = 0.0;
    realtime kick_rise   = 0.0;
    realtime kick_fall   = 0.0;
    realtime strobe_rise = 0.0;

    always @(posedge quench) begin
        quench_rise = $realtime;
        if (start && !near($realtime - strobe_rise, PERIOD / 2))
            fail("quench did not come half a clock after the strobe");
    end

    always @(negedge quench) begin
        quench_fall = $realtime;
        if ($realtime - quench_rise < PERIOD - 0.01)
            fail("quench held for less than one clock");
    end

    // Wait 1 ns so that a quench raised on the same edge is seen.
    always @(code) begin
        #1;
        if (start && quench !== 1'b1)
            fail("code changed while not quenched");
    end

    always @(posedge kick) begin
        kick_rise = $realtime;
        if (quench !== 1'b1)
            fail("tail opened while not quenched");
    end

    always @(negedge kick) begin
        kick_fall = $realtime;
        if (start && !near($realtime - quench_fall, PERIOD / 2))
            fail("kick did not come half a clock after the un-quench");
        if (start && !near($realtime - kick_rise, PERIOD))
            fail("tail not open for exactly one clock");
    end

    always @(posedge strobe) begin
        strobe_rise = $realtime;
        if (!near($realtime - kick_rise, 2 * PERIOD))
            fail("strobe not two clocks after the tail opened");
        if (!near($realtime - kick_fall, PERIOD))
            fail("strobe not one clock after the tail closed");
    end

    always @(negedge strobe)
        if (start && !near($realtime - strobe_rise, PERIOD))
            fail("strobe not one clock wide");

    always @(posedge clk)
        if (start && done !== 1'b1)
            clocks++;

    task automatic check_reset(input string when);
        if (quench !== 1'b1 || code !== 5'd0 || kick !== 1'b0 || strobe !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: quench %b code %b kick %b strobe %b done %b, reset values expected",
                           when, quench, code, kick, strobe, done));
    endtask

    // one calibration against threshold n, start rising offset ns after a rising clock edge
    task automatic calibrate(input int n, input real offset);
        logic [4:0] trial_code [0:4];
        logic [4:0] kept;
        logic [4:0] result;
        logic [4:0] final_code;
        logic [4:0] want_code;
        logic       want_quench;
        logic       want_kick;
        logic       want_strobe;
        logic       want_done;

        threshold = n;
        kept = '0;
        for (int k = 0; k < 5; k++) begin
            trial_code[k] = kept | (5'b10000 >> k);
            if (trial_code[k] < n)
                kept = trial_code[k];
        end
        result = kept;
        final_code = (n >= MARGIN && n <= 31) ? 5'(n - MARGIN) : 5'd0;

        start = 1'b0;
        repeat (3) @(posedge clk);
        #(offset);
        check_reset("start low");
        start = 1'b1;
        clocks = 0;

        // edge 0 is the rising edge that releases the synchroniser, edge 2n is rising edge n after it
        @(posedge clk);
        @(posedge clk);
        for (int edge_index = 0; edge_index < DONE_EDGE + HOLD_EDGES; edge_index++) begin
            int phase = edge_index % 6;

            #(PERIOD / 4);

            if (edge_index == 0)
                want_code = 5'd0;
            else if (edge_index <= 30)
                want_code = trial_code[(edge_index - 1) / 6];
            else if (edge_index <= 32)
                want_code = result;
            else
                want_code = final_code;

            want_quench = edge_index == 0 || (edge_index <= 30 && (phase == 1 || phase == 2)) ||
                          (edge_index >= 31 && edge_index <= 34);
            want_kick   = edge_index < 30 && (phase == 2 || phase == 3);
            want_strobe = edge_index >= 6 && edge_index <= 31 && (phase == 0 || phase == 1);
            want_done   = edge_index >= DONE_EDGE;

            if (code !== want_code)
                fail($sformatf("after edge %0d code %b, %b expected", edge_index, code, want_code));
            if (quench !== want_quench)
                fail($sformatf("after edge %0d quench %b, %b expected", edge_index, quench, want_quench));
            if (kick !== want_kick)
                fail($sformatf("after edge %0d kick %b, %b expected", edge_index, kick, want_kick));
            if (strobe !== want_strobe)
                fail($sformatf("after edge %0d strobe %b, %b expected", edge_index, strobe, want_strobe));
            if (done !== want_done)
                fail($sformatf("after edge %0d done %b, %b expected", edge_index, done, want_done));

            @(clk);
        end

        if (done !== 1'b1)
            fail("done never rose");
        if (code !== final_code)
            fail($sformatf("final code %0d, %0d expected", code, final_code));
        if (clocks > CLOCK_LIMIT)
            fail($sformatf("%0d clocks from start to done, limit %0d", clocks, CLOCK_LIMIT));
        else if (clocks > CLOCK_TARGET)
            fail($sformatf("%0d clocks from start to done, budget %0d", clocks, CLOCK_TARGET));
        if (clocks > worst_clocks)
            worst_clocks = clocks;
    endtask

    initial begin
        #2ms;
        fail("bench timed out");
        $display("failures = %0d", failures);
        $display("BENCH FAIL");
        $finish(0);
    end

    initial begin
        repeat (3) @(posedge clk);
        check_reset("first reset");

        // every threshold, including none below the margin and none that oscillates
        for (int n = 0; n <= 32; n++)
            calibrate(n, 1.0 + (n * 13) % 48);

        // abort in the middle of a search, then start again
        threshold = 12;
        start = 1'b0;
        repeat (3) @(posedge clk);
        #10 start = 1'b1;
        repeat (13) @(posedge clk);
        #7 start = 1'b0;
        #1 check_reset("start dropped during the search");
        calibrate(20, 31.0);

        $display("clocks from start to done: %0d", worst_clocks);
        $display("failures = %0d", failures);
        if (failures == 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish(0);
    end

endmodule
