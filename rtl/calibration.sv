// Start-up calibration of the resonator's capacitor bank. The logic drives the signs of a
// 75 MHz and an 85 MHz test tone into the loop and correlates the output code with each
// tone's sine and cosine over whole table periods, which gives the power of each tone left
// in the output, and the two are equal when the noise notch sits midway at 80 MHz. A
// successive-approximation search sets the bank bits from the MSB down and keeps each bit
// while the 75 MHz power is the larger. The balance of the two powers can lie a code or more
// from the resonator's pole, so a last step drives both tone cells with an fs/4 tone, the
// table's signs at every sixteenth entry (+, +, -, -), which enters where the quantization
// noise does. The part of it left in the output in phase with the tone changes sign with
// the pole within 0.6% of 80 MHz in the model and grows with the pole's distance, while the
// part in quadrature follows the resonator's loss. The in-phase part is measured at the
// found code and then one code at a time towards 80 MHz, as its sign says, until the sign
// turns, and of the last two codes the one where it is smaller is kept.
// Each tone and its references are multiplied by a pseudo-random sign that changes once a
// table period, so that the loop cannot settle into a pattern that repeats with the table.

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
    // the last step measures at most this many codes
    localparam int CENTRE_WINDOWS = 5;
    localparam int LAST_STEP = 4 + CENTRE_WINDOWS;

    // A sum reaches at most 1024 x 3 x 7 = 21504, which fits 17 bits signed.
    localparam int SUM_WIDTH = 17;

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
    // The fs/4 tone reads the table at 16 n, so its phase is n mod 4 and its sign the upper
    // bit of that.
    logic [5:0] phase75;
    logic [5:0] phase85;
    logic [1:0] quarter;
    logic [5:0] next75;
    logic [5:0] next85;
    logic [1:0] next_quarter;

    assign next75 = phase75 + 6'd15;
    assign next85 = phase85 + 6'd17;
    assign next_quarter = quarter + 2'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase75 <= 6'd0;
            phase85 <= 6'd0;
            quarter <= 2'd0;
        end else if (tone_en) begin
            phase75 <= next75;
            phase85 <= next85;
            quarter <= next_quarter;
        end else begin
            phase75 <= 6'd0;
            phase85 <= 6'd0;
            quarter <= 2'd0;
        end
    end

    // chips
    // Both phases return to 0 together every 64 cycles, and a chip holds over each such
    // table period, so every period of the window on its own still cancels 80 MHz and DC.
    // The LFSR (x^9 + x^5 + 1) steps as a period starts, and its taps 0 and 8 are the
    // chips of the 75 and 85 MHz tones, high to invert.
    // The seed's taps are low, so the first 64 cycles after reset carry the plain table.
    localparam logic [8:0] CHIP_SEED = 9'h066;

    logic [8:0] chips;
    logic [8:0] next_chips;
    logic       period_end;

    assign period_end = phase75 == 6'd49;
    assign next_chips = period_end ? {chips[7:0], chips[8] ^ chips[4]} : chips;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) chips <= CHIP_SEED;
        else if (tone_en) chips <= next_chips;
        else chips <= CHIP_SEED;
    end

    // sequence
    // Steps 0 to 4 try bank bits 4 to 0, and steps 5 to LAST_STEP measure the fs/4 tone's
    // in-phase part at one code each; the step after the last waits for its decision. The
    // last step ends early, on its decision, once the sign has turned.
    state_t      state;
    logic [10:0] count;
    logic [10:0] last;
    logic [3:0]  step;
    logic        centre;
    logic        stop;

    // the fs/4 tone from the end of the last trial's window until done
    assign centre = step >= 4'd5;

    always_comb begin
        case (state)
            START: last = 11'(START_CYCLES - 1);
            SETTLE: last = 11'(SETTLE_CYCLES - 1);
            default: last = 11'(SEARCH_CYCLES - 1);
        endcase
    end

    // tone outputs
    // The chipped signs are registered from the next phase and chip, so that each output
    // comes straight from a flip-flop. In the last step both cells carry the fs/4 tone with
    // the 75 MHz tone's chip, from the edge on which the step begins, which starts a table
    // period.
    logic next_centre;

    assign next_centre = centre || (state == CORRELATE && count == last && step == 4'd4);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) tone <= 2'b00;
        else if (!tone_en) tone <= 2'b00;
        else if (next_centre) tone <= {2{next_quarter[1] ^ next_chips[0]}};
        else tone <= {next85[5] ^ next_chips[8], next75[5] ^ next_chips[0]};
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= START;
            count <= 11'd0;
            step <= 4'd0;
        end else if (stop) begin
            state <= FINISH;
        end else if (state != FINISH) begin
            if (count == last) begin
                count <= 11'd0;
                case (state)
                    START: state <= SETTLE;
                    SETTLE: state <= CORRELATE;
                    default: begin
                        if (step == 4'(LAST_STEP)) state <= FINISH;
                        else state <= SETTLE;
                        step <= step + 4'd1;
                    end
                endcase
            end else begin
                count <= count + 11'd1;
            end
        end
    end

    // correlation control
    // A sample is in the window while the state is CORRELATE. One cycle later its table
    // values are read, then its products are formed, then summed, and the cycle after that
    // the last carry reaches the top of each sum.
    logic sampled;
    logic sampled_centre;
    logic multiplied;
    logic summed;
    logic carried;
    logic clear_sums;
    logic load_squares;

    assign clear_sums = sampled && !multiplied;
    assign load_squares = carried && !summed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sampled <= 1'b0;
            sampled_centre <= 1'b0;
            multiplied <= 1'b0;
            summed <= 1'b0;
            carried <= 1'b0;
        end else begin
            sampled <= state == CORRELATE;
            sampled_centre <= centre;
            multiplied <= sampled;
            summed <= multiplied;
            carried <= summed;
        end
    end

    // serial control
    // After the sums are complete, each lane sends its magnitude out LSB first (counts 0 to
    // 16), squares it in a serial-parallel multiplier (counts 1 to 36, one product bit each),
    // the four squares are combined into P75 - P85 (counts 2 to 37), and that difference
    // is judged one bit a cycle (counts 3 to 38). The decision follows at count 39.
    logic [5:0] serial_count;
    logic       serial_active;
    logic       reading;
    logic       emitting;
    logic       differencing;
    logic       judging;
    logic       decide;

    assign reading = serial_active && serial_count < 6'd17;
    assign emitting = serial_active && serial_count >= 6'd1 && serial_count <= 6'd36;
    assign differencing = serial_active && serial_count >= 6'd2 && serial_count <= 6'd37;
    assign judging = serial_active && serial_count >= 6'd3 && serial_count <= 6'd38;
    assign decide = serial_active && serial_count == 6'd39;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            serial_count <= 6'd0;
            serial_active <= 1'b0;
        end else if (load_squares) begin
            serial_count <= 6'd0;
            serial_active <= 1'b1;
        end else if (serial_active) begin
            serial_count <= serial_count + 6'd1;
            if (decide) serial_active <= 1'b0;
        end
    end

    // correlators: sine and cosine at 75 MHz, sine and cosine at 85 MHz; in the last step
    // the first correlates with the fs/4 tone's own signs at the table's full magnitude and
    // the other three are held at zero
    logic [3:0] square_bit;
    logic [3:0] sum_sign;

    for (genvar lane = 0; lane < 4; lane++) begin : correlator
        logic [5:0]           phase;
        logic                 chip;
        logic                 used;
        logic [3:0]           reference;
        logic                 negative;
        logic [4:0]           magnitude;
        logic [7:0]           total;
        logic [5:0]           low;
        logic [1:0]           carry;
        logic [10:0]          high;
        logic [SUM_WIDTH-1:0] sum;
        logic                 sign;
        logic [SUM_WIDTH-1:0] ones;
        logic                 bit_out;
        logic                 increment;
        logic [SUM_WIDTH-1:0] partial_sum;
        logic [SUM_WIDTH-1:0] partial_carry;
        logic [SUM_WIDTH-1:0] column_sum;
        logic [SUM_WIDTH-1:0] column_carry;
        logic                 square_carry;

        // the cosine is read 16 entries on
        assign phase = (lane < 2 ? phase75 : phase85) + (lane % 2 == 1 ? 6'd16 : 6'd0);
        assign chip = lane < 2 ? chips[0] : chips[8];
        assign used = sampled && (lane == 0 || !sampled_centre);

        // table read, then the product in sign and magnitude
        // The output code is 2 y - 3, whose magnitude is 3 where both bits of y are equal.
        // Outside the window the product is zero, so the sum holds without an enable.
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                reference <= 4'd0;
                negative <= 1'b0;
                magnitude <= 5'd0;
            end else begin
                reference <= (lane == 0 && centre ? {quarter[1], 3'd7} : sine(phase))
                    ^ {chip, 3'b000};
                negative <= used && (reference[3] ^ ~y[1]);
                if (!used) magnitude <= 5'd0;
                else if (y[1] == y[0])
                    magnitude <= {1'b0, reference[2:0], 1'b0} + {2'b00, reference[2:0]};
                else magnitude <= {2'b00, reference[2:0]};
            end
        end

        // correlation sum
        // The low six bits take each product and pass their carry (-1, 0 or +1) to the
        // upper bits a cycle later, which keeps the adders short at the slow corner.
        assign total = {2'b00, low} + ({3'b000, magnitude} ^ {8{negative}}) + {7'd0, negative};
        assign sum = {high, low};

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                low <= 6'd0;
                carry <= 2'd0;
                high <= 11'd0;
            end else if (clear_sums) begin
                low <= 6'd0;
                carry <= 2'd0;
                high <= 11'd0;
            end else begin
                low <= total[5:0];
                carry <= total[7:6];
                high <= high + {{9{carry[1]}}, carry};
            end
        end

        // serial square
        // With s the sign and M = sum ^ s (the magnitude minus s), the square is
        // M |sum| + s |sum|. The magnitude |sum| = M + s leaves LSB first through a serial
        // incrementer into a serial-parallel multiplier by M, whose carry-save state keeps
        // every step to one full adder, and s |sum| is added to the product bit by bit.
        // The multiplier steps every cycle. Outside a square its multiplier bit is zero, and
        // the 19 zero bits that end each square flush its state to zero, so it needs no
        // enable and no clear.
        assign sign = sum[SUM_WIDTH-1];
        assign sum_sign[lane] = sign;
        assign ones = sum ^ {SUM_WIDTH{sign}};
        assign column_sum = partial_sum ^ partial_carry ^ (ones & {SUM_WIDTH{bit_out}});
        assign column_carry = (partial_sum & partial_carry)
            | ((partial_sum ^ partial_carry) & ones & {SUM_WIDTH{bit_out}});

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                partial_sum <= '0;
                partial_carry <= '0;
            end else begin
                partial_sum <= {1'b0, column_sum[SUM_WIDTH-1:1]};
                partial_carry <= column_carry;
            end
        end

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                bit_out <= 1'b0;
                increment <= 1'b0;
                square_carry <= 1'b0;
                square_bit[lane] <= 1'b0;
            end else if (load_squares) begin
                bit_out <= 1'b0;
                increment <= sign;
                square_carry <= 1'b0;
            end else begin
                if (reading) begin
                    bit_out <= ones[serial_count[4:0]] ^ increment;
                    increment <= ones[serial_count[4:0]] & increment;
                end else begin
                    bit_out <= 1'b0;
                end
                if (emitting)
                    {square_carry, square_bit[lane]} <= column_sum[0] + (sign & bit_out)
                        + square_carry;
            end
        end
    end

    // P75 - P85, one bit a cycle; in the last step only the first square is left, the square
    // of the fs/4 tone's in-phase sum
    // The two 85 MHz squares are subtracted as their complements plus two, carried in at
    // the start. Every serial word is 36 bits, wide enough for any sum or difference here.
    logic [2:0] difference_total;
    logic [1:0] difference_carry;
    logic       difference_bit;

    assign difference_total = {2'b00, square_bit[0]} + {2'b00, square_bit[1]}
        + {2'b00, ~square_bit[2]} + {2'b00, ~square_bit[3]} + {1'b0, difference_carry};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            difference_carry <= 2'd0;
            difference_bit <= 1'b0;
        end else if (load_squares) begin
            difference_carry <= 2'd2;
        end else if (differencing) begin
            difference_carry <= difference_total[2:1];
            difference_bit <= difference_total[0];
        end
    end

    // judging the difference
    // In the search only the sign of P75 - P85 and whether it is zero are kept. In the last
    // step each code's in-phase sum keeps its sign, and its square streams into a candidate
    // register while the square less the previous code's is formed serially; the new square
    // is the smaller exactly when that difference is negative.
    logic [2:0]  measured;
    logic [35:0] previous_square;
    logic [35:0] candidate;
    logic        difference_sign;
    logic        difference_nonzero;
    logic        in_phase_sign;
    logic        below_sign;
    logic        below_carry;
    logic        below_bit;

    assign measured = 3'(step - 4'd1);
    assign below_bit = difference_bit ^ ~previous_square[0] ^ below_carry;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            previous_square <= '0;
            candidate <= '0;
            difference_sign <= 1'b0;
            difference_nonzero <= 1'b0;
            in_phase_sign <= 1'b0;
            below_sign <= 1'b0;
            below_carry <= 1'b0;
        end else if (load_squares) begin
            difference_nonzero <= 1'b0;
            in_phase_sign <= sum_sign[0];
            below_carry <= 1'b1;
        end else if (judging) begin
            // the previous square turns round once while the new one is judged against it
            previous_square <= {previous_square[0], previous_square[35:1]};
            candidate <= {difference_bit, candidate[35:1]};
            difference_sign <= difference_bit;
            difference_nonzero <= difference_nonzero | difference_bit;
            below_sign <= below_bit;
            below_carry <= (difference_bit & ~previous_square[0])
                | ((difference_bit ^ ~previous_square[0]) & below_carry);
        end else if (decide) begin
            previous_square <= candidate;
        end
    end

    // search
    // The reset code 16 is already the first trial, so setting bit 4 changes nothing and the
    // first settling wait follows the start-up wait on the same code.
    // In the last step a negative in-phase sum means a pole above 80 MHz, so the walk goes to
    // higher codes (more capacitance); found is the last code measured before the current one.
    logic       above;
    logic       first;
    logic       upward;
    logic       turned;
    logic       smaller;
    logic       at_end;
    logic       walk_up;
    logic [4:0] trial_bit;
    logic [4:0] kept;
    logic [4:0] found;

    assign above = !difference_sign && difference_nonzero;
    assign first = step == 4'd6;
    assign walk_up = first ? in_phase_sign : upward;
    assign turned = !first && in_phase_sign != upward;
    assign smaller = below_sign;
    assign at_end = walk_up ? code == 5'd31 : code == 5'd0;
    assign stop = decide && centre && step != 4'd5
        && (turned || at_end || step == 4'(LAST_STEP + 1));
    assign trial_bit = 5'b10000 >> measured;
    assign kept = (above ? code : code & ~trial_bit) | (trial_bit >> 1);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code <= 5'd16;
            found <= 5'd16;
            upward <= 1'b0;
            tone_en <= 1'b1;
            mute <= 1'b1;
            done <= 1'b0;
        end else if (decide) begin
            if (!centre || step == 4'd5) begin
                code <= kept;
            end else begin
                if (first) upward <= in_phase_sign;
                if (stop) begin
                    // keep the current code unless the sign turned and the previous code's
                    // square is the smaller
                    if (turned && !smaller) code <= found;
                    tone_en <= 1'b0;
                    mute <= 1'b0;
                    done <= 1'b1;
                end else begin
                    code <= walk_up ? code + 5'd1 : code - 5'd1;
                end
                found <= code;
            end
        end
    end

endmodule
