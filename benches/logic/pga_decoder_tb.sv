// ------------------------------------------------------------------------------
// benches/logic/pga_decoder_tb.sv    self-checking bench of the gain decoder
// ------------------------------------------------------------------------------

`timescale 1ns/10ps

module pga_decoder_tb;

  localparam int  CODES  = 16;
  localparam int  TAPS   = 15;
  localparam time SETTLE = 3ns;
  localparam time IDLE   = 10ns;

  // Reference model
  function automatic logic [TAPS:1] expected(input int code);
    logic [TAPS:1] ones;
    ones = '1;
    return ones >> (TAPS - code);
  endfunction

  // ------------------------------------------------------------------------------
  // Code changes
  // ------------------------------------------------------------------------------

  logic [3:0]    code;
  logic [TAPS:1] taps;

  pga_decoder dut (
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]),
    .t1(taps[1]),   .t2(taps[2]),   .t3(taps[3]),   .t4(taps[4]),   .t5(taps[5]),
    .t6(taps[6]),   .t7(taps[7]),   .t8(taps[8]),   .t9(taps[9]),   .t10(taps[10]),
    .t11(taps[11]), .t12(taps[12]), .t13(taps[13]), .t14(taps[14]), .t15(taps[15])
  );

  int vectors  = 0;
  int failures = 0;
  int previous = -1;

  task automatic check(input logic [TAPS:1] seen, input int now, input string after);
    vectors++;
    if (seen !== expected(now)) begin
      failures++;
      $display("mismatch: code %0d after %s gives %b, expected %b", now, after, seen, expected(now));
    end
  endtask

  task automatic apply(input int next);
    string after;
    after = "power-up";
    if (previous >= 0)
      after = $sformatf("code %0d", previous);
    code = next[3:0];
    #SETTLE;
    check(taps, next, after);
    previous = next;
  endtask

  // ------------------------------------------------------------------------------
  // Power-up, one fresh decoder for each code
  // ------------------------------------------------------------------------------

  // Inputs and taps of the copies
  logic [3:0]    start [CODES];
  logic [TAPS:1] start_taps [CODES];

  for (genvar c = 0; c < CODES; c++) begin : g_start
    pga_decoder copy (
      .code0(start[c][0]), .code1(start[c][1]), .code2(start[c][2]), .code3(start[c][3]),
      .t1(start_taps[c][1]),   .t2(start_taps[c][2]),   .t3(start_taps[c][3]),
      .t4(start_taps[c][4]),   .t5(start_taps[c][5]),   .t6(start_taps[c][6]),
      .t7(start_taps[c][7]),   .t8(start_taps[c][8]),   .t9(start_taps[c][9]),
      .t10(start_taps[c][10]), .t11(start_taps[c][11]), .t12(start_taps[c][12]),
      .t13(start_taps[c][13]), .t14(start_taps[c][14]), .t15(start_taps[c][15])
    );
  end

  int reset_bits      = 0;
  int unknown_outputs = 0;

  task automatic check_start();
    for (int c = 0; c < CODES; c++) begin
      for (int k = 1; k <= TAPS; k++) begin
        reset_bits++;
        if (start_taps[c][k] === 1'bx || start_taps[c][k] === 1'bz) begin
          unknown_outputs++;
          $display("unknown: t%0d is %b after power-up with code %0d", k, start_taps[c][k], c);
        end
      end
      check(start_taps[c], c, "power-up");
    end
  endtask

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------

  initial begin
    #IDLE;

    // Release the power-up copies
    for (int c = 0; c < CODES; c++)
      start[c] = c[3:0];
    #SETTLE;
    check_start();

    // Every code in turn
    for (int c = 0; c < CODES; c++)
      apply(c);

    // Every ordered change
    for (int from = 0; from < CODES; from++)
      for (int to = 0; to < CODES; to++)
        if (to != from) begin
          apply(from);
          apply(to);
        end

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $display("reset_bits = %0d", reset_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
