// res_high_po cell of three segments (the strip, RREF and the reference's R1)
// R = R_HEADS + R_BODY30 (1 + TC1 (T - 30) + TC2 (T - 30)^2); the heads have no temperature
// coefficient.

`timescale 1ns / 1ps

module nanrtd_rsense (
    input  wire [63:0] I,     // current from P to M, A
    input  wire [63:0] TEMP,  // body temperature, C
    output wire [63:0] V      // P above M, V
);
  import nanrtd_params::*;

  function automatic real resistance(input real temp);
    resistance = R_HEADS + R_BODY30 * (1.0 + TC1 * (temp - 30.0) + TC2 * (temp - 30.0) * (temp - 30.0));
  endfunction

  assign V = $realtobits($bitstoreal(I) * resistance($bitstoreal(TEMP)));
endmodule
