`timescale 1ns/1ps

module counter_tb;

    localparam int  WINDOW_CYCLES = 8;
    localparam real WINDOW_S      = 8e-6;
    localparam int  TRIM_MID      = 17;
    // mid-scale is 32 MHz, which the trim sets near 0.35 V
    localparam real MID_HZ        = 32e6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       ring_en = 1'b0;
    logic       fast_ring = 1'b0;
    logic [4:0] trim = 5'(TRIM_MID);
    real        vin = 0.35;
    logic       fout;
    logic [7:0] code;
    logic       valid;

    logic typical_fout;
    logic fast_fout;
    real  typical_hz;
    real  fast_hz;

    // model and counter
    aurvo_model typical (
        .vin          (vin),
        .en           (ring_en && !fast_ring),
        .chop         (1'b0),
        .trim         (trim),
        .fout         (typical_fout),
        .ictl_a       (),
        .tail_a       (),
        .frequency_hz (typical_hz)
    );

    // The typical model tops out near 107 MHz at trim 31, so the counter's 110 MHz budget
    // is reached with the fast corner's block runs (model bench, ff_hot, trim code 11).
    aurvo_model #(
        .RESISTANCE_OHM     (66.96e3),
        .OFFSET_V           (-2.52e-3),
        .MIRROR_RATIO       (0.5025),
        .ICTL_MAX_A         (9.148e-6),
        .DAC_M0             (1.5916),
        .DAC_OFFSET_A       (102e-9),
        .RING_GAIN_HZ_PER_A (5.5764e12),
        .RING_OFFSET_A      (-214e-9),
        .STAGE_DELAY_S      (165.5e-12),
        .DEFICIT_HZ         (0.649e6),
        .DEFICIT_TAIL_A     (1.788e-6),
        .DEFICIT_CURRENT_A  (0.610e-6)
    ) fast (
        .vin          (vin),
        .en           (ring_en && fast_ring),
        .chop         (1'b0),
        .trim         (trim),
        .fout         (fast_fout),
        .ictl_a       (),
        .tail_a       (),
        .frequency_hz (fast_hz)
    );

    assign fout = fast_ring ? fast_fout : typical_fout;

    aurvo_counter dut (
        .fout  (fout),
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .code  (code),
        .valid (valid)
    );

    // 1 MHz clk, its edges off the ring's
    initial begin
        #313;
        forever #500 clk = ~clk;
    end

    // valid pulses as seen on the pin
    realtime valid_rise = 0.0;
    realtime valid_previous_rise = 0.0;
    realtime valid_width = 0.0;
    int      valid_pulses = 0;

    always @(posedge valid) begin
        valid_previous_rise = valid_rise;
        valid_rise = $realtime;
        valid_pulses++;
    end

    always @(negedge valid)
        valid_width = $realtime - valid_rise;

    // window tracking: the counter's sample at the open window's start
    logic [9:0] boundary;
    int         since_boundary = 0;

    function automatic real ring_hz();
        return fast_ring ? fast_hz : typical_hz;
    endfunction

    function automatic int clamp_code(int count);
        if (count < 128)
            return 0;
        if (count > 383)
            return 255;
        return count - 128;
    endfunction

    // count bit by bit: iverilog 13 flags a concatenation of vectors as unknown in $isunknown
    function automatic int unknown_bits();
        int bits = 0;
        for (int i = 0; i < 8; i++)
            if ($isunknown(code[i]))
                bits++;
        if ($isunknown(valid))
            bits++;
        return bits;
    endfunction

    function automatic void report(string name, string failure);
        if (failure == "")
            $display("case %s: pass", name);
        else
            $display("case %s: FAIL %s", name, failure);
    endfunction

    // one clk cycle, observed 1 ns after the edge
    task automatic step();
        @(posedge clk);
        #1;
        since_boundary++;
    endtask

    // the model parks fout low at the end of its half period once en is low
    task automatic stop_ring();
        en = 1'b0;
        ring_en = 1'b0;
        wait (fout === 1'b0);
    endtask

    // reset with en low and the ring still, released off the clk edge
    task automatic reset_counter();
        stop_ring();
        @(posedge clk);
        #130 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #170 rst_n = 1'b1;
    endtask

    task automatic set_input(real volts, int trim_code);
        vin = volts;
        trim = 5'(trim_code);
        #1;
    endtask

    // vin by bisection on the running model's frequency
    task automatic set_frequency(real hz, int trim_code);
        real low = 0.0;
        real high = 2.0;

        repeat (40) begin
            set_input((low + high) / 2.0, trim_code);
            if (ring_hz() < hz)
                low = vin;
            else
                high = vin;
        end
        set_input(high, trim_code);
    endtask

    // returns once the first window is open
    task automatic wait_first_window(inout string failure);
        for (int n = 0; n < 4 && !dut.running; n++)
            step();
        if (!dut.running && failure == "")
            failure = "no window opened after en";
        boundary = dut.window_start;
        since_boundary = 0;
    endtask

    // en and the ring start together, off the clk edge at a new phase each run
    int runs = 0;

    task automatic start_run(inout string failure);
        @(posedge clk);
        #(151 + 97 * (runs % 7));
        runs++;
        ring_en = 1'b1;
        en = 1'b1;
        wait_first_window(failure);
    endtask

    // Every window is checked against the model's frequency (f x 8 us - 128, +-1 count) and
    // against the range the case asks for. The raw count comes from the counter's own
    // window_start, which holds the window's last sample once valid is high.
    task automatic check_windows(input int windows, input int wanted_low, input int wanted_high,
                                 inout string failure, inout int wraps);
        logic [9:0] first;
        int         count;
        int         nearest;
        int         pulses;
        real        expected;

        for (int w = 0; w < windows && failure == ""; w++) begin
            pulses = valid_pulses;
            step();
            while (!valid && since_boundary < 2 * WINDOW_CYCLES)
                step();
            first = boundary;
            boundary = dut.window_start;
            count = int'(10'(boundary - first));
            if (boundary < first)
                wraps++;
            expected = ring_hz() * WINDOW_S;
            nearest = $rtoi(expected + 0.5);

            if (!valid)
                failure = $sformatf("no valid in window %0d", w);
            else if (unknown_bits() > 0 || $isunknown(boundary))
                failure = $sformatf("window %0d code=%b window_start=%b", w, code, boundary);
            else if (since_boundary != WINDOW_CYCLES)
                failure = $sformatf("window %0d closed after %0d clk cycles", w, since_boundary);
            else if (w > 0 && valid_rise - valid_previous_rise != 8000.0)
                failure = $sformatf("valid pulses %0.3f ns apart", valid_rise - valid_previous_rise);
            else if (valid_pulses != pulses + 1)
                failure = $sformatf("%0d valid pulses in window %0d", valid_pulses - pulses, w);
            else if (count < expected - 1.0 || count > expected + 1.0)
                failure = $sformatf("window %0d counted %0d edges, expected %0.2f", w, count, expected);
            else if (code < clamp_code(nearest - 1) || code > clamp_code(nearest + 1))
                failure = $sformatf("window %0d code %0d, expected %0d to %0d", w, code,
                                    clamp_code(nearest - 1), clamp_code(nearest + 1));
            else if (code < wanted_low || code > wanted_high)
                failure = $sformatf("window %0d code %0d, the case needs %0d to %0d", w, code,
                                    wanted_low, wanted_high);
            since_boundary = 0;

            step();
            if (failure == "" && valid)
                failure = $sformatf("valid high for more than one clk cycle in window %0d", w);
            else if (failure == "" && valid_width != 1000.0)
                failure = $sformatf("valid %0.3f ns wide in window %0d", valid_width, w);
        end
    endtask

    task automatic check_reset_outputs(string when, inout int unknown, inout string failure);
        int bits;

        bits = unknown_bits();
        unknown += bits;
        if (failure == "" && bits > 0)
            failure = $sformatf("%s code=%b valid=%b", when, code, valid);
        else if (failure == "" && (code != 8'd0 || valid != 1'b0))
            failure = $sformatf("%s code=%0d valid=%0d", when, code, valid);
    endtask

    // cases

    // outputs known, at their reset values and quiet from the assertion on
    task automatic check_reset();
        string failure = "";
        int    unknown = 0;

        en = 1'b0;
        ring_en = 1'b0;
        #50 rst_n = 1'b0;
        #1;
        check_reset_outputs("in reset", unknown, failure);

        repeat (3) begin
            @(posedge clk);
            #1 check_reset_outputs("in reset", unknown, failure);
            @(negedge clk);
            #1 check_reset_outputs("in reset", unknown, failure);
        end

        @(posedge clk);
        #170 rst_n = 1'b1;
        for (int n = 1; n <= 24; n++) begin
            @(posedge clk);
            #1 check_reset_outputs($sformatf("%0d clk cycles after reset", n), unknown, failure);
            @(negedge clk);
            #1 check_reset_outputs($sformatf("%0d clk cycles after reset", n), unknown, failure);
        end

        report("reset", failure);
        $display("unknown reset: %0d", unknown);
    endtask

    // volts of zero asks for the mid-scale frequency instead
    task automatic check_point(string name, real volts, int windows, int wanted_low,
                               int wanted_high);
        string failure = "";
        int    wraps = 0;

        reset_counter();
        if (volts > 0.0)
            set_input(volts, TRIM_MID);
        else
            set_frequency(MID_HZ, TRIM_MID);
        start_run(failure);
        check_windows(windows, wanted_low, wanted_high, failure, wraps);
        stop_ring();
        report(name, failure);
    endtask

    // the ring runs from reset on, the counter's en rises 1.5 windows later
    task automatic check_late_enable();
        string failure = "";
        int    wraps = 0;

        reset_counter();
        set_frequency(MID_HZ, TRIM_MID);
        #60 ring_en = 1'b1;

        for (int n = 0; n < 12; n++) begin
            step();
            if (valid && failure == "")
                failure = "valid while en was low";
        end
        #236 en = 1'b1;

        wait_first_window(failure);
        check_windows(2, 127, 129, failure, wraps);
        stop_ring();
        report("late_enable", failure);
    endtask

    // en and the ring stop 3.3 us into a window, then a new en
    task automatic check_enable_drop();
        string failure = "";
        int    wraps = 0;

        reset_counter();
        set_frequency(MID_HZ, TRIM_MID);
        start_run(failure);
        check_windows(1, 127, 129, failure, wraps);

        repeat (2) step();
        #300;
        en = 1'b0;
        ring_en = 1'b0;
        for (int n = 1; n <= 4 * WINDOW_CYCLES; n++) begin
            step();
            if (valid && failure == "")
                failure = $sformatf("valid %0d clk cycles after en fell", n);
        end

        start_run(failure);
        check_windows(2, 127, 129, failure, wraps);
        stop_ring();
        report("enable_drop", failure);
    endtask

    // reset 3.4 us into a window while the ring runs
    task automatic check_reset_mid_run();
        string failure = "";
        int    wraps = 0;
        int    unknown = 0;

        reset_counter();
        set_frequency(MID_HZ, TRIM_MID);
        start_run(failure);
        check_windows(1, 127, 129, failure, wraps);

        repeat (2) step();
        #410 rst_n = 1'b0;
        #1 check_reset_outputs("at reset", unknown, failure);

        #250 stop_ring();
        for (int n = 0; n < 4; n++) begin
            step();
            check_reset_outputs("in reset", unknown, failure);
        end

        @(posedge clk);
        #170 rst_n = 1'b1;
        for (int n = 1; n <= 4; n++) begin
            step();
            check_reset_outputs($sformatf("%0d clk cycles after reset", n), unknown, failure);
        end

        start_run(failure);
        check_windows(2, 127, 129, failure, wraps);
        stop_ring();
        report("reset_mid_run", failure);
    endtask

    // 328 counts a window from near zero after reset, so one of five windows holds the wrap
    task automatic check_count_wrap();
        string failure = "";
        int    wraps = 0;

        reset_counter();
        set_input(0.45, TRIM_MID);
        start_run(failure);
        check_windows(5, 0, 255, failure, wraps);
        if (failure == "" && wraps == 0)
            failure = "no checked window spanned the wrap of the count";
        stop_ring();
        report("count_wrap", failure);
    endtask

    task automatic check_ring_110mhz();
        string failure = "";
        int    wraps = 0;

        reset_counter();
        fast_ring = 1'b1;
        set_frequency(110e6, 31);

        if (ring_hz() < 109.99e6 || ring_hz() > 110.01e6)
            failure = $sformatf("the model gives %0.3f MHz, not 110", ring_hz() / 1e6);
        else
            start_run(failure);
        check_windows(4, 255, 255, failure, wraps);

        stop_ring();
        fast_ring = 1'b0;
        report("ring_110mhz", failure);
    endtask

    task automatic check_valid_timing();
        string failure = "";
        int    wraps = 0;
        int    pulses;

        reset_counter();
        set_frequency(MID_HZ, TRIM_MID);
        pulses = valid_pulses;
        start_run(failure);
        check_windows(6, 127, 129, failure, wraps);
        if (failure == "" && valid_pulses != pulses + 6)
            failure = $sformatf("%0d valid pulses in 6 windows", valid_pulses - pulses);
        stop_ring();
        report("valid_timing", failure);
    endtask

    initial begin
        check_reset();
        check_point("low_clamp", 0.1, 2, 0, 0);
        check_point("high_clamp", 0.6, 2, 255, 255);
        check_point("midscale", 0.0, 3, 127, 129);
        check_point("code_0v20", 0.2, 2, 0, 255);
        check_point("code_0v50", 0.5, 2, 0, 255);
        check_late_enable();
        check_enable_drop();
        check_reset_mid_run();
        check_count_wrap();
        check_ring_110mhz();
        check_valid_timing();
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "simulation time limit reached");
    end

endmodule
