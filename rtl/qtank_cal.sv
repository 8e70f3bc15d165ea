`timescale 1ns/1ps

module qtank_cal #(
    parameter int MARGIN = 3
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

    // trial and phase counters, one phase per clock from the release of run
    // Trials 0 to 4 search, trial 5 applies the result and trial 6 holds done.
    logic [2:0] trial;
    logic [1:0] phase;

    always_ff @(posedge clk or negedge run)
        if (!run) begin
            trial <= '0;
            phase <= '0;
        end else if (trial != 3'd6) begin
            if (phase == 2'd2) begin
                trial <= trial + 3'd1;
                phase <= '0;
            end else
                phase <= phase + 2'd1;
        end

    // rising-edge outputs
    // The tail opens for the second clock of a trial and the strobe comes at the start of the next
    // trial, one clock after the tail closes, before the kicked ring of a code just below the zero
    // has decayed.
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            kick   <= 1'b0;
            strobe <= 1'b0;
            done   <= 1'b0;
        end else begin
            kick   <= phase == 2'd0 && trial < 3'd5;
            strobe <= phase == 2'd2 && trial < 3'd5;
            done   <= trial == 3'd6 || (trial == 3'd5 && phase == 2'd2);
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
        end else if (phase == 2'd0 && trial <= 3'd5) begin
            quench <= 1'b1;
            code   <= kept | probe[5:1];
        end else if (phase == 2'd1 && trial < 3'd5) begin
            quench <= 1'b0;
        end else if (phase == 2'd1 && trial == 3'd5) begin
            code <= final_code;
        end else if (phase == 2'd2 && trial == 3'd5) begin
            quench <= 1'b0;
        end

endmodule
