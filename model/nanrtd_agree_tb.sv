// nanrtd model in the application of benches/lib/harness.spice, at code 8 and the corner's
// supply, over the strip temperatures of the channel deck in benches/model/channel.spice.
// Prints "rec model TSTRIP OUT_S OUT_R" and the model's figures as "rec figure NAME VALUE".

`timescale 1ns / 1ps

module nanrtd_agree_tb;
  import nanrtd_params::*;

  localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;

  reg  [63:0] avdd = 64'h0, agnd = 64'h0, tstrip = 64'h0;
  wire [63:0] strip_f, strip_s, strip_v, out_s, out_r;

  nanrtd dut (
      .AVDD(avdd), .AGND(agnd),
      .RANGE3(1'b1), .RANGE2(1'b0), .RANGE1(1'b0), .RANGE0(1'b0),
      .STRIP_F(strip_f), .STRIP_S(strip_s), .OUT_S(out_s), .OUT_R(out_r),
      .OGND_S(agnd), .OGND_R(agnd)
  );

  nanrtd_tile tile (
      .I(strip_f), .TEMP(tstrip), .SENSE(strip_s), .V(strip_v)
  );

  real r1, law, istrip, temp;
  integer n;

  // 0 to 110 C in steps of 10, with 27 C between 20 and 30
  function automatic real strip_temperature(input integer index);
    if (index < 3) strip_temperature = 10.0 * index;
    else if (index == 3) strip_temperature = 27.0;
    else strip_temperature = 10.0 * (index - 1);
  endfunction

  initial begin
    avdd   = $realtobits(VDD0);
    agnd   = $realtobits(0.0);
    tstrip = $realtobits(27.0);
    #5000;
    istrip = $bitstoreal(strip_f);

    // the strip current against its design law, 24 units of 4/15 of VT ln 8 / R1
    r1 = R_HEADS + R_BODY30 * (1.0 + TC1 * (TDIE - 30.0) + TC2 * (TDIE - 30.0) * (TDIE - 30.0));
    law = 24.0 * 4.0 / 15.0 * BOLTZMANN_OVER_Q * (TDIE + 273.15) * $ln(8.0) / r1;
    $display("rec figure istrip_ua %.9g", 1e6 * istrip);
    $display("rec figure istrip_law_pct %.9g", 100.0 * (istrip / law - 1.0));

    for (n = 0; n < 13; n = n + 1) begin
      temp = strip_temperature(n);
      tstrip = $realtobits(temp);
      #1000;
      $display("rec model %.6g %.12g %.12g", temp, $bitstoreal(out_s), $bitstoreal(out_r));
    end
    $finish;
  end
endmodule
