// nanrtd model, ratio error against strip temperature at every code, for make sweep
// Prints "rec sweep CODE TSTRIP ERROR_PCT": (OUT_S / OUT_R) / (RS / RREF) - 1, with RS the strip
// alone, as benches/ratio.spice takes it.

`timescale 1ns / 1ps

module nanrtd_sweep_tb;
  import nanrtd_params::*;


  reg [63:0] avdd = 64'h0, agnd = 64'h0, tstrip = 64'h0;
  logic [3:0] range = 4'b0000;
  wire [63:0] strip_f, strip_s, strip_v, out_s, out_r;

  nanrtd dut (
      .AVDD(avdd), .AGND(agnd),
      .RANGE3(range[3]), .RANGE2(range[2]), .RANGE1(range[1]), .RANGE0(range[0]),
      .STRIP_F(strip_f), .STRIP_S(strip_s), .OUT_S(out_s), .OUT_R(out_r),
      .OGND_S(agnd), .OGND_R(agnd)
  );

  nanrtd_tile tile (
      .I(strip_f), .TEMP(tstrip), .SENSE(strip_s), .V(strip_v)
  );

  real rs, rref, error;
  integer code, temp;

  initial begin
    avdd = $realtobits(VDD0);
    #50000;
    for (code = 0; code < 16; code = code + 1) begin
      range = code;
      for (temp = 0; temp <= 110; temp = temp + 1) begin
        tstrip = $realtobits(1.0 * temp);
        #100;
        rs = $bitstoreal(strip_v) / $bitstoreal(strip_f);
        rref = $bitstoreal(dut.vref) / $bitstoreal(dut.iref);
        error = ($bitstoreal(out_s) / $bitstoreal(out_r)) / (rs / rref) - 1.0;
        $display("rec sweep %0d %0d %.6e", code, temp, 100.0 * error);
      end
    end
    $finish;
  end
endmodule
