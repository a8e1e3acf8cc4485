// nanrtd, real-number model of the channel: reference, mirror, RREF and two buffers
// Analog ports carry reals as 64-bit bits ($realtobits). STRIP_F is the current forced into the
// strip and STRIP_S the voltage sensed back from it; voltages are taken from AGND.

`timescale 1ns / 1ps

module nanrtd (
    input  wire [63:0] AVDD,     // V
    input  wire [63:0] AGND,     // V
    input  logic       RANGE3,
    input  logic       RANGE2,
    input  logic       RANGE1,
    input  logic       RANGE0,
    output wire [63:0] STRIP_F,  // A
    input  wire [63:0] STRIP_S,  // V
    output wire [63:0] OUT_S,    // V
    output wire [63:0] OUT_R,    // V
    input  wire [63:0] OGND_S,   // V, the buffers' output stages' returns, joined to AGND; the
    input  wire [63:0] OGND_R    // model's buffers drive no DC load and return nothing here
);
  import nanrtd_params::*;

  wire [63:0] supply, sensed, die, no_load, iptat, istrip, iref, vref, out_s, out_r;

  // Icarus gives a port connected to $realtobits of a constant the value 0: constants go
  // through wires.
  assign die = $realtobits(TDIE);
  assign no_load = $realtobits(0.0);

  assign supply = $realtobits($bitstoreal(AVDD) - $bitstoreal(AGND));
  assign sensed = $realtobits($bitstoreal(STRIP_S) - $bitstoreal(AGND));

  // BIAS
  nanrtd_ref ref_core (
      .AVDD (supply),
      .IPTAT(iptat)
  );

  // The mirror sees its strip output at the sensed voltage: the force line's drop (about
  // 3.5 mV in the application) moves the output's current by under 1 ppm.
  nanrtd_mirror mirror (
      .AVDD  (supply),
      .IPTAT (iptat),
      .RANGE3(RANGE3),
      .RANGE2(RANGE2),
      .RANGE1(RANGE1),
      .RANGE0(RANGE0),
      .VS    (sensed),
      .VR    (vref),
      .IS    (istrip),
      .IR    (iref)
  );

  // LOCAL REFERENCE RESISTOR, at the die's temperature
  nanrtd_rsense rref (
      .I   (iref),
      .TEMP(die),
      .V   (vref)
  );

  // BUFFERS
  // The ADC's input draws no DC current, so neither buffer has a load here.
  nanrtd_buf #(
      .VOS(VOS_S), .GAIN_ERROR(GAIN_ERROR_S), .DROOP(DROOP_S), .V_DROOP(V_DROOP_S),
      .V_LOW(V_BUFFER_LOW), .V_BUFFER(V_BUFFER), .ROUT(ROUT_S),
      .PSR_DC(PSR_DC_S), .PSR_STEP1(PSR_STEP1_S), .PSR_TAU1(PSR_TAU1_S),
      .PSR_STEP2(PSR_STEP2_S), .PSR_TAU2(PSR_TAU2_S), .PSR_CURVE(PSR_CURVE_S), .PSR_CURVE1(PSR_CURVE1_S),
      .VDD0(VDD0)
  ) buf_s (
      .AVDD(supply),
      .IB  (iptat),
      .INP (sensed),
      .LOAD(no_load),
      .OUT (out_s)
  );

  nanrtd_buf #(
      .VOS(VOS_R), .GAIN_ERROR(GAIN_ERROR_R), .DROOP(DROOP_R), .V_DROOP(V_DROOP_R),
      .V_LOW(V_BUFFER_LOW), .V_BUFFER(V_BUFFER), .ROUT(ROUT_R),
      .PSR_DC(PSR_DC_R), .PSR_STEP1(PSR_STEP1_R), .PSR_TAU1(PSR_TAU1_R),
      .PSR_STEP2(PSR_STEP2_R), .PSR_TAU2(PSR_TAU2_R), .PSR_CURVE(PSR_CURVE_R), .PSR_CURVE1(PSR_CURVE1_R),
      .VDD0(VDD0)
  ) buf_r (
      .AVDD(supply),
      .IB  (iptat),
      .INP (vref),
      .LOAD(no_load),
      .OUT (out_r)
  );

  // An unknown range pin gives unknown outputs rather than a plausible wrong code.
  wire unknown = $isunknown({RANGE3, RANGE2, RANGE1, RANGE0});

  assign STRIP_F = unknown ? 64'bx : istrip;
  assign OUT_S   = unknown ? 64'bx : $realtobits($bitstoreal(out_s) + $bitstoreal(AGND));
  assign OUT_R   = unknown ? 64'bx : $realtobits($bitstoreal(out_r) + $bitstoreal(AGND));
endmodule
