`timescale 1ns/1ps

module counter_tb;

    localparam int  WINDOW_CYCLES = 8;
    localparam real WINDOW_S      = 8e-6;
    localparam int  TRIM_MID      = 17;
    // mid-scale is 32 MHz, which the trim sets near 0.35 V
    localparam real MID_HZ        = 32e6;
    // input offset of the skewed rings in each chop state, some 40 counts a window apart
    localparam real SKEW_V        = 30e-3;

    typedef enum {TYPICAL, FAST, SKEW_DOWN, SKEW_UP} ring_kind;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic       chop_en = 1'b0;
    logic       ring_en = 1'b0;
    ring_kind   ring = TYPICAL;
    logic [4:0] trim = 5'(TRIM_MID);
    real        vin = 0.35;
    logic       fout;
    logic [7:0] code;
    logic       valid;
    logic       chop;

    logic typical_fout;
    logic fast_fout;
    logic skew_down_fout;
    logic skew_up_fout;
    real  typical_hz;
    real  fast_hz;
    real  skew_down_hz;
    real  skew_up_hz;

    // model and counter
    aurvo_model typical (
        .vin          (vin),
        .en           (ring_en && ring == TYPICAL),
        .chop         (chop),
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
        .en           (ring_en && ring == FAST),
        .chop         (chop),
        .trim         (trim),
        .fout         (fast_fout),
        .ictl_a       (),
        .tail_a       (),
        .frequency_hz (fast_hz)
    );

    // Chop high slows skew_down and speeds skew_up. Their offsets mirror each other, so while
    // chop is low each one runs at the frequency that the other has with chop high.
    aurvo_model #(
        .OFFSET_V      (-SKEW_V),
        .OFFSET_CHOP_V (SKEW_V)
    ) skew_down (
        .vin          (vin),
        .en           (ring_en && ring == SKEW_DOWN),
        .chop         (chop),
        .trim         (trim),
        .fout         (skew_down_fout),
        .ictl_a       (),
        .tail_a       (),
        .frequency_hz (skew_down_hz)
    );

    aurvo_model #(
        .OFFSET_V      (SKEW_V),
        .OFFSET_CHOP_V (-SKEW_V)
    ) skew_up (
        .vin          (vin),
        .en           (ring_en && ring == SKEW_UP),
        .chop         (chop),
        .trim         (trim),
        .fout         (skew_up_fout),
        .ictl_a       (),
        .tail_a       (),
        .frequency_hz (skew_up_hz)
    );

    always_comb
        case (ring)
            FAST:      fout = fast_fout;
            SKEW_DOWN: fout = skew_down_fout;
            SKEW_UP:   fout = skew_up_fout;
            default:   fout = typical_fout;
        endcase

    aurvo_counter dut (
        .fout    (fout),
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .chop_en (chop_en),
        .code    (code),
        .valid   (valid),
        .chop    (chop)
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

    // en and chop against the clk edges
    realtime clk_rise = 0.0;
    realtime en_rise = 0.0;
    realtime chop_change = 0.0;
    realtime chop_previous_change = 0.0;
    int      chop_changes = 0;

    always @(posedge clk)
        clk_rise = $realtime;

    always @(posedge en)
        en_rise = $realtime;

    always @(chop) begin
        chop_previous_change = chop_change;
        chop_change = $realtime;
        chop_changes++;
    end

    // window tracking: the counter's sample at the open window's start
    logic [9:0] boundary;
    int         since_boundary = 0;

    function automatic real ring_hz();
        case (ring)
            FAST:      return fast_hz;
            SKEW_DOWN: return skew_down_hz;
            SKEW_UP:   return skew_up_hz;
            default:   return typical_hz;
        endcase
    endfunction

    // the skewed ring's frequency in a chop state, read while chop is low
    function automatic real state_hz(int state);
        if (state == 0)
            return ring_hz();
        return ring == SKEW_DOWN ? skew_up_hz : skew_down_hz;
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
        if ($isunknown(chop))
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

    // reset with en low and the ring still, released off the clk edge, and the strap set in reset
    task automatic reset_counter(logic chopped = 1'b0);
        stop_ring();
        @(posedge clk);
        #130 rst_n = 1'b0;
        chop_en = chopped;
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

    // vin by bisection on the mean of the skewed ring's two chop states, in counts a window
    task automatic set_mean(real counts, int trim_code);
        real low = 0.0;
        real high = 2.0;

        repeat (40) begin
            set_input((low + high) / 2.0, trim_code);
            if ((state_hz(0) + state_hz(1)) * WINDOW_S / 2.0 < counts)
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
            else if (chop !== 1'b0)
                failure = $sformatf("chop high in window %0d with chop_en low", w);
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

    // chop must toggle at the clk edge two before each window closes, and nowhere else. A count
    // may miss the model's frequency in its chop state by one edge, plus the half period that
    // runs on at the old frequency after a toggle. From the second window on, the code must
    // equal the rounded mean of the last two counts exactly.
    task automatic check_chopped(input int windows, input int wanted_low, input int wanted_high,
                                 inout string failure, inout int odd_sums);
        real        hz[2];
        real        slack;
        real        mean;
        logic [9:0] first;
        int         state;
        int         count;
        int         previous = 0;
        int         sum;
        int         changes;
        int         exact;

        if (ring != SKEW_DOWN && ring != SKEW_UP && failure == "")
            failure = "chopped windows need a skewed ring";
        else if (chop !== 1'b0 && failure == "")
            failure = $sformatf("chop=%b as the first window opened", chop);
        hz[0] = state_hz(0);
        hz[1] = state_hz(1);
        slack = 1.0 + 0.5 * (hz[0] > hz[1] ? hz[0] / hz[1] - 1.0 : hz[1] / hz[0] - 1.0);
        mean = (hz[0] + hz[1]) * WINDOW_S / 2.0;

        for (int w = 0; w < windows && failure == ""; w++) begin
            changes = chop_changes;
            for (int cycle = 1; cycle <= WINDOW_CYCLES && failure == ""; cycle++) begin
                step();
                state = (w + (cycle >= WINDOW_CYCLES - 2 ? 1 : 0)) % 2;
                if (unknown_bits() > 0)
                    failure = $sformatf("window %0d clk edge %0d code=%b valid=%b chop=%b", w,
                                        cycle, code, valid, chop);
                else if (chop != state)
                    failure = $sformatf("window %0d chop %0d after clk edge %0d", w, chop, cycle);
                else if (cycle == WINDOW_CYCLES - 2 && chop_change != clk_rise)
                    failure = $sformatf("window %0d chop toggled at %0.3f ns, the clk edge was at %0.3f ns",
                                        w, chop_change, clk_rise);
                else if (valid != (cycle == WINDOW_CYCLES && w > 0))
                    failure = $sformatf("window %0d valid %0d after clk edge %0d", w, valid, cycle);
            end
            if (failure != "")
                break;

            first = boundary;
            boundary = dut.window_start;
            count = int'(10'(boundary - first));
            since_boundary = 0;
            sum = count + previous;
            exact = clamp_code((sum + 1) / 2);

            if (chop_changes != changes + 1)
                failure = $sformatf("chop changed %0d times in window %0d", chop_changes - changes, w);
            else if (count < hz[w % 2] * WINDOW_S - slack || count > hz[w % 2] * WINDOW_S + slack)
                failure = $sformatf("window %0d counted %0d edges in chop state %0d, expected %0.2f",
                                    w, count, w % 2, hz[w % 2] * WINDOW_S);
            else if (w > 0 && code != exact)
                failure = $sformatf("window %0d code %0d from counts %0d and %0d, expected %0d",
                                    w, code, previous, count, exact);
            else if (w > 0 && (code < clamp_code($rtoi($floor(mean - slack + 0.5)))
                               || code > clamp_code($rtoi($floor(mean + slack + 0.5)))))
                failure = $sformatf("window %0d code %0d, the states' mean is %0.2f counts",
                                    w, code, mean);
            else if (w > 0 && (code < wanted_low || code > wanted_high))
                failure = $sformatf("window %0d code %0d, the case needs %0d to %0d", w, code,
                                    wanted_low, wanted_high);
            else if (w > 1 && valid_rise - valid_previous_rise != 8000.0)
                failure = $sformatf("valid pulses %0.3f ns apart", valid_rise - valid_previous_rise);
            else if (w > 0 && chop_change - chop_previous_change != 8000.0)
                failure = $sformatf("chop toggled %0.3f ns after its previous toggle",
                                    chop_change - chop_previous_change);
            else if (w > 0 && valid_rise - chop_change != 2000.0)
                failure = $sformatf("valid rose %0.3f ns after chop toggled",
                                    valid_rise - chop_change);
            if (w > 0 && sum % 2 == 1)
                odd_sums++;
            previous = count;
        end
    endtask

    task automatic check_reset_outputs(string when, inout int unknown, inout string failure);
        int bits;

        bits = unknown_bits();
        unknown += bits;
        if (failure == "" && bits > 0)
            failure = $sformatf("%s code=%b valid=%b chop=%b", when, code, valid, chop);
        else if (failure == "" && (code != 8'd0 || valid != 1'b0 || chop != 1'b0))
            failure = $sformatf("%s code=%0d valid=%0d chop=%0d", when, code, valid, chop);
    endtask

    // cases

    // outputs known, at their reset values and quiet from the assertion on
    task automatic check_reset(string name, logic chopped);
        string failure = "";
        int    unknown = 0;

        stop_ring();
        #50 rst_n = 1'b0;
        chop_en = chopped;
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

        report(name, failure);
        $display("unknown %s: %0d", name, unknown);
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
        ring = FAST;
        set_frequency(110e6, 31);

        if (ring_hz() < 109.99e6 || ring_hz() > 110.01e6)
            failure = $sformatf("the model gives %0.3f MHz, not 110", ring_hz() / 1e6);
        else
            start_run(failure);
        check_windows(4, 255, 255, failure, wraps);

        stop_ring();
        ring = TYPICAL;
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

    // chopped cases

    // the skew must show in the counts, or a case could pass on equal states
    task automatic check_skew(real counts, inout string failure);
        real apart;

        apart = (state_hz(1) - state_hz(0)) * WINDOW_S;
        if (ring == SKEW_DOWN)
            apart = -apart;
        if (apart < counts && failure == "")
            failure = $sformatf("the chop states are only %0.2f counts apart", apart);
    endtask

    task automatic check_chopped_point(string name, ring_kind kind, real volts, int windows,
                                       int wanted_low, int wanted_high);
        string failure = "";
        int    odd_sums = 0;

        reset_counter(1'b1);
        ring = kind;
        set_input(volts, TRIM_MID);
        check_skew(30.0, failure);
        start_run(failure);
        check_chopped(windows, wanted_low, wanted_high, failure, odd_sums);
        stop_ring();
        ring = TYPICAL;
        report(name, failure);
    endtask

    // the first window alone makes no code
    task automatic check_chopped_first_valid();
        string   failure = "";
        int      odd_sums = 0;
        int      pulses;
        realtime opened;

        reset_counter(1'b1);
        ring = SKEW_UP;
        set_input(0.25, TRIM_MID);
        pulses = valid_pulses;
        start_run(failure);
        opened = clk_rise;
        if (failure == "" && (opened - en_rise < 2000.0 || opened - en_rise > 3000.0))
            failure = $sformatf("the first window opened %0.3f ns after en rose", opened - en_rise);

        check_chopped(2, 0, 255, failure, odd_sums);
        if (failure == "" && valid_pulses != pulses + 1)
            failure = $sformatf("%0d valid pulses in the first two windows", valid_pulses - pulses);
        else if (failure == "" && valid_rise - opened != 2 * WINDOW_CYCLES * 1000.0)
            failure = $sformatf("the first valid rose %0.3f ns after the first window opened",
                                valid_rise - opened);
        stop_ring();
        ring = TYPICAL;
        report("chop_first_valid", failure);
    endtask

    // twelve windows through the wraps of the count
    task automatic check_chopped_timing();
        string failure = "";
        int    odd_sums = 0;
        int    changes;

        reset_counter(1'b1);
        ring = SKEW_DOWN;
        set_input(0.5, TRIM_MID);
        changes = chop_changes;
        start_run(failure);
        check_chopped(12, 0, 255, failure, odd_sums);
        if (failure == "" && chop_changes != changes + 12)
            failure = $sformatf("chop changed %0d times in 12 windows", chop_changes - changes);
        stop_ring();
        ring = TYPICAL;
        report("chop_timing", failure);
    endtask

    // a mean of 256.5 counts, so most sums are odd and the rounding shows
    task automatic check_chopped_odd_sum();
        string failure = "";
        int    odd_sums = 0;

        reset_counter(1'b1);
        ring = SKEW_UP;
        set_mean(256.5, TRIM_MID);
        check_skew(30.0, failure);
        start_run(failure);
        check_chopped(6, 128, 130, failure, odd_sums);
        if (failure == "" && odd_sums < 3)
            failure = $sformatf("%0d odd sums in 5 codes", odd_sums);
        stop_ring();
        ring = TYPICAL;
        report("chop_odd_sum", failure);
    endtask

    // The mean lies past a clamp while one state's count does not, so clamping each count
    // before the mean would read off the rail.
    task automatic check_chopped_clamp(string name, ring_kind kind, real counts, int wanted);
        string failure = "";
        int    odd_sums = 0;
        real   faster;
        real   slower;

        reset_counter(1'b1);
        ring = kind;
        set_mean(counts, TRIM_MID);
        check_skew(30.0, failure);
        faster = (kind == SKEW_DOWN ? state_hz(0) : state_hz(1)) * WINDOW_S;
        slower = (kind == SKEW_DOWN ? state_hz(1) : state_hz(0)) * WINDOW_S;
        if (failure == "" && wanted == 0 && faster < 138.0)
            failure = $sformatf("the faster chop state counts only %0.2f", faster);
        else if (failure == "" && wanted == 255 && slower > 373.0)
            failure = $sformatf("the slower chop state counts %0.2f", slower);
        start_run(failure);
        check_chopped(4, wanted, wanted, failure, odd_sums);
        stop_ring();
        ring = TYPICAL;
        report(name, failure);
    endtask

    // two counts whose sum needs all 11 bits
    task automatic check_chopped_over_range();
        string failure = "";
        int    odd_sums = 0;

        reset_counter(1'b1);
        ring = SKEW_DOWN;
        set_mean(580.0, 31);
        check_skew(30.0, failure);
        start_run(failure);
        check_chopped(4, 255, 255, failure, odd_sums);
        stop_ring();
        ring = TYPICAL;
        report("chop_over_range", failure);
    endtask

    // en and the ring stop 3.3 us into a window with chop high, then a new en
    task automatic check_chopped_enable_drop();
        string failure = "";
        int    odd_sums = 0;

        reset_counter(1'b1);
        ring = SKEW_DOWN;
        set_input(0.35, TRIM_MID);
        start_run(failure);
        check_chopped(3, 0, 255, failure, odd_sums);

        repeat (3) step();
        #300;
        if (failure == "" && chop !== 1'b1)
            failure = $sformatf("chop=%b in the fourth window", chop);
        en = 1'b0;
        ring_en = 1'b0;
        for (int n = 1; n <= 4 * WINDOW_CYCLES; n++) begin
            step();
            if (valid && failure == "")
                failure = $sformatf("valid %0d clk cycles after en fell", n);
            else if (n >= 3 && chop !== 1'b0 && failure == "")
                failure = $sformatf("chop=%b %0d clk cycles after en fell", chop, n);
        end

        start_run(failure);
        check_chopped(3, 0, 255, failure, odd_sums);
        stop_ring();
        ring = TYPICAL;
        report("chop_enable_drop", failure);
    endtask

    // reset 3.4 us into a window with chop high while the ring runs
    task automatic check_chopped_reset_mid_run();
        string failure = "";
        int    odd_sums = 0;
        int    unknown = 0;

        reset_counter(1'b1);
        ring = SKEW_UP;
        set_input(0.35, TRIM_MID);
        start_run(failure);
        check_chopped(3, 0, 255, failure, odd_sums);

        repeat (3) step();
        #410;
        if (failure == "" && chop !== 1'b1)
            failure = $sformatf("chop=%b in the fourth window", chop);
        rst_n = 1'b0;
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
        check_chopped(3, 0, 255, failure, odd_sums);
        stop_ring();
        ring = TYPICAL;
        report("chop_reset_mid_run", failure);
    endtask

    initial begin
        check_reset("reset", 1'b0);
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
        check_reset("chop_reset", 1'b1);
        check_chopped_first_valid();
        check_chopped_point("chop_down", SKEW_DOWN, 0.35, 6, 0, 255);
        check_chopped_point("chop_up", SKEW_UP, 0.35, 6, 0, 255);
        check_chopped_timing();
        check_chopped_odd_sum();
        check_chopped_clamp("chop_low_clamp", SKEW_DOWN, 118.0, 0);
        check_chopped_clamp("chop_high_clamp", SKEW_UP, 390.0, 255);
        check_chopped_over_range();
        check_chopped_enable_drop();
        check_chopped_reset_mid_run();
        $finish;
    end

    initial begin
        #5ms;
        $fatal(1, "simulation time limit reached");
    end

endmodule
