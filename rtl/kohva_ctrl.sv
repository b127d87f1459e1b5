// Kohva control logic: synchronises en and range_slow to the pump clock.
module kohva_ctrl (
    input  logic clk,
    input  logic en,
    input  logic range_slow,
    output logic run,
    output logic fast,
    output logic long_dead
);

  // SYNCHRONISERS
  // en low clears every flop at once, so the pump stops without a clock.
  logic [1:0] en_sync;
  logic [1:0] range_sync;

  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      en_sync    <= 2'b00;
      range_sync <= 2'b00;
    end else begin
      en_sync    <= {en_sync[0], 1'b1};
      range_sync <= {range_sync[0], range_slow};
    end
  end

  // OUTPUTS
  assign run       = en_sync[1];
  assign fast      = !range_sync[1];
  assign long_dead = range_sync[1];

endmodule
