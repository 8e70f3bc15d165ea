`timescale 1ns/1ps

module qtank_cal_reset_tb;

    localparam real PERIOD = 50.0;

    logic       clk   = 1'b0;
    logic       start = 1'b0;
    logic       osc   = 1'b0;
    logic [4:0] code;
    logic       quench;
    logic       kick;
    logic       strobe;
    logic       done;

    qtank_cal dut (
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

    int unknown_outputs = 0;
    int samples         = 0;
    int osc_mode [3]    = '{0, 1, 2};

    task automatic check(input string name, input logic [4:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %0.1f ns, start %b osc %b: %s = %b", $realtime, start, osc, name, value);
        end
    endtask

    // sample every output in the middle of each half clock
    task automatic watch(input int half_clocks);
        repeat (half_clocks) begin
            @(clk);
            #(PERIOD / 4);
            samples++;
            check("code", code);
            check("quench", {4'b0, quench});
            check("kick", {4'b0, kick});
            check("strobe", {4'b0, strobe});
            check("done", {4'b0, done});
        end
    endtask

    initial begin
        #1ms;
        $display("bench timed out");
        $display("BENCH FAIL");
        $finish(0);
    end

    initial begin
        repeat (3) @(posedge clk);
        watch(8);
        osc = 1'b1;
        watch(8);

        // running, with the verdict stuck at each level and toggling
        foreach (osc_mode[i]) begin
            start = 1'b0;
            repeat (3) @(posedge clk);
            #10 start = 1'b1;
            for (int half = 0; half < 80; half++) begin
                case (osc_mode[i])
                    0: osc = 1'b0;
                    1: osc = 1'b1;
                    default: osc = half[2];
                endcase
                watch(1);
            end
        end

        $display("samples %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs == 0 && samples > 0)
            $display("BENCH PASS");
        else
            $display("BENCH FAIL");
        $finish(0);
    end

endmodule
