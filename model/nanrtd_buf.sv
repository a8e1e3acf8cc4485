// Class-AB unity-gain buffer
// OUT = INP + VOS + GAIN_ERROR (INP - V_BUFFER) - DROOP exp(-(INP - V_BUFFER) / V_DROOP)
//       - ROUT LOAD + PSR_DC (AVDD - VDD0)
//       + (PSR_STEP1 S(PSR_TAU1) + PSR_STEP2 S(PSR_TAU2) + PSR_CURVE S(PSR_TAU2)^2
//          + PSR_CURVE1 S(PSR_TAU1)^2) AVDD
// The droop is the input pair nearing triode at low inputs (fast and hot most); below V_LOW, the
// lowest input of its fit, it is held. S(tau) = s tau / (1 + s tau) (nanrtd_section): the supply
// coupling rises by up to 40 dB a decade towards 1 MHz as the loop gain falls. OUT stays between
// the rails, and is at AGND while the reference gives no bias.

`timescale 1ns / 1ps

module nanrtd_buf #(
    parameter real VOS        = 0.0,     // V
    parameter real GAIN_ERROR = 0.0,
    parameter real DROOP      = 0.0,     // V
    parameter real V_DROOP    = 0.1,     // V
    parameter real V_LOW      = 0.25,    // V
    parameter real V_BUFFER   = 0.38,    // V
    parameter real ROUT       = 0.0,     // Ohm
    parameter real PSR_DC     = 0.0,     // V/V
    parameter real PSR_STEP1  = 0.0,     // V/V
    parameter real PSR_TAU1   = 1.0e-6,  // s
    parameter real PSR_STEP2  = 0.0,     // V/V
    parameter real PSR_TAU2   = 1.0e-7,  // s
    parameter real PSR_CURVE  = 0.0,     // V/V
    parameter real PSR_CURVE1 = 0.0,     // V/V
    parameter real VDD0       = 1.8      // V
) (
    input  wire [63:0] AVDD,  // V above AGND
    input  wire [63:0] IB,    // bias from the reference, A
    input  wire [63:0] INP,   // V
    input  wire [63:0] LOAD,  // current drawn from OUT, A
    output wire [63:0] OUT    // V
);
  wire [63:0] rise1, rise2, rise3, rise4;

  nanrtd_section #(.TAU(PSR_TAU1), .START(VDD0)) section1 (.X(AVDD), .RISE(rise1));
  nanrtd_section #(.TAU(PSR_TAU2), .START(VDD0)) section2 (.X(AVDD), .RISE(rise2));
  nanrtd_section #(.TAU(PSR_TAU2)) section3 (.X(rise2), .RISE(rise3));
  nanrtd_section #(.TAU(PSR_TAU1)) section4 (.X(rise1), .RISE(rise4));

  function automatic real level(input real supply, input real rising1, input real rising2, input real rising3, input real rising4,
                                input real bias, input real input_level, input real load);
    level = input_level + VOS + GAIN_ERROR * (input_level - V_BUFFER)
          - DROOP * $exp(-((input_level > V_LOW ? input_level : V_LOW) - V_BUFFER) / V_DROOP)
          - ROUT * load + PSR_DC * (supply - VDD0) + PSR_STEP1 * rising1 + PSR_STEP2 * rising2
          + PSR_CURVE * rising3 + PSR_CURVE1 * rising4;
    if (bias <= 0.0) level = 0.0;
    else if (level < 0.0) level = 0.0;
    else if (level > supply) level = supply;
  endfunction

  assign OUT = $realtobits(level($bitstoreal(AVDD), $bitstoreal(rise1), $bitstoreal(rise2),
                                 $bitstoreal(rise3), $bitstoreal(rise4),
                                 $bitstoreal(IB), $bitstoreal(INP), $bitstoreal(LOAD)));
endmodule
