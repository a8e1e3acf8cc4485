// PMOS mirror, two matched outputs of 16 base units plus a binary trim
// I = IPTAT UNIT (16 + RANGE0 W0 + RANGE1 W1 + RANGE2 W2 + RANGE3 W3)
//       (1 + LAMBDA (V - V_MIRROR)) (1 + PSR_DC (AVDD - VDD0) + coupling)
// coupling = (PSR_STEP1 S(PSR_TAU1) + PSR_STEP2 S(PSR_TAU2) + PSR_CURVE S(PSR_TAU2)^2) AVDD, the
// supply's coupling through VBP and VBC as it rises above its DC value towards 1 MHz, with
// S(tau) = s tau / (1 + s tau) (nanrtd_section).

`timescale 1ns / 1ps

module nanrtd_mirror (
    input  wire [63:0] AVDD,   // V above AGND
    input  wire [63:0] IPTAT,  // reference core current, A
    input  logic       RANGE3,
    input  logic       RANGE2,
    input  logic       RANGE1,
    input  logic       RANGE0,
    input  wire [63:0] VS,     // strip output's voltage, V
    input  wire [63:0] VR,     // reference output's voltage, V
    output wire [63:0] IS,     // strip output's current, A
    output wire [63:0] IR      // reference output's current, A
);
  import nanrtd_params::*;

  wire [63:0] rise1_s, rise2_s, curve_s, rise1_r, rise2_r, curve_r;

  // SUPPLY SECTIONS
  nanrtd_section #(.TAU(MIRROR_PSR_TAU1_S), .START(VDD0)) section1_s (.X(AVDD), .RISE(rise1_s));
  nanrtd_section #(.TAU(MIRROR_PSR_TAU2_S), .START(VDD0)) section2_s (.X(AVDD), .RISE(rise2_s));
  nanrtd_section #(.TAU(MIRROR_PSR_TAU2_S)) section3_s (.X(rise2_s), .RISE(curve_s));
  nanrtd_section #(.TAU(MIRROR_PSR_TAU1_R), .START(VDD0)) section1_r (.X(AVDD), .RISE(rise1_r));
  nanrtd_section #(.TAU(MIRROR_PSR_TAU2_R), .START(VDD0)) section2_r (.X(AVDD), .RISE(rise2_r));
  nanrtd_section #(.TAU(MIRROR_PSR_TAU2_R)) section3_r (.X(rise2_r), .RISE(curve_r));

  // Each output takes up a new voltage only once it has moved by more than 1 uV: the loop through
  // its load then ends after one pass, where a rounded reading can toggle for ever about a step.
  // A reading beyond 10 V (a load not yet evaluated at time 0) is not taken up.
  real held_s = V_MIRROR, held_r = V_MIRROR;

  function automatic bit moved(input real level, input real held);
    moved = level > held + 1e-6 && level < 10.0 || level < held - 1e-6 && level > -10.0;
  endfunction

  always @(VS) if (moved($bitstoreal(VS), held_s)) held_s = $bitstoreal(VS);
  always @(VR) if (moved($bitstoreal(VR), held_r)) held_r = $bitstoreal(VR);

  function automatic real supply_term(input real supply, input real dc, input real step1, input real rise1,
                                      input real step2, input real rise2, input real curve, input real rise3);
    supply_term = 1.0 + dc * (supply - VDD0) + step1 * rise1 + step2 * rise2 + curve * rise3;
  endfunction

  assign IS = $realtobits($bitstoreal(IPTAT) * UNIT_S
                          * (16.0 + RANGE0 * W0_S + RANGE1 * W1_S + RANGE2 * W2_S + RANGE3 * W3_S)
                          * (1.0 + LAMBDA_S * (held_s - V_MIRROR))
                          * supply_term($bitstoreal(AVDD), MIRROR_PSR_DC_S,
                                        MIRROR_PSR_STEP1_S, $bitstoreal(rise1_s),
                                        MIRROR_PSR_STEP2_S, $bitstoreal(rise2_s),
                                        MIRROR_PSR_CURVE_S, $bitstoreal(curve_s)));
  assign IR = $realtobits($bitstoreal(IPTAT) * UNIT_R
                          * (16.0 + RANGE0 * W0_R + RANGE1 * W1_R + RANGE2 * W2_R + RANGE3 * W3_R)
                          * (1.0 + LAMBDA_R * (held_r - V_MIRROR))
                          * supply_term($bitstoreal(AVDD), MIRROR_PSR_DC_R,
                                        MIRROR_PSR_STEP1_R, $bitstoreal(rise1_r),
                                        MIRROR_PSR_STEP2_R, $bitstoreal(rise2_r),
                                        MIRROR_PSR_CURVE_R, $bitstoreal(curve_r)));
endmodule
