`timescale 1ns/1ps

module cosim_counter (
    input  logic       fout,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    output logic [7:0] code,
    output logic       valid
);

    aurvo_counter counter (
        .fout  (fout),
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .code  (code),
        .valid (valid)
    );

    // read back mid-pulse, half a clk period after code settles
    always @(negedge clk)
        if (valid)
            $display("code %0d at %0d ns", code, $time);

endmodule
