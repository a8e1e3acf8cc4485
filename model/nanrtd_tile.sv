// The strip at the tile, in the application of benches/lib/harness.spice: the nanrtd_rsense cell
// at its own temperature over a return line of its own to AGND. The sense line carries no current.

`timescale 1ns / 1ps

module nanrtd_tile #(
    parameter real RETURN_LINE = 5.0  // Ohm
) (
    input  wire [63:0] I,      // force current, A
    input  wire [63:0] TEMP,   // strip temperature, C
    output wire [63:0] SENSE,  // sensed voltage, V
    output wire [63:0] V       // across the strip alone, V
);
  nanrtd_rsense strip (
      .I(I), .TEMP(TEMP), .V(V)
  );

  assign SENSE = $realtobits($bitstoreal(V) + $bitstoreal(I) * RETURN_LINE);
endmodule
