`timescale 1ns/1ps

module aurvo_counter (
    input  logic       fout,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       chop_en,
    output logic [7:0] code,
    output logic       valid,
    output logic       chop
);

    localparam int unsigned WINDOW_CYCLES = 8;
    localparam logic signed [10:0] CODE_OFFSET = 11'sd128;

    // ring clock domain
    // rst_n is released here without a synchroniser. This is safe only
    // because the ring is stopped whenever en is low.
    logic [9:0] ring_binary;
    logic [9:0] ring_gray;
    logic [9:0] ring_next;

    assign ring_next = ring_binary + 10'd1;

    always_ff @(posedge fout or negedge rst_n) begin
        if (!rst_n) begin
            ring_binary <= '0;
            ring_gray   <= '0;
        end else begin
            ring_binary <= ring_next;
            ring_gray   <= ring_next ^ (ring_next >> 1);
        end
    end

    // synchronisers
    logic [9:0] gray_meta;
    logic [9:0] gray_sync;
    logic       en_meta;
    logic       en_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            en_meta   <= 1'b0;
            en_sync   <= 1'b0;
        end else begin
            gray_meta <= ring_gray;
            gray_sync <= gray_meta;
            en_meta   <= en;
            en_sync   <= en_meta;
        end
    end

    // gray to binary
    logic [9:0] sample_now;

    for (genvar i = 0; i < 10; i++) begin : gray_to_binary
        assign sample_now[i] = ^gray_sync[9:i];
    end

    // window arithmetic
    logic [9:0]         window_start;
    logic [9:0]         window_count;
    logic [9:0]         previous_count;
    logic [10:0]        pair_sum;
    logic signed [10:0] window_excess;
    logic signed [10:0] mean_excess;
    logic signed [10:0] excess;
    logic [7:0]         code_next;

    assign window_count  = sample_now - window_start;
    assign window_excess = $signed({1'b0, window_count}) - CODE_OFFSET;

    // mean of the two chop states, rounded half up
    assign pair_sum    = {1'b0, window_count} + {1'b0, previous_count} + 11'd1;
    assign mean_excess = $signed({1'b0, pair_sum[10:1]}) - CODE_OFFSET;

    assign excess    = chop_en ? mean_excess : window_excess;
    assign code_next = excess < 0         ? 8'd0 :
                       excess > 11'sd255 ? 8'd255 : excess[7:0];

    // window control
    logic       running;
    logic [2:0] phase;
    logic       paired;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running        <= 1'b0;
            phase          <= '0;
            window_start   <= '0;
            previous_count <= '0;
            paired         <= 1'b0;
            chop           <= 1'b0;
            code           <= '0;
            valid          <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (!en_sync) begin
                running <= 1'b0;
                phase   <= '0;
                paired  <= 1'b0;
                chop    <= 1'b0;
            end else if (!running) begin
                running      <= 1'b1;
                phase        <= '0;
                window_start <= sample_now;
            end else begin
                phase <= phase + 3'd1;

                // The ring value that closes a window enters gray_meta two clk edges before
                // it reaches window_start, so chop toggles at that earlier edge.
                if (chop_en && phase == 3'(WINDOW_CYCLES - 3))
                    chop <= !chop;

                if (phase == 3'(WINDOW_CYCLES - 1)) begin
                    window_start   <= sample_now;
                    previous_count <= window_count;
                    paired         <= 1'b1;
                    if (!chop_en || paired) begin
                        code  <= code_next;
                        valid <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
