// Input transconductor: large-signal transfer into node 1, attenuated while muted
`timescale 1ps/1fs

module transconductor (
  input  bit   drive,
  input  real  vin,
  input  logic mute,
  output real  i_out
);

  real gm, muted_gain;
  real residual;

  transfer_residual #(.NAME("gm_in_transfer")) large_signal (.v(vin), .i(residual));

  initial begin
    gm = dibra_params::value("gm_in_s");
    muted_gain = 10.0 ** (-dibra_params::value("mute_rejection_db") / 20.0);
    i_out = 0.0;
  end

  // vin is read at the start of each step and held over it
  always @(drive) begin
    if ($isunknown(mute)) $fatal(1, "transconductor: mute unknown while stepping");
    i_out = (gm * vin + residual) * (mute ? muted_gain : 1.0);
  end

endmodule
