// Symbol-window photon counter for the Tinquell channel.
// PULSE edges can come faster than clk, so they advance a 3-bit Gray counter
// clocked by pulse itself. The clk domain samples it through two flip-flops,
// adds the difference since the last clock to a count that saturates at 255,
// and after `window` clocks (0 means 256) registers count, decision = count >= threshold
// and a one-clock valid.

`timescale 1ns / 1ps

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pulse,
    input  logic [7:0] window,
    input  logic [7:0] threshold,
    output logic [7:0] count,
    output logic       decision,
    output logic       valid
);

    function automatic logic [2:0] gray_to_binary(input logic [2:0] gray);
        gray_to_binary = {gray[2], gray[2] ^ gray[1], gray[2] ^ gray[1] ^ gray[0]};
    endfunction

    // reset, asserted at once and released on clk
    logic reset_meta, reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta   <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta   <= 1'b1;
            reset_sync_n <= reset_meta;
        end
    end

    // pulse domain
    // The Gray counter is released by the clk-domain reset, because pulse is no
    // free-running clock to synchronise a release with. It keeps no binary copy,
    // so an edge at the release can flip only bit 0 and is either counted or lost.
    logic [2:0] pulse_gray, pulse_binary, pulse_next;

    assign pulse_binary = gray_to_binary(pulse_gray);
    assign pulse_next   = pulse_binary + 3'd1;

    always_ff @(posedge pulse or negedge reset_sync_n) begin
        if (!reset_sync_n) pulse_gray <= 3'd0;
        else               pulse_gray <= pulse_next ^ (pulse_next >> 1);
    end

    // synchroniser
    logic [2:0] gray_meta, gray_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            gray_meta <= 3'd0;
            gray_sync <= 3'd0;
        end else begin
            gray_meta <= pulse_gray;
            gray_sync <= gray_meta;
        end
    end

    // difference since the last clock
    logic [2:0] binary_now, binary_last, increment;

    assign binary_now = gray_to_binary(gray_sync);
    assign increment  = binary_now - binary_last;

    // saturating count and window
    logic [7:0] total, clocks, last_clock;
    logic [8:0] sum;
    logic [7:0] total_next;

    assign sum        = {1'b0, total} + {6'd0, increment};
    assign total_next = sum[8] ? 8'd255 : sum[7:0];

    // A window shortened below the clocks already run ends on the next clock, since
    // an equality test would let clocks run on through 255 first. Window 0 wraps to
    // a last clock of 255, so it still means 256 clocks.
    assign last_clock = window - 8'd1;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            binary_last <= 3'd0;
            total       <= 8'd0;
            clocks      <= 8'd0;
            count       <= 8'd0;
            decision    <= 1'b0;
            valid       <= 1'b0;
        end else begin
            binary_last <= binary_now;
            if (clocks >= last_clock) begin
                clocks   <= 8'd0;
                total    <= 8'd0;
                count    <= total_next;
                decision <= (total_next >= threshold);
                valid    <= 1'b1;
            end else begin
                clocks   <= clocks + 8'd1;
                total    <= total_next;
                valid    <= 1'b0;
            end
        end
    end

endmodule
