// Start-up calibration of the resonator's capacitor bank. The logic drives the signs of a
// 75 MHz and an 85 MHz test tone into the loop and correlates the output code with each
// tone's sine and cosine over whole table periods, which gives the power of each tone left
// in the output; the two are equal when the noise notch sits midway, at 80 MHz. A
// successive-approximation search sets the bank bits from the MSB down and keeps each bit
// while the 75 MHz power is the larger, and two longer measurements then keep whichever of
// the found code and the next code up is the better balanced.

`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [2:0] dout,
    output logic [4:0] code,
    output logic [1:0] tone,
    output logic       tone_en,
    output logic       mute,
    output logic       done,
    output logic [1:0] y
);

    localparam int START_CYCLES = 640;
    localparam int SETTLE_CYCLES = 128;
    localparam int SEARCH_CYCLES = 1024;
    localparam int FINAL_CYCLES = 2048;

    // A sum reaches at most 2048 x 3 x 7 = 43008, which fits 17 bits signed, and a power
    // at most 2 x 65536^2 = 2^33, which fits 34 bits unsigned.
    localparam int SUM_WIDTH = 17;
    localparam int POWER_WIDTH = 2 * SUM_WIDTH;
    localparam int SQUARE_STEPS = SUM_WIDTH;

    typedef enum logic [1:0] {START, SETTLE, CORRELATE, FINISH} state_t;

    // reset release
    // The reset is asserted asynchronously and released on the second clock edge, so that
    // every register leaves reset in the same cycle.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // output code
    // y follows the quantizer in reset as well, and has no reset of its own.
    always_ff @(posedge clk) begin
        y <= {1'b0, dout[0]} + {1'b0, dout[1]} + {1'b0, dout[2]};
    end

    // sine table, round(7 |sin(2 pi (m + 0.5) / 64)|) over the first quarter period
    function automatic logic [2:0] quarter_sine(input logic [3:0] m);
        case (m)
            4'd0: quarter_sine = 3'd0;
            4'd1: quarter_sine = 3'd1;
            4'd2: quarter_sine = 3'd2;
            4'd3: quarter_sine = 3'd2;
            4'd4: quarter_sine = 3'd3;
            4'd5: quarter_sine = 3'd4;
            4'd6: quarter_sine = 3'd4;
            4'd7: quarter_sine = 3'd5;
            4'd8: quarter_sine = 3'd5;
            4'd9: quarter_sine = 3'd6;
            4'd10: quarter_sine = 3'd6;
            4'd11: quarter_sine = 3'd6;
            default: quarter_sine = 3'd7;
        endcase
    endfunction

    // The table is held as sign and magnitude, so that the sign bit is the true sign of the
    // sine even where the magnitude rounds to zero, and entry m + 32 is exactly minus entry m.
    function automatic logic [3:0] sine(input logic [5:0] phase);
        sine = {phase[5], quarter_sine(phase[4] ? ~phase[3:0] : phase[3:0])};
    endfunction

    // tone phases
    logic [5:0] phase75;
    logic [5:0] phase85;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase75 <= 6'd0;
            phase85 <= 6'd0;
        end else if (tone_en) begin
            phase75 <= phase75 + 6'd15;
            phase85 <= phase85 + 6'd17;
        end else begin
            phase75 <= 6'd0;
            phase85 <= 6'd0;
        end
    end

    assign tone = {phase85[5], phase75[5]};

    // sequence
    state_t      state;
    logic [10:0] count;
    logic [10:0] last;
    logic [2:0]  step;

    // step 0 to 4 tries bank bits 4 to 0, step 5 measures the found code and step 6 the next
    // code up; step 7 waits for the last power
    always_comb begin
        case (state)
            START: last = 11'(START_CYCLES - 1);
            SETTLE: last = 11'(SETTLE_CYCLES - 1);
            default: last = step < 3'd5 ? 11'(SEARCH_CYCLES - 1) : 11'(FINAL_CYCLES - 1);
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= START;
            count <= 11'd0;
            step <= 3'd0;
        end else if (state != FINISH) begin
            if (count == last) begin
                count <= 11'd0;
                case (state)
                    START: state <= SETTLE;
                    SETTLE: state <= CORRELATE;
                    default: begin
                        if (step == 3'd6) state <= FINISH;
                        else state <= SETTLE;
                        step <= step + 3'd1;
                    end
                endcase
            end else begin
                count <= count + 11'd1;
            end
        end
    end

    // correlation control
    // A sample is in the window while the state is CORRELATE, one cycle later its table
    // values are read, the cycle after its products are formed, and then they are summed.
    logic       sampled;
    logic       multiplied;
    logic       summed;
    logic       load_squares;
    logic [4:0] square_count;
    logic       squared;

    assign load_squares = summed && !multiplied;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sampled <= 1'b0;
            multiplied <= 1'b0;
            summed <= 1'b0;
            square_count <= 5'd0;
            squared <= 1'b0;
        end else begin
            sampled <= state == CORRELATE;
            multiplied <= sampled;
            summed <= multiplied;
            if (load_squares) square_count <= 5'(SQUARE_STEPS);
            else if (square_count != 5'd0) square_count <= square_count - 5'd1;
            squared <= square_count == 5'd1;
        end
    end

    // correlators: sine and cosine at 75 MHz, sine and cosine at 85 MHz
    logic [POWER_WIDTH-1:0] square[4];

    for (genvar lane = 0; lane < 4; lane++) begin : correlator
        logic [5:0]             phase;
        logic [3:0]             reference;
        logic                   negative;
        logic [4:0]             magnitude;
        logic [SUM_WIDTH-1:0]   sum;
        logic [SUM_WIDTH-1:0]   multiplicand;
        logic [POWER_WIDTH-1:0] product;

        // the cosine is read 16 entries on
        assign phase = (lane < 2 ? phase75 : phase85) + (lane % 2 == 1 ? 6'd16 : 6'd0);

        // table read, then the product in sign and magnitude
        // The output code is 2 y - 3, whose magnitude is 3 where both bits of y are equal.
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                reference <= 4'd0;
                negative <= 1'b0;
                magnitude <= 5'd0;
            end else begin
                reference <= sine(phase);
                negative <= reference[3] ^ ~y[1];
                magnitude <= y[1] == y[0]
                    ? {1'b0, reference[2:0], 1'b0} + {2'b00, reference[2:0]}
                    : {2'b00, reference[2:0]};
            end
        end

        // correlation sum
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) sum <= '0;
            else if (load_squares) sum <= '0;
            else if (multiplied)
                sum <= negative ? sum - SUM_WIDTH'(magnitude) : sum + SUM_WIDTH'(magnitude);
        end

        // serial square
        // The sum's magnitude is multiplied by itself by shifting and adding, one bit a
        // cycle, with the multiplier in the low half of the product register.
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                multiplicand <= '0;
                product <= '0;
            end else if (load_squares) begin
                multiplicand <= sum[SUM_WIDTH-1] ? -sum : sum;
                product <= {{SUM_WIDTH{1'b0}}, sum[SUM_WIDTH-1] ? -sum : sum};
            end else if (square_count != 5'd0) begin
                product <= {{1'b0, product[POWER_WIDTH-1:SUM_WIDTH]}
                                + (product[0] ? {1'b0, multiplicand} : {(SUM_WIDTH + 1){1'b0}}),
                            product[SUM_WIDTH-1:1]};
            end
        end

        assign square[lane] = product;
    end

    // powers and their balance
    logic [POWER_WIDTH-1:0] power75;
    logic [POWER_WIDTH-1:0] power85;
    logic                   powered;
    logic [POWER_WIDTH:0]   excess75;
    logic [POWER_WIDTH:0]   excess85;
    logic                   above;
    logic [POWER_WIDTH-1:0] imbalance;
    logic                   decide;

    assign excess75 = {1'b0, power75} - {1'b0, power85};
    assign excess85 = {1'b0, power85} - {1'b0, power75};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            power75 <= '0;
            power85 <= '0;
            powered <= 1'b0;
            above <= 1'b0;
            imbalance <= '0;
            decide <= 1'b0;
        end else begin
            if (squared) begin
                power75 <= square[0] + square[1];
                power85 <= square[2] + square[3];
            end
            powered <= squared;
            if (powered) begin
                above <= excess85[POWER_WIDTH];
                imbalance <= excess85[POWER_WIDTH] ? excess75[POWER_WIDTH-1:0]
                                                   : excess85[POWER_WIDTH-1:0];
            end
            decide <= powered;
        end
    end

    // search
    // The reset code 16 is already the first trial, so setting bit 4 changes nothing and the
    // first settling wait follows the start-up wait on the same code.
    logic [2:0]             measured;
    logic [4:0]             trial_bit;
    logic [4:0]             kept;
    logic [4:0]             found;
    logic [POWER_WIDTH-1:0] found_imbalance;

    assign measured = step - 3'd1;
    assign trial_bit = 5'b10000 >> measured;
    assign kept = (above ? code : code & ~trial_bit) | (trial_bit >> 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code <= 5'd16;
            found <= 5'd16;
            found_imbalance <= '0;
            tone_en <= 1'b1;
            mute <= 1'b1;
            done <= 1'b0;
        end else if (decide) begin
            if (measured < 3'd5) begin
                code <= kept;
                if (measured == 3'd4) found <= kept;
            end else if (measured == 3'd5) begin
                found_imbalance <= imbalance;
                code <= found == 5'd31 ? 5'd31 : found + 5'd1;
            end else begin
                if (imbalance >= found_imbalance) code <= found;
                tone_en <= 1'b0;
                mute <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
