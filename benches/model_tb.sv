`timescale 1ns/1ps

module model_tb;

`include "model_parameters.svh"

    localparam int    PERIODS      = 200;
    localparam real   WINDOW_NS    = 8000.0;
    // a window's count reaches code about 6 us after the window's middle, and a pair's mean
    // half a window later
    localparam real   WINDOW_LAG_NS = CHOP_EN ? 10000.0 : 6000.0;
    localparam real   RAMP_STEP_NS = 100.0;
    localparam int    POINT_STATES = CHOP_EN ? 2 : 1;

    real        vin = 0.0;
    real        frequency_hz;
    logic       en = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       fout;
    logic [7:0] code;
    logic       valid;
    logic       counter_chop;
    logic       chop;
    logic       chop_held = 1'b0;
    logic       holding = 1'b1;
    real        ramp_start_ns;

    // the check points hold chop in each state, the ramp takes it from the counter
    assign chop = holding ? chop_held : counter_chop;

    aurvo_model #(
        .RESISTANCE_OHM     (RESISTANCE_OHM),
        .OFFSET_V           (OFFSET_V),
        .OFFSET_CHOP_V      (OFFSET_CHOP_V),
        .MIRROR_RATIO       (MIRROR_RATIO),
        .ICTL_MAX_A         (ICTL_MAX_A),
        .COMPRESSION_ORDER  (COMPRESSION_ORDER),
        .DAC_M0             (DAC_M0),
        .DAC_OFFSET_A       (DAC_OFFSET_A),
        .RING_GAIN_HZ_PER_A (RING_GAIN_HZ_PER_A),
        .RING_OFFSET_A      (RING_OFFSET_A),
        .STAGE_DELAY_S      (STAGE_DELAY_S),
        .DEFICIT_HZ         (DEFICIT_HZ),
        .DEFICIT_TAIL_A     (DEFICIT_TAIL_A),
        .DEFICIT_CURRENT_A  (DEFICIT_CURRENT_A)
    ) model (
        .vin          (vin),
        .en           (en),
        .chop         (chop),
        .trim         (TRIM_CODE[4:0]),
        .fout         (fout),
        .ictl_a       (),
        .tail_a       (),
        .frequency_hz (frequency_hz)
    );

    aurvo_counter counter (
        .fout    (fout),
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .chop_en (CHOP_EN),
        .code    (code),
        .valid   (valid),
        .chop    (counter_chop)
    );

    always #500 clk = ~clk;

    function automatic real ramp_at(real time_ns);
        real share;
        share = (time_ns - ramp_start_ns) / (RAMP_WINDOWS * WINDOW_NS);
        if (share < 0.0)
            share = 0.0;
        if (share > 1.0)
            share = 1.0;
        return RAMP_START_V + share * (RAMP_STOP_V - RAMP_START_V);
    endfunction

    // fout frequency at one input and chop state
    task automatic measure_point(input real volts, input logic state);
        realtime first;
        vin = volts;
        chop_held = state;
        repeat (4) @(posedge fout);
        first = $realtime;
        repeat (PERIODS) @(posedge fout);
        $display("point %0d %.6f %.9e", state, volts, PERIODS / ($realtime - first) * 1e9);
    endtask

    always @(posedge clk)
        if (valid && ramp_start_ns > 0.0)
            $display("window %0d %.6f", code, ramp_at($realtime - WINDOW_LAG_NS));

    initial begin
        int  points;
        int  status;
        real volts;

        ramp_start_ns = 0.0;
        #100 rst_n = 1'b0;
        #2200 rst_n = 1'b1;
        #1237 en = 1'b1;

        points = $fopen("model_points.txt", "r");
        if (points == 0) begin
            $display("error: no model_points.txt");
            $finish;
        end
        while (!$feof(points)) begin
            status = $fscanf(points, "%f\n", volts);
            if (status == 1)
                for (int state = 0; state < POINT_STATES; state++)
                    measure_point(volts, state[0]);
        end
        $fclose(points);

        // slow ramp over the span, one code per several windows
        vin = RAMP_START_V;
        holding = 1'b0;
        repeat (3) @(posedge valid);
        ramp_start_ns = $realtime;
        while ($realtime < ramp_start_ns + (RAMP_WINDOWS + 1) * WINDOW_NS) begin
            #RAMP_STEP_NS vin = ramp_at($realtime);
        end
        $display("done");
        $finish;
    end

endmodule
