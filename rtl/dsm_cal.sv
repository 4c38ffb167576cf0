// Offset calibration
`timescale 1ns / 1ps

module dsm_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       BS,
    output logic [5:0] TRIM,
    output logic       CAL,
    output logic       CAL_DONE,
    output logic       CAL_RANGE
);

    localparam int START_CLOCKS = 256;
    localparam int SETTLE_CLOCKS = 32;
    localparam int WINDOW_CLOCKS = 256;
    localparam int TRIAL_CLOCKS = SETTLE_CLOCKS + WINDOW_CLOCKS;

    typedef enum logic [1:0] {START, SEARCH, DONE} state_t;

    state_t      state;
    logic [8:0]  count;
    logic [5:0]  code;
    logic [5:0]  probe;
    logic signed [15:0] sum;
    logic [14:0] low_magnitude;
    logic [14:0] high_magnitude;
    logic        bit_sample;

    // Sample the bitstream on the falling edge
    // BS settles within the input budget of flow/cal.sdc after CLK rises, so the falling edge half a
    // period later takes it with wide margin on either side, and the rising-edge logic below reads a
    // stable flop.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) bit_sample <= 1'b0;
        else        bit_sample <= BS;
    end

    // Weight the window as two cascaded 128-clock sums
    // The convolution of two 128-clock boxcars is a triangle rising from 0 to 128 and back over
    // the 256 window clocks, so each bit is weighted by the distance from the window's nearer end.
    logic [7:0] position;
    logic [7:0] weight;
    logic signed [15:0] term;
    logic signed [15:0] next_sum;
    logic       window;
    logic       last;

    assign position = count[7:0] - 8'(SETTLE_CLOCKS);
    assign weight = position[7] ? 8'(-position) : position;
    assign window = count >= 9'(SETTLE_CLOCKS);
    assign last = count == 9'(TRIAL_CLOCKS - 1);
    assign term = bit_sample ? 16'(weight) : -16'(weight);
    assign next_sum = sum + term;

    // Decide the trial bit and pick between the straddling codes
    // The sum is zero at a ones-density of one half. A positive sum keeps the bit, because raising
    // TRIM lowers the ones-density. The last kept trial measured the final code and the last
    // rejected one measured the code above it, so their magnitudes are all that the choice needs.
    logic       keep;
    logic [5:0] final_code;
    logic [5:0] neighbour;
    logic [5:0] chosen;
    logic [14:0] magnitude;
    logic [14:0] kept_magnitude;
    logic [14:0] rejected_magnitude;

    assign keep = next_sum > 0;
    assign magnitude = keep ? next_sum[14:0] : 15'(-next_sum);
    assign final_code = keep ? (code | probe) : code;
    assign kept_magnitude = keep ? magnitude : low_magnitude;
    assign rejected_magnitude = keep ? high_magnitude : magnitude;

    // Saturate the neighbour at code 63, which has none above it
    assign neighbour = (final_code == 6'd63) ? final_code : final_code + 6'd1;
    assign chosen = (rejected_magnitude < kept_magnitude) ? neighbour : final_code;

    // Stand in for code 0, which a search that rejects every bit never measures
    // The sum falls by the same step at each code, so code 1 is nearer zero than code 0 exactly when
    // 63 times its magnitude is below that of the MSB trial at code 32. A rejected MSB trial therefore
    // stores its magnitude over 63 in place of code 0's, rounded and divided by 64 (1.6 % low).
    logic [14:0] code0_magnitude;

    assign code0_magnitude = 15'((magnitude + 15'd32) >> 6);

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            state <= START;
            count <= '0;
            code <= '0;
            probe <= 6'b100000;
            sum <= '0;
            low_magnitude <= '0;
            high_magnitude <= '0;
            TRIM <= 6'b100000;
            CAL <= 1'b1;
            CAL_DONE <= 1'b0;
            CAL_RANGE <= 1'b0;
        end else begin
            case (state)
                // Wait for the analog start-up with the first trial code applied
                START: begin
                    if (count == 9'(START_CLOCKS - 1)) begin
                        state <= SEARCH;
                        count <= '0;
                    end else begin
                        count <= count + 9'd1;
                    end
                end

                // Settle, sum the window, then decide the bit
                SEARCH: begin
                    if (window) sum <= next_sum;

                    if (last) begin
                        count <= '0;
                        sum <= '0;
                        code <= final_code;
                        if (keep)          low_magnitude <= magnitude;
                        else if (probe[5]) low_magnitude <= code0_magnitude;
                        if (!keep)         high_magnitude <= magnitude;

                        if (probe[0]) begin
                            state <= DONE;
                            TRIM <= chosen;
                            CAL <= 1'b0;
                            CAL_DONE <= 1'b1;
                            CAL_RANGE <= (chosen == 6'd0) || (chosen == 6'd63);
                        end else begin
                            probe <= probe >> 1;
                            TRIM <= final_code | (probe >> 1);
                        end
                    end else begin
                        count <= count + 9'd1;
                    end
                end

                // Hold the result until the next reset
                default: ;
            endcase
        end
    end

endmodule
