// Chopping phases and channel select from the 400 kHz clock.
`timescale 1ns/1ps

module phase_gen (
    input  logic clk,
    input  logic rst_n,
    output logic ch1,
    output logic ch2,
    output logic sel
);

  // JOHNSON COUNTER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ch1 <= 1'b0;
      ch2 <= 1'b0;
    end else begin
      ch1 <= ~ch2;
      ch2 <= ch1;
    end
  end

  // CHANNEL SELECT
  // Register sel from ch1 ^ ch2 rather than toggling it, so it realigns whatever phase reset ends in.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) sel <= 1'b0;
    else        sel <= ch1 ^ ch2;
  end

endmodule
