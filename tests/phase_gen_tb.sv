`timescale 1ns/1ps

module phase_gen_tb;

  localparam real HALF_PERIOD = 1250.0;
  localparam int EDGES = 48;
  localparam int CASES = 8;

  logic clk = 1'b0;
  logic rst_n;  // starts at x so the first assertion is a negedge
  logic ch1, ch2, on1, off2, short1, short2;

  logic [7:0] ch1_table = 8'b11110000;
  logic [7:0] ch2_table = 8'b00111100;
  logic [7:0] on1_table = 8'b01100110;
  logic [7:0] off2_table = 8'b01100110;
  logic [7:0] short1_table = 8'b00010001;
  logic [7:0] short2_table = 8'b01000100;

  int passed = 0;
  int failures = 0;
  int unknown_outputs = 0;

  real release_offset [CASES] = '{1.0, 1249.0, 1251.0, 2499.0, 625.0, 1875.0, 0.001, 1250.001};

  logic sample_ch1 [EDGES];
  logic sample_ch2 [EDGES];
  logic sample_on1 [EDGES];
  logic sample_off2 [EDGES];
  logic sample_short1 [EDGES];
  logic sample_short2 [EDGES];
  logic sample_rose [EDGES];

  phase_gen dut (
      .clk(clk), .rst_n(rst_n), .ch1(ch1), .ch2(ch2), .on1(on1), .off2(off2), .short1(short1), .short2(short2)
  );

  always #(HALF_PERIOD) clk = ~clk;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic check_known(input string what);
    if ((^{ch1, ch2, on1, off2, short1, short2}) === 1'bx) begin
      unknown_outputs++;
      $display("FAIL unknown outputs %s at %0t: %b%b%b%b%b%b", what, $time, ch1, ch2, on1, off2, short1, short2);
    end
  endtask

  // ONE RESET RELEASE
  // Offsets count from a rising edge, 1 ns either side of each edge and mid-phase; slot 0 is the first rising edge that sets ch1.
  task automatic run_case(input real offset);
    int first;
    int first_fall;
    int slot;
    bit previous_ch1;

    rst_n = 1'b0;
    @(posedge clk);
    #(HALF_PERIOD / 2.0);
    check_known("in reset");
    check({ch1, ch2, on1, off2, short1, short2} == 6'b000110, "reset state: neither channel on");
    @(posedge clk);
    #(offset) rst_n = 1'b1;

    for (int i = 0; i < EDGES; i++) begin
      @(clk);
      #100;
      check_known("after release");
      sample_ch1[i] = ch1;
      sample_ch2[i] = ch2;
      sample_on1[i] = on1;
      sample_off2[i] = off2;
      sample_short1[i] = short1;
      sample_short2[i] = short2;
      sample_rose[i] = clk;
    end

    first = -1;
    previous_ch1 = 1'b0;
    for (int i = 0; i < EDGES && first < 0; i++) begin
      if (sample_rose[i] && sample_ch1[i] && !previous_ch1) first = i;
      previous_ch1 = sample_ch1[i];
    end
    check(first >= 0 && first <= 8, $sformatf("slot 0 found, offset %0.1f", offset));
    if (first < 0) return;

    // Both selects stay low, holding the integrator, until the first falling edge after the release.
    first_fall = EDGES;
    for (int i = EDGES - 1; i >= 0; i--) if (!sample_rose[i]) first_fall = i;
    for (int i = 0; i < first_fall; i++)
      check(!sample_on1[i] && sample_off2[i], $sformatf("integrator held after release, offset %0.1f", offset));

    for (int i = first; i < EDGES; i++) begin
      slot = (i - first) % 8;
      check(sample_ch1[i] == ch1_table[7 - slot], $sformatf("ch1 slot %0d offset %0.1f", slot, offset));
      check(sample_ch2[i] == ch2_table[7 - slot], $sformatf("ch2 slot %0d offset %0.1f", slot, offset));
      if (i >= first_fall) begin
        check(sample_on1[i] == on1_table[7 - slot], $sformatf("on1 slot %0d offset %0.1f", slot, offset));
        check(sample_off2[i] == off2_table[7 - slot], $sformatf("off2 slot %0d offset %0.1f", slot, offset));
      end
      check(sample_short1[i] == short1_table[7 - slot], $sformatf("short1 slot %0d offset %0.1f", slot, offset));
      check(sample_short2[i] == short2_table[7 - slot], $sformatf("short2 slot %0d offset %0.1f", slot, offset));
      if (!sample_rose[i])
        check(sample_on1[i] == (sample_ch1[i] ^ sample_ch2[i]), $sformatf("on1 == ch1 ^ ch2 offset %0.1f", offset));
    end
  endtask

  initial begin
    for (int c = 0; c < CASES; c++) begin
      run_case(release_offset[c]);
    end

    $display("phase_gen: %0d passed, %0d failed", passed, failures + unknown_outputs);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
