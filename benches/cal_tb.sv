// Calibration logic testbench
`timescale 1ns / 1ps

module cal_tb;

    localparam realtime PERIOD = 976.5625;
    localparam int DONE_LIMIT = 2048;
    localparam int RUN_LIMIT = 2600;
    localparam int HOLD_CLOCKS = 256;

    logic       clk;
    logic       rst_n;
    logic       bs;
    logic       bs_drive;
    logic       model_bs;
    logic [5:0] trim;
    logic       cal;
    logic       cal_done;
    logic       cal_range;
    real        vin = 0.0;
    logic       reset_test = 1'b0;

    dsm_cal dut (
        .CLK(clk),
        .RST_N(rst_n),
        .BS(bs),
        .TRIM(trim),
        .CAL(cal),
        .CAL_DONE(cal_done),
        .CAL_RANGE(cal_range)
    );

    dsm_model model (
        .clk(clk),
        .vin(vin),
        .cal(cal),
        .trim(trim),
        .bs(model_bs)
    );

    assign bs = reset_test ? bs_drive : model_bs;

    integer failures = 0;
    integer clocks = 0;
    integer done_clocks = -1;
    logic [5:0] final_trim;
    logic       final_range;

    task automatic fail(input string message);
        failures++;
        $display("cal_tb: FAIL %0s", message);
    endtask

    function automatic logic known(input logic [8:0] value);
        return !$isunknown(value);
    endfunction

    // Count clocks from the release of reset
    always @(posedge clk) if (rst_n === 1'b1) clocks++;

    // Check the handshake at each falling edge, when every output is settled
    // The falling edge after the first rising edge that follows the release is the first check.
    logic unknown_reported = 1'b0;

    task automatic check_handshake;
        if (clocks == 0) return;
        if (!known({trim, cal, cal_done, cal_range})) begin
            if (!unknown_reported) fail($sformatf("output unknown from clock %0d", clocks));
            unknown_reported = 1'b1;
            return;
        end
        if (done_clocks < 0) begin
            if (cal_done) begin
                done_clocks = clocks;
                final_trim = trim;
                final_range = cal_range;
                if (cal) fail($sformatf("CAL still high with CAL_DONE at clock %0d", clocks));
            end else begin
                if (!cal) fail($sformatf("CAL low before CAL_DONE at clock %0d", clocks));
                if (cal_range) fail($sformatf("CAL_RANGE high before CAL_DONE at clock %0d", clocks));
            end
        end else begin
            if (!cal_done) fail($sformatf("CAL_DONE fell at clock %0d", clocks));
            if (cal) fail($sformatf("CAL rose after CAL_DONE at clock %0d", clocks));
            if (trim !== final_trim) fail($sformatf("TRIM moved from %0d to %0d at clock %0d", final_trim, trim, clocks));
            if (cal_range !== final_range) fail($sformatf("CAL_RANGE moved at clock %0d", clocks));
        end
    endtask

    // Run until CAL_DONE has held for a while, or give up
    task automatic run_calibration;
        while ((done_clocks < 0 && clocks < RUN_LIMIT) || (done_clocks >= 0 && clocks < done_clocks + HOLD_CLOCKS)) begin
            @(negedge clk);
            if (rst_n === 1'b1) check_handshake();
        end
        if (done_clocks < 0) fail($sformatf("CAL_DONE not asserted within %0d clocks", RUN_LIMIT));
        else if (done_clocks > DONE_LIMIT) fail($sformatf("CAL_DONE after %0d clocks, over %0d", done_clocks, DONE_LIMIT));
    endtask

    // Start the clock low, or unknown for the reset test
    initial begin
        clk = $test$plusargs("reset_test") ? 1'bx : 1'b0;
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // ---- Calibration against the model --------------------------------------------------------

    task automatic calibration_case;
        real offset;
        real lsb;
        real limit;
        real residual;
        real dnl;
        real steps;
        string region;

        if (!$value$plusargs("offset_v=%f", offset)) $fatal(1, "cal_tb: +offset_v is not given");
        if (!$value$plusargs("trim_lsb_v=%f", lsb)) $fatal(1, "cal_tb: +trim_lsb_v is not given");
        if (!$value$plusargs("offset_max_v=%f", limit)) $fatal(1, "cal_tb: +offset_max_v is not given");
        if (!$value$plusargs("trim_msb_dnl_lsb=%f", dnl)) $fatal(1, "cal_tb: +trim_msb_dnl_lsb is not given");
        if (!$value$plusargs("region=%s", region)) $fatal(1, "cal_tb: +region is not given");
        if (region != "inside" && region != "end" && region != "beyond")
            $fatal(1, "cal_tb: +region=%0s is not inside, end or beyond", region);

        // Release reset before the first rising edge, so that the model's start-up falls in the wait
        rst_n = 1'bx;
        #1 rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        run_calibration();
        if (done_clocks < 0) begin
            $display("cal_tb: result code=none residual_mv=none range=none clocks=%0d failures=%0d", RUN_LIMIT, failures);
            $finish;
        end

        // Judge the chosen code at the model's own offset against code, with the MSB step's DNL
        steps = final_trim - 31.5;
        steps = final_trim[5] ? steps + dnl / 2.0 : steps - dnl / 2.0;
        residual = offset - lsb * steps;
        if (region != "beyond" && (residual > limit || residual < -limit))
            fail($sformatf("residual %+.4f mV at code %0d, over %.3f mV", residual * 1e3, final_trim, limit * 1e3));
        if (region == "inside" && final_range)
            fail($sformatf("CAL_RANGE high at code %0d inside the span", final_trim));
        if (region == "beyond") begin
            if (!final_range) fail("CAL_RANGE low beyond the span");
            if (final_trim != (offset > 0.0 ? 6'd63 : 6'd0))
                fail($sformatf("code %0d beyond the span at an offset of %+.3f mV", final_trim, offset * 1e3));
        end

        // Flag the end codes and no other
        if ((final_trim == 6'd0 || final_trim == 6'd63) != final_range)
            fail($sformatf("CAL_RANGE %0d at code %0d", final_range, final_trim));

        $display("cal_tb: result code=%0d residual_mv=%.4f range=%0d clocks=%0d failures=%0d",
                 final_trim, residual * 1e3, final_range, done_clocks, failures);
    endtask

    // ---- Reset test ----------------------------------------------------------------------------

    integer unknown_bits = 0;
    logic [8:0] seen_unknown = '0;
    logic watching = 1'b0;
    logic [15:0] pattern = 16'hace1;
    logic [8:0] outputs;

    // Record every output bit that is ever unknown once reset has been asserted
    always #10 if (watching) begin
        outputs = {trim, cal, cal_done, cal_range};
        for (int index = 0; index < 9; index++)
            if ($isunknown(outputs[index])) seen_unknown[index] = 1'b1;
    end

    // Drive BS from a pseudo-random sequence 20 ns after CLK rises
    task automatic toggle_bs(input int count);
        repeat (count) begin
            @(posedge clk);
            #20;
            pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
            bs_drive = pattern[0];
        end
    endtask

    task automatic check_reset_values(input string when);
        #1;
        if (trim !== 6'b100000 || cal !== 1'b1 || cal_done !== 1'b0 || cal_range !== 1'b0)
            fail($sformatf("outputs %b %b %b %b in reset %0s", trim, cal, cal_done, cal_range, when));
    endtask

    task automatic reset_case;
        reset_test = 1'b1;
        rst_n = 1'bx;
        bs_drive = 1'bx;

        // Assert reset with BS unknown, then toggling
        #3 rst_n = 1'b0;
        watching = 1'b1;
        check_reset_values("with BS unknown");
        repeat (4) @(posedge clk);
        bs_drive = 1'bz;
        repeat (2) @(posedge clk);
        toggle_bs(8);
        check_reset_values("with BS toggling");

        // Release, run into the search, then reset between edges with BS unknown
        #(PERIOD / 4) rst_n = 1'b1;
        toggle_bs(700);
        if (cal !== 1'b1) fail("CAL low in the search");
        #(PERIOD / 3) rst_n = 1'b0;
        bs_drive = 1'bx;
        check_reset_values("in the search");
        repeat (3) @(posedge clk);

        // Release again and let the calibration finish on the toggling bitstream
        clocks = 0;
        #(PERIOD / 4) rst_n = 1'b1;
        fork
            toggle_bs(RUN_LIMIT + HOLD_CLOCKS);
            run_calibration();
        join_any
        disable fork;

        for (int index = 0; index < 9; index++) unknown_bits += seen_unknown[index];
        $display("cal_tb: result reset_x=%0d clocks=%0d failures=%0d", unknown_bits,
                 done_clocks < 0 ? RUN_LIMIT : done_clocks, failures);
    endtask

    initial begin
        if ($test$plusargs("reset_test")) reset_case();
        else calibration_case();
        $finish;
    end

endmodule
