// Reset test of the calibration logic: no output bit may be unknown once reset is released
`timescale 1ns / 1ps

module rtl_reset_tb;

    localparam int RESET_CYCLES = 8;
    localparam int CHECK_CYCLES = 32;
    localparam int OUTPUT_BITS = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [2:0] dout = 3'b000;
    logic [4:0] code;
    logic [1:0] tone;
    logic       tone_en;
    logic       mute;
    logic       done;
    logic [1:0] y;

    calibration dut (
        .clk(clk),
        .rst_n(rst_n),
        .dout(dout),
        .code(code),
        .tone(tone),
        .tone_en(tone_en),
        .mute(mute),
        .done(done),
        .y(y)
    );

    always #1.5625 clk = ~clk;

    // thermometer codes, changed after each falling edge as the quantizer does
    logic [2:0] levels[4] = '{3'b000, 3'b001, 3'b011, 3'b111};
    int         level = 0;

    always @(negedge clk) begin
        #0.5;
        level = (level + 1) % 4;
        dout = levels[level];
    end

    // every output bit, sampled just before each rising edge
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;

    assign outputs = {code, tone, tone_en, mute, done, y};

    initial begin
        repeat (RESET_CYCLES) @(posedge clk);
        #1.0 rst_n = 1'b1;

        repeat (CHECK_CYCLES) begin
            @(posedge clk);
            #3.0;
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        end

        $display("code %b tone %b tone_en %b mute %b done %b y %b", code, tone, tone_en, mute, done, y);
        $display("rtl_reset summary: %0d unknown of %0d output bits over %0d cycles",
                 $countones(unknown), OUTPUT_BITS, CHECK_CYCLES);
        $finish;
    end

endmodule
