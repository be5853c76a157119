// Chopping phases and channel select from the 400 kHz clock.
`timescale 1ns/1ps

module phase_gen (
    input  logic clk,
    input  logic rst_n,
    output logic ch1,
    output logic ch2,
    output logic sel,
    output logic short1,
    output logic short2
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

  // SHORT PHASES
  // A short rises at a falling edge and falls at a rising one, so it is decoded rather than registered.
  // Only one input of each decode changes at any edge, so the decodes cannot glitch.
  assign short1 = ~sel & (ch1 == ch2);
  assign short2 = sel & (ch1 != ch2);

endmodule
