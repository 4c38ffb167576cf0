// Model record: calibration, then a sine
`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 976.5625;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bs;
    logic [5:0] trim;
    logic cal;
    logic cal_done;
    logic cal_range;
    logic model_cal;
    real vin = 0.0;

    string record;
    integer clocks;
    integer tone_bin;
    integer settle;
    real level_dbfs;
    real amplitude_v;
    integer file;
    integer waited;

    dsm_cal calibration (
        .CLK(clk),
        .RST_N(rst_n),
        .BS(bs),
        .TRIM(trim),
        .CAL(cal),
        .CAL_DONE(cal_done),
        .CAL_RANGE(cal_range)
    );

    dsm_model modulator (
        .clk(clk),
        .vin(vin),
        .cal(model_cal),
        .trim(trim),
        .bs(bs)
    );

    // The multiplexer shorts the input while CAL is high, and also before the logic leaves reset
    assign model_cal = (cal !== 1'b0);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("record=%s", record)) $fatal(1, "model_tb: no +record");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "model_tb: no +clocks");
        if (!$value$plusargs("tone_bin=%d", tone_bin)) $fatal(1, "model_tb: no +tone_bin");
        if (!$value$plusargs("level_dbfs=%f", level_dbfs)) $fatal(1, "model_tb: no +level_dbfs");
        if (!$value$plusargs("settle=%d", settle)) settle = 1024;
        amplitude_v = 0.8 * 10.0 ** (level_dbfs / 20.0);

        // Release reset and let the calibration run
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        waited = 0;
        while (cal_done !== 1'b1) begin
            @(posedge clk);
            waited++;
            if (waited > 4096) $fatal(1, "model_tb: no CAL_DONE after %0d clocks", waited);
        end
        $display("model_tb: calibration done after %0d clocks, code %0d, range %b", waited, trim, cal_range);

        // Apply the sine, settle, and record one bit a clock
        file = $fopen(record, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %0s", record);
        $fdisplay(file, "clocks %0d", clocks);
        $fdisplay(file, "# model record, %.1f dBFS at bin %0d of %0d, trim code %0d after calibration",
                  level_dbfs, tone_bin, clocks, trim);
        for (int clock = -settle; clock < clocks; clock++) begin
            vin = amplitude_v * $sin(2.0 * PI * tone_bin * clock / clocks);
            @(posedge clk);
            #(PERIOD_NS / 2.0);
            if (clock >= 0) $fdisplay(file, "%0d", bs);
        end
        $fclose(file);
        $display("model_tb: wrote %0d clocks to %0s", clocks, record);
        $finish;
    end

endmodule
