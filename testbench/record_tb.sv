// Model alone at a fixed bank code: an input tone, optional start with mute and tones on, codes to a file
`timescale 1ps/1fs

module record_tb;

  localparam real FIRST_EDGE_PS = 1000.0;

  logic clk = 0;
  real vin;
  logic [4:0] code;
  logic [1:0] tone = 2'b00;
  logic tone_en = 0, mute = 0;
  logic [2:0] dout;

  int bank_code = -1, release_cycle = 0, from = 0, points = 0;
  string out_path;
  int out;
  int cycle = 0;
  real half_ps;

  dibra_model dut (.clk(clk), .vin(vin), .code(code), .tone(tone), .tone_en(tone_en), .mute(mute), .dout(dout));
  stimulus source (.clk(clk), .vin(vin));

  initial begin
    if (!$value$plusargs("code=%d", bank_code) || bank_code < 0 || bank_code > 31)
      $fatal(1, "record_tb: +code=0..31 needed");
    if (!$value$plusargs("points=%d", points) || points <= 0) $fatal(1, "record_tb: +points=N needed");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "record_tb: +out=PATH needed");
    void'($value$plusargs("from=%d", from));
    void'($value$plusargs("release=%d", release_cycle));
    code = bank_code[4:0];
    mute = (release_cycle > 0);
    tone_en = (release_cycle > 0);
    tone = {tone_sign(0, 17), tone_sign(0, 15)};
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "record_tb: cannot write %s", out_path);
    half_ps = dibra_params::value("period_s") * 1e12 / 2.0;
    #(FIRST_EDGE_PS);
    forever begin
      clk = 1;
      #(half_ps);
      clk = 0;
      #(half_ps);
    end
  end

  // tone bits as the logic drives them: the sign of sin(2 pi (m + 0.5)/64) at m = 15 n and
  // 17 n mod 64, 1 for the negative half, and 0 once the tones are released
  function automatic logic tone_sign(input int cycle_number, input int step);
    return cycle_number <= release_cycle && ((step * cycle_number) % 64) >= 32;
  endfunction

  // Mute and tones from the start until release, each edge n driving the levels of cycle n
  // as the logic's registers do. The code read at edge n is the decision of edge n - 1.
  always @(posedge clk) begin
    if (cycle > from && cycle <= from + points)
      $fdisplay(out, "%0d", 2 * ($countones(dout)) - 3);
    if (cycle == from + points) begin
      $fclose(out);
      $finish;
    end
    mute <= (cycle < release_cycle);
    tone_en <= (cycle < release_cycle);
    tone <= {tone_sign(cycle, 17), tone_sign(cycle, 15)};
    cycle <= cycle + 1;
  end

endmodule
