// Large-signal residual of a transfer: the table minus its small-signal slope
`timescale 1ps/1fs

module transfer_residual #(
  parameter string NAME = "ota1_transfer"
) (
  input  real v,
  output real i
);

  // The table is resampled at 1 mV, which keeps every knot of a 50 mV grid exact.
  localparam real SPAN = 0.5;
  localparam real GRID = 1e-3;
  localparam int POINTS = 1001;

  real table_residual[POINTS];
  real slope;
  bit ready = 0;

  initial begin
    slope = dibra_params::slope(NAME);
    for (int k = 0; k < POINTS; k++)
      table_residual[k] = dibra_params::transfer(NAME, -SPAN + k * GRID) - slope * (-SPAN + k * GRID);
    ready = 1;
    i = 0.0;
  end

  real position, fraction;
  int k;

  // Beyond the sweep the transfer holds its end current.
  always @(v or ready) begin
    if (!ready) begin
      i = 0.0;
    end else if (v <= -SPAN || v >= SPAN) begin
      i = dibra_params::transfer(NAME, v) - slope * v;
    end else begin
      position = (v + SPAN) / GRID;
      k = int'($floor(position));
      fraction = position - k;
      if (k >= POINTS - 1) begin
        k = POINTS - 2;
        fraction = 1.0;
      end
      i = table_residual[k] + fraction * (table_residual[k + 1] - table_residual[k]);
    end
  end

endmodule
