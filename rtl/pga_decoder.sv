// ------------------------------------------------------------------------------
// rtl/pga_decoder.sv    gain decoder, attenuator and offset-loop lines
// ------------------------------------------------------------------------------

// Keep the ports scalar and in this order, because the generated SPICE
// subcircuit takes its pin order from the declaration.
module pga_decoder (
  input  logic code0,   // LSB
  input  logic code1,
  input  logic code2,
  input  logic code3,   // MSB
  input  logic att,     // high: the input attenuator's 12 dB loss is in
  input  logic dcoc,    // high: the offset-cancellation loop runs
  output logic t1,
  output logic t2,
  output logic t3,
  output logic t4,
  output logic t5,
  output logic t6,
  output logic t7,
  output logic t8,
  output logic t9,
  output logic t10,
  output logic t11,
  output logic t12,
  output logic t13,
  output logic t14,
  output logic t15,
  output logic att_shunt_n,    // pmos shunt switch, low (on) with att high
  output logic att_bypass_n,   // pmos bypass switches, low (on) with att low
  output logic dcoc_on,        // loop switches, high with dcoc high
  output logic dcoc_off        // integrator reset and bias clamp, high with dcoc low
);

  logic [3:0]  code;
  logic [15:1] therm;

  assign code = {code3, code2, code1, code0};

  // Tap k high when code >= k
  for (genvar k = 1; k <= 15; k++) begin : g_therm
    assign therm[k] = ({1'b0, code} >= 5'(k));
  end

  assign {t15, t14, t13, t12, t11, t10, t9, t8, t7, t6, t5, t4, t3, t2, t1} = therm;

  // The attenuator's switches are pmos devices at the stage-1 gate level, on
  // when their gate line is low. Shunt and bypass are never on together.
  assign att_shunt_n  = ~att;
  assign att_bypass_n = att;

  // Offset-loop enable, both polarities
  assign dcoc_on  = dcoc;
  assign dcoc_off = ~dcoc;

endmodule
