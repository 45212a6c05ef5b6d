`timescale 1ns/1ps

// The counter driven by the logic edges of a transistor run, read from events.txt in time order:
// one "time_ps signal level" line per edge, signal 0 fout, 1 clk, 2 rst_n, 3 en, 4 chop_en.
module replay_counter;

    logic       fout = 1'b0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       chop_en = 1'b0;
    logic [7:0] code;
    logic       valid;
    logic       chop;

    aurvo_counter counter (
        .fout    (fout),
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .chop_en (chop_en),
        .code    (code),
        .valid   (valid),
        .chop    (chop)
    );

    // read back mid-pulse, half a clk period after code settles
    always @(negedge clk)
        if (valid)
            $display("code %0d at %0d ns", code, $time);

    // every change of chop from a known level, so the first reset prints nothing
    logic chop_seen = 1'bx;

    always @(chop) begin
        if ($isunknown(chop) && !$isunknown(chop_seen))
            $display("error: chop unknown at %0d ps", longint'($realtime * 1000.0));
        else if (!$isunknown(chop_seen) && chop != chop_seen)
            $display("chop %0d at %0d ps", chop, longint'($realtime * 1000.0));
        chop_seen = chop;
    end

    integer file, found, signal, level;
    longint unsigned at_ps, now_ps;

    initial begin
        file = $fopen("events.txt", "r");
        if (file == 0) begin
            $display("error: no events.txt");
            $finish;
        end
        now_ps = 0;
        forever begin
            found = $fscanf(file, "%d %d %d\n", at_ps, signal, level);
            if (found != 3)
                break;
            if (at_ps < now_ps) begin
                $display("error: events out of order at %0d ps", at_ps);
                $finish;
            end
            #((at_ps - now_ps) * 1ps);
            now_ps = at_ps;
            case (signal)
                0: fout = level[0];
                1: clk = level[0];
                2: rst_n = level[0];
                3: en = level[0];
                4: chop_en = level[0];
                default: begin
                    $display("error: unknown signal %0d", signal);
                    $finish;
                end
            endcase
        end
        $fclose(file);
        #1 $display("done");
        $finish;
    end

endmodule
