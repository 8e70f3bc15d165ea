`timescale 1ns/1ps

module qtank_cal #(
    parameter int MARGIN = 4
) (
    input  logic       clk,
    input  logic       start,
    input  logic       osc,
    output logic [4:0] code,
    output logic       quench,
    output logic       kick,
    output logic       strobe,
    output logic       done
);

    // start synchroniser
    logic [1:0] start_sync;
    logic       run;

    always_ff @(posedge clk or negedge start)
        if (!start)
            start_sync <= 2'b00;
        else
            start_sync <= {start_sync[0], 1'b1};

    assign run = start_sync[1];

    // step counter, one count per clock from the release of run
    logic [4:0] step;
    logic [2:0] trial;

    assign trial = step[4:2];

    always_ff @(posedge clk or negedge run)
        if (!run)
            step <= '0;
        else if (step != 5'd23)
            step <= step + 5'd1;

    // rising-edge outputs
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            kick   <= 1'b0;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else begin
            kick   <= step[1:0] == 2'd0 && step < 5'd20;
            strobe <= step[1:0] == 2'd3 && step < 5'd20;
            done   <= step >= 5'd22;
        end

    // search bits
    // probe[5:1] is the bit under test in this trial, probe[4:0] the bit of the trial just ended.
    logic [5:0] probe;
    logic [4:0] kept;
    logic [5:0] lowest;
    logic [4:0] final_code;
    logic [5:0] back_off;

    assign probe    = 6'b100000 >> trial;
    assign kept     = osc ? code & ~probe[4:0] : code;
    assign lowest   = {1'b0, code} + 6'd1;
    assign back_off = 6'(MARGIN);

    always_comb
        if (lowest > 6'd31 || lowest < back_off)
            final_code = '0;
        else
            final_code = 5'(lowest - back_off);

    // falling-edge outputs
    always_ff @(negedge clk or negedge run)
        if (!run) begin
            quench <= 1'b1;
            code   <= '0;
        end else if (step[1:0] == 2'd0 && step <= 5'd20) begin
            quench <= 1'b1;
            code   <= kept | probe[5:1];
        end else if (step[1:0] == 2'd1 && step < 5'd20) begin
            quench <= 1'b0;
        end else if (step == 5'd21) begin
            code <= final_code;
        end else if (step == 5'd22) begin
            quench <= 1'b0;
        end

endmodule
