`timescale 1ns/1ps

module tb_counter;

    logic       fout = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en = 1'b0;
    logic [7:0] code;
    logic       valid;
    real        fout_mhz = 0.0;

    aurvo_counter dut (
        .fout  (fout),
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .code  (code),
        .valid (valid)
    );

    always #500 clk = ~clk;

    always begin
        wait (fout_mhz > 0.0);
        #(500.0 / fout_mhz) fout = ~fout;
    end

    function automatic void report(string name, string failure);
        if (failure == "")
            $display("case %s: pass", name);
        else
            $display("case %s: FAIL %s", name, failure);
    endfunction

    // iverilog 13 wrongly flags a concatenation of vectors as unknown in $isunknown
    function automatic bit outputs_unknown();
        return $isunknown(code) || $isunknown(valid);
    endfunction

    task automatic stop_fout();
        fout_mhz = 0.0;
        #100 fout = 1'b0;
    endtask

    // reset with en low and the ring stopped
    task automatic reset_dut();
        en = 1'b0;
        stop_fout();
        rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #100 rst_n = 1'b1;
    endtask

    // returns the clk cycles waited, or max_cycles + 1 when no valid came
    task automatic wait_valid(input int max_cycles, output int cycles);
        cycles = max_cycles + 1;
        for (int n = 1; n <= max_cycles; n++) begin
            @(posedge clk);
            #1;
            if (valid) begin
                cycles = n;
                break;
            end
        end
    endtask

    task automatic enable_off_edge();
        @(posedge clk);
        #237 en = 1'b1;
    endtask

    // two abutting windows at a fixed frequency
    task automatic check_steady(string name, real mhz, int expected, int tolerance);
        string   failure = "";
        int      cycles;
        int      codes[2];
        realtime valid_times[2];

        reset_dut();
        #7.3 fout_mhz = mhz;
        enable_off_edge();

        for (int w = 0; w < 2; w++) begin
            wait_valid(16, cycles);
            codes[w] = code;
            valid_times[w] = $realtime;
            if (cycles > 16)
                failure = $sformatf("no valid in window %0d", w);
            else if (w == 1 && valid_times[1] - valid_times[0] != 8000.0)
                failure = $sformatf("valid pulses %0.1f ns apart, expected 8000",
                                    valid_times[1] - valid_times[0]);
            else if (codes[w] < expected - tolerance || codes[w] > expected + tolerance)
                failure = $sformatf("window %0d code %0d, expected %0d +-%0d",
                                    w, codes[w], expected, tolerance);
            if (failure != "")
                break;

            @(posedge clk);
            #1;
            if (valid)
                failure = "valid high for more than one cycle";
            if (failure != "")
                break;
        end

        report(name, failure);
    endtask

    // outputs known through and after reset
    task automatic check_reset_known();
        string failure = "";

        en = 1'b0;
        rst_n = 1'b0;
        #1;
        if (outputs_unknown())
            failure = $sformatf("in reset code=%b valid=%b", code, valid);

        repeat (3) @(posedge clk);
        #100 rst_n = 1'b1;
        for (int n = 0; n < 20 && failure == ""; n++) begin
            @(posedge clk);
            #1;
            if (outputs_unknown())
                failure = $sformatf("after reset code=%b valid=%b", code, valid);
            else if (valid)
                failure = "valid with en low";
        end

        report("reset_known", failure);
    endtask

    // en rises 1.5 windows after reset with the ring already running
    task automatic check_late_enable();
        string failure = "";
        int    cycles;

        reset_dut();
        #7.3 fout_mhz = 32.0;
        #12000 en = 1'b1;

        wait_valid(16, cycles);
        if (cycles > 16)
            failure = "no valid after en";
        else if (code < 127 || code > 129)
            failure = $sformatf("first code %0d, expected 128 +-1", code);

        report("late_enable", failure);
    endtask

    // en falls mid-window after one good window
    task automatic check_enable_drop();
        string failure = "";
        int    cycles;

        reset_dut();
        #7.3 fout_mhz = 32.0;
        enable_off_edge();

        wait_valid(16, cycles);
        if (cycles > 16)
            failure = "no valid before en fell";

        repeat (4) @(posedge clk);
        #300 en = 1'b0;

        for (int n = 0; n < 32 && failure == ""; n++) begin
            @(posedge clk);
            #1;
            if (valid)
                failure = $sformatf("valid %0d cycles after en fell", n + 1);
        end

        report("enable_drop", failure);
    endtask

    initial begin
        check_reset_known();
        check_steady("low_clamp", 10.0, 0, 0);
        check_steady("high_clamp", 60.0, 255, 0);
        check_steady("mid_32mhz", 32.0, 128, 1);
        check_steady("mid_40mhz", 40.0, 192, 1);
        check_late_enable();
        check_enable_drop();
        stop_fout();
        $finish;
    end

endmodule
