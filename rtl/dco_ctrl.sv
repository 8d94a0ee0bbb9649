`timescale 1ns / 1ps

module dco_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        band,
    input  logic [3:0]  fine,
    output logic        band_q,
    output logic [14:0] therm
);

    logic [1:0]  reset_sync;
    logic        reset_q_n;
    logic [1:0]  enable_edges;
    logic        hold;
    logic [14:0] therm_next;

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_q_n = reset_sync[1];

    // edges seen with enable high, saturating at three
    // enable is used without a synchroniser, so that the hold starts on the
    // first edge. Near its rise the word flops may split between hold and
    // follow, which is harmless because the word is set one edge earlier.
    always_ff @(posedge clk or negedge reset_q_n) begin
        if (!reset_q_n)                enable_edges <= 2'd0;
        else if (!enable)              enable_edges <= 2'd0;
        else if (enable_edges != 2'd3) enable_edges <= enable_edges + 2'd1;
    end

    assign hold = enable && (enable_edges != 2'd3);

    // binary to thermometer
    always_comb begin
        for (int i = 0; i < 15; i++)
            therm_next[i] = ({28'd0, fine} > i);
    end

    // word registers
    always_ff @(posedge clk or negedge reset_q_n) begin
        if (!reset_q_n) begin
            band_q <= 1'b0;
            therm  <= 15'd0;
        end else if (!hold) begin
            band_q <= band;
            therm  <= therm_next;
        end
    end

endmodule
