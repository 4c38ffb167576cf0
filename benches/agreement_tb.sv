// Model beside the transistors: DC input from given integrator states
`timescale 1ns / 1ps

module agreement_tb;

    localparam real PERIOD_NS = 976.5625;

    logic clk = 1'b0;
    logic bs;
    real vin;
    real xin;
    integer clocks;
    integer ones = 0;
    string bits = "";

    dsm_model modulator (
        .clk(clk),
        .vin(vin),
        .cal(1'b0),
        .trim(6'd32),
        .bs(bs)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("xin=%f", xin)) $fatal(1, "agreement_tb: no +xin");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "agreement_tb: no +clocks");
        vin = 0.8 * xin;

        // Count the bit of each decision half a clock after it
        for (int clock = 0; clock < clocks; clock++) begin
            @(posedge clk);
            #(PERIOD_NS / 2.0);
            ones += bs;
            bits = {bits, bs ? "1" : "0"};
        end
        $display("bits = %0s", bits);
        $display("ones = %0d", ones);
        $finish;
    end

endmodule
