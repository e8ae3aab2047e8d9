// ------------------------------------------------------------------------------
// benches/logic/pga_decoder_tb.sv    self-checking bench of the gain decoder
// ------------------------------------------------------------------------------

`timescale 1ns/10ps

module pga_decoder_tb;

  localparam int  CODES    = 16;
  localparam int  STATES   = 4 * CODES;
  localparam int  TAPS     = 15;
  localparam int  SHUNT    = TAPS + 1;
  localparam int  BYPASS   = TAPS + 2;
  localparam int  LOOP_ON  = TAPS + 3;
  localparam int  LOOP_OFF = TAPS + 4;
  localparam int  OUTPUTS  = LOOP_OFF;
  localparam time SETTLE   = 3ns;
  localparam time IDLE     = 10ns;

  // A state is {dcoc, att, code}, so the attenuator is in for states 16 to
  // 31 and 48 to 63, and the loop runs from state 32 on.
  function automatic int code_of(input int state);
    return state % CODES;
  endfunction

  function automatic logic att_of(input int state);
    return logic'((state / CODES) % 2);
  endfunction

  function automatic logic dcoc_of(input int state);
    return logic'(state / (2 * CODES));
  endfunction

  function automatic string describe(input int state);
    return $sformatf("code %0d att %0d dcoc %0d", code_of(state), att_of(state), dcoc_of(state));
  endfunction

  // Reference model, outputs as {dcoc_off, dcoc_on, att_bypass_n, att_shunt_n, t15 .. t1}
  function automatic logic [OUTPUTS:1] expected(input int state);
    logic [TAPS:1] ones;
    ones = '1;
    return {~dcoc_of(state), dcoc_of(state), att_of(state), ~att_of(state),
            ones >> (TAPS - code_of(state))};
  endfunction

  function automatic string show(input logic [OUTPUTS:1] lines);
    return $sformatf("taps %b shunt_n %b bypass_n %b dcoc_on %b dcoc_off %b", lines[TAPS:1],
                     lines[SHUNT], lines[BYPASS], lines[LOOP_ON], lines[LOOP_OFF]);
  endfunction

  function automatic string output_name(input int k);
    case (k)
      SHUNT:    return "att_shunt_n";
      BYPASS:   return "att_bypass_n";
      LOOP_ON:  return "dcoc_on";
      LOOP_OFF: return "dcoc_off";
      default:  return $sformatf("t%0d", k);
    endcase
  endfunction

  // ------------------------------------------------------------------------------
  // State changes
  // ------------------------------------------------------------------------------

  logic [3:0]       code;
  logic             att;
  logic             dcoc;
  logic [OUTPUTS:1] outputs;

  pga_decoder dut (
    .code0(code[0]), .code1(code[1]), .code2(code[2]), .code3(code[3]), .att(att), .dcoc(dcoc),
    .t1(outputs[1]),   .t2(outputs[2]),   .t3(outputs[3]),   .t4(outputs[4]),
    .t5(outputs[5]),   .t6(outputs[6]),   .t7(outputs[7]),   .t8(outputs[8]),
    .t9(outputs[9]),   .t10(outputs[10]), .t11(outputs[11]), .t12(outputs[12]),
    .t13(outputs[13]), .t14(outputs[14]), .t15(outputs[15]),
    .att_shunt_n(outputs[SHUNT]), .att_bypass_n(outputs[BYPASS]),
    .dcoc_on(outputs[LOOP_ON]),   .dcoc_off(outputs[LOOP_OFF])
  );

  int vectors  = 0;
  int failures = 0;
  int previous = -1;

  // Both attenuator lines low and equal loop lines are checked apart from
  // the reference model, so that an error in the model cannot hide them.
  task automatic check(input logic [OUTPUTS:1] seen, input int now, input string after);
    vectors++;
    if (seen !== expected(now)) begin
      failures++;
      $display("mismatch: %s after %s gives %s, expected %s",
               describe(now), after, show(seen), show(expected(now)));
    end
    if (seen[SHUNT] === 1'b0 && seen[BYPASS] === 1'b0) begin
      failures++;
      $display("mismatch: %s after %s drives both attenuator lines low", describe(now), after);
    end
    if (seen[LOOP_ON] === seen[LOOP_OFF] && !$isunknown(seen[LOOP_ON])) begin
      failures++;
      $display("mismatch: %s after %s drives both loop lines %b", describe(now), after,
               seen[LOOP_ON]);
    end
  endtask

  task automatic apply(input int next);
    string after;
    after = "power-up";
    if (previous >= 0)
      after = describe(previous);
    code = 4'(code_of(next));
    att  = att_of(next);
    dcoc = dcoc_of(next);
    #SETTLE;
    check(outputs, next, after);
    previous = next;
  endtask

  // ------------------------------------------------------------------------------
  // Power-up, one fresh decoder for each state
  // ------------------------------------------------------------------------------

  // Inputs and outputs of the copies
  logic [5:0]       start [STATES];
  logic [OUTPUTS:1] start_outputs [STATES];

  for (genvar s = 0; s < STATES; s++) begin : g_start
    pga_decoder copy (
      .code0(start[s][0]), .code1(start[s][1]), .code2(start[s][2]), .code3(start[s][3]),
      .att(start[s][4]), .dcoc(start[s][5]),
      .t1(start_outputs[s][1]),   .t2(start_outputs[s][2]),   .t3(start_outputs[s][3]),
      .t4(start_outputs[s][4]),   .t5(start_outputs[s][5]),   .t6(start_outputs[s][6]),
      .t7(start_outputs[s][7]),   .t8(start_outputs[s][8]),   .t9(start_outputs[s][9]),
      .t10(start_outputs[s][10]), .t11(start_outputs[s][11]), .t12(start_outputs[s][12]),
      .t13(start_outputs[s][13]), .t14(start_outputs[s][14]), .t15(start_outputs[s][15]),
      .att_shunt_n(start_outputs[s][SHUNT]), .att_bypass_n(start_outputs[s][BYPASS]),
      .dcoc_on(start_outputs[s][LOOP_ON]),   .dcoc_off(start_outputs[s][LOOP_OFF])
    );
  end

  int reset_bits      = 0;
  int unknown_outputs = 0;

  task automatic check_start();
    for (int s = 0; s < STATES; s++) begin
      for (int k = 1; k <= OUTPUTS; k++) begin
        reset_bits++;
        if (start_outputs[s][k] === 1'bx || start_outputs[s][k] === 1'bz) begin
          unknown_outputs++;
          $display("unknown: %s is %b after power-up with %s", output_name(k),
                   start_outputs[s][k], describe(s));
        end
      end
      check(start_outputs[s], s, "power-up");
    end
  endtask

  // ------------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------------

  initial begin
    #IDLE;

    // Release the power-up copies
    for (int s = 0; s < STATES; s++)
      start[s] = s[5:0];
    #SETTLE;
    check_start();

    // Every state in turn
    for (int s = 0; s < STATES; s++)
      apply(s);

    // Every ordered change, so code, att and dcoc each step up and down
    for (int from = 0; from < STATES; from++)
      for (int to = 0; to < STATES; to++)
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
