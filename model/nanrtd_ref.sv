// Delta-VBE/R reference: I = PTAT_GAIN VT ln 8 / R1 (1 + PTAT_SUPPLY (AVDD - VDD0))
// R1 is the strip's cell at the die's temperature. Below V_ON the start-up has not brought the
// core up and the current is zero; the start-up's own time is not modelled.

`timescale 1ns / 1ps

module nanrtd_ref (
    input  wire [63:0] AVDD,   // V above AGND
    output wire [63:0] IPTAT   // core current, A
);
  import nanrtd_params::*;

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K

  wire [63:0] r1, one_amp, die;

  // constants through wires: Icarus reads a port tied to $realtobits of a constant as 0
  assign one_amp = $realtobits(1.0);
  assign die = $realtobits(TDIE);

  // R1, read at 1 A
  nanrtd_rsense r1_cell (
      .I(one_amp),
      .TEMP(die),
      .V(r1)
  );

  function automatic real core(input real supply, input real resistance);
    // R1 reads 0 until its cell has been evaluated at time 0
    if (supply < V_ON || resistance <= 0.0) core = 0.0;
    else core = PTAT_GAIN * BOLTZMANN_OVER_Q * (TDIE + 273.15) * $ln(8.0) / resistance
              * (1.0 + PTAT_SUPPLY * (supply - VDD0));
  endfunction

  assign IPTAT = $realtobits(core($bitstoreal(AVDD), $bitstoreal(r1)));
endmodule
