// Reference model of the symbol-window counter, in plain integers
`timescale 1ns / 1ps

module counter_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pulse,
    input  logic [7:0] window,
    input  logic [7:0] threshold,
    output logic [7:0] count,
    output logic       decision,
    output logic       valid,
    output int         clocks,
    output logic       clipped
);

    // release two clocks after rst_n rises
    logic arming, released;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            arming   <= 1'b0;
            released <= 1'b0;
        end else begin
            arming   <= 1'b1;
            released <= arming;
        end
    end

    // every PULSE edge after the release
    int edges;

    always @(posedge pulse or negedge released) begin
        if (!released) edges <= 0;
        else           edges <= edges + 1;
    end

    // two clocks to sample the tally, then one to take its difference
    int first, sampled, last, total, sum, length;
    logic clipping;

    always @(posedge clk or negedge released) begin
        if (!released) begin
            first    <= 0;
            sampled  <= 0;
            last     <= 0;
            total    <= 0;
            clocks   <= 0;
            clipping <= 1'b0;
            count    <= 8'd0;
            decision <= 1'b0;
            valid    <= 1'b0;
            clipped  <= 1'b0;
        end else begin
            first   <= edges;
            sampled <= first;
            last    <= sampled;

            sum = total + (sampled - last);
            length = (window == 8'd0) ? 256 : int'(window);

            if (clocks + 1 >= length) begin
                count    <= (sum > 255) ? 8'd255 : 8'(sum);
                decision <= (((sum > 255) ? 255 : sum) >= int'(threshold));
                valid    <= 1'b1;
                clipped  <= clipping || (sum > 255);
                total    <= 0;
                clocks   <= 0;
                clipping <= 1'b0;
            end else begin
                total    <= (sum > 255) ? 255 : sum;
                clipping <= clipping || (sum > 255);
                clocks   <= clocks + 1;
                valid    <= 1'b0;
            end
        end
    end

endmodule
