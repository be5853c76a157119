// Chopping phases and channel select from the 400 kHz clock.
`timescale 1ns/1ps

module phase_gen (
    input  logic clk,
    input  logic rst_n,
    output logic ch1,
    output logic ch2,
    output logic on1,
    output logic off2,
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
  // Register the select from ch1 ^ ch2 rather than toggling it, so it realigns whatever phase reset ends in.
  // on1 selects channel 1 and off2 deselects channel 2. Both registers take the same value on the same edge,
  // so the two level shifters switch alike at a handover; in reset on1 is low and off2 high, so neither
  // channel drives the integrator and it holds its correction.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      on1  <= 1'b0;
      off2 <= 1'b1;
    end else begin
      on1  <= ch1 ^ ch2;
      off2 <= ch1 ^ ch2;
    end
  end

  // SHORT PHASES
  // A short rises at a falling edge and falls at a rising one, so it is decoded rather than registered.
  // Only one input of each decode changes at any edge, so the decodes cannot glitch.
  assign short1 = ~on1 & (ch1 == ch2);
  assign short2 = on1 & (ch1 != ch2);

endmodule
