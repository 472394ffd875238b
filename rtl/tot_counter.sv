`timescale 1ns / 1ps

module tot_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       hit,
    output logic [7:0] code,
    output logic       overflow,
    output logic       valid
);

    // leading-edge capture: a hit shorter than a clock period still sets it
    logic captured;
    logic clear;

    always_ff @(posedge hit or posedge clear) begin
        if (clear)
            captured <= 1'b0;
        else
            captured <= 1'b1;
    end

    // two-stage synchroniser on the hit level or its captured edge; the capture stands in for
    // one clock only, so a hit shorter than a period counts once
    logic [1:0] sync;
    logic       seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], hit | (captured & ~sync[0])};
    end

    assign seen = sync[1];

    // clear the capture once the clock domain has it, and hold it cleared in reset
    assign clear = seen | ~rst_n;

    // count clock edges while the hit is seen; the word follows its trailing edge
    logic [7:0] count;
    logic       saturated;
    logic       was_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count     <= 8'd0;
            saturated <= 1'b0;
            was_seen  <= 1'b0;
            code      <= 8'd0;
            overflow  <= 1'b0;
            valid     <= 1'b0;
        end else begin
            was_seen <= seen;
            valid    <= 1'b0;
            if (seen) begin
                if (count == 8'd255)
                    saturated <= 1'b1;
                else
                    count <= count + 8'd1;
            end else if (was_seen) begin
                code      <= count;
                overflow  <= saturated;
                valid     <= 1'b1;
                count     <= 8'd0;
                saturated <= 1'b0;
            end
        end
    end

endmodule
