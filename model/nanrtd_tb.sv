// nanrtd model, self-checking bench: power-up from a dead supply, code scaling, the strip's
// temperature law and a supply step, in the application of benches/lib/harness.spice.
// Ends with "PASS", or with $fatal after printing every failed check.

`timescale 1ns / 1ps

module nanrtd_tb;
  import nanrtd_params::*;

  localparam real RETURN_LINE = 5.0;  // Ohm

  // res_high_po body about 30 C, as the kit gives it
  localparam real KIT_TC1 = 5.14e-4;
  localparam real KIT_TC2 = 1.22e-6;

  reg [63:0] avdd = 64'h0, agnd = 64'h0, tstrip = 64'h0;
  logic [3:0] range = 4'b1000;
  wire [63:0] strip_f, strip_s, strip_v, out_s, out_r;
  integer failures = 0;
  bit powered = 0, unknown_expected = 0;

  nanrtd dut (
      .AVDD(avdd), .AGND(agnd),
      .RANGE3(range[3]), .RANGE2(range[2]), .RANGE1(range[1]), .RANGE0(range[0]),
      .STRIP_F(strip_f), .STRIP_S(strip_s), .OUT_S(out_s), .OUT_R(out_r),
      .OGND_S(agnd), .OGND_R(agnd)
  );

  nanrtd_tile tile (
      .I(strip_f), .TEMP(tstrip), .SENSE(strip_s), .V(strip_v)
  );

  // no output is ever unknown, from time 0
  always @(strip_f or out_s or out_r)
    if (!unknown_expected && $isunknown({strip_f, out_s, out_r})) begin
      $display("FAIL %0t ns: an output is unknown (%h %h %h)", $time, strip_f, out_s, out_r);
      failures = failures + 1;
    end

  function automatic real magnitude(input real x);
    magnitude = x < 0.0 ? -x : x;
  endfunction

  function automatic real value(input [63:0] bits);
    value = $bitstoreal(bits);
  endfunction

  task automatic check(input string what, input real got, input real want, input real tolerance);
    if (!(got >= want - tolerance && got <= want + tolerance)) begin
      $display("FAIL %s: %.9g, want %.9g +- %.3g", what, got, want, tolerance);
      failures = failures + 1;
    end
  endtask

  // the kit's law, relative to the body at 30 C
  function automatic real kit_cell(input real temp);
    kit_cell = R_HEADS + R_BODY30 * (1.0 + KIT_TC1 * (temp - 30.0) + KIT_TC2 * (temp - 30.0) * (temp - 30.0));
  endfunction

  real base, volts, ratio27, jump, settled, before_s, before_r, kept;
  integer code, step;

  initial begin
    // POWER-UP: outputs at AGND until the reference runs, known throughout
    #10;
    check("STRIP_F, supply off", value(strip_f), 0.0, 0.0);
    check("OUT_S, supply off", value(out_s), 0.0, 0.0);
    check("OUT_R, supply off", value(out_r), 0.0, 0.0);
    for (step = 1; step <= 100; step = step + 1) begin
      avdd = $realtobits(VDD0 * step / 100.0);
      #100;
      if (VDD0 * step / 100.0 < V_ON) begin
        check("STRIP_F below V_ON", value(strip_f), 0.0, 0.0);
        check("OUT_S below V_ON", value(out_s), 0.0, 0.0);
        check("OUT_R below V_ON", value(out_r), 0.0, 0.0);
      end else if (!powered) begin
        powered = 1;
        if (value(strip_f) < 10e-6) begin
          $display("FAIL no strip current at %.3f V, above V_ON", VDD0 * step / 100.0);
          failures = failures + 1;
        end
      end
    end
    #5000;
    check("OUT_S at code 8, 0 C", value(out_s), value(strip_s), 1e-3);

    // CODE SCALING: 16 base units and a binary trim, each code against code 0
    tstrip = $realtobits(27.0);
    range = 4'b0000;
    #1000;
    base = value(strip_f);
    for (code = 1; code < 16; code = code + 1) begin
      range = code;
      #1000;
      check($sformatf("STRIP_F at code %0d / code 0", code), value(strip_f) / base, (16.0 + code) / 16.0,
            2e-3);
      check($sformatf("OUT_R / OUT_S at code %0d", code), value(out_r) / value(out_s),
            kit_cell(TDIE) / (kit_cell(27.0) + RETURN_LINE), 1e-3);
    end
    check("STRIP_F, code 15 / code 0", value(strip_f) / base, 31.0 / 16.0, 4e-3);

    // STRIP TEMPERATURE: OUT_S / OUT_R follows the strip against RREF
    range = 4'b1000;
    #1000;
    ratio27 = value(out_s) / value(out_r);
    check("OUT_S / OUT_R at a strip of 27 C", ratio27, (kit_cell(27.0) + RETURN_LINE) / kit_cell(TDIE), 1e-3);
    tstrip = $realtobits(0.0);
    #1000;
    check("ratio at 0 C / at 27 C", value(out_s) / value(out_r) / ratio27,
          (kit_cell(0.0) + RETURN_LINE) / (kit_cell(27.0) + RETURN_LINE), 2e-4);
    tstrip = $realtobits(110.0);
    #1000;
    check("ratio at 110 C / at 27 C", value(out_s) / value(out_r) / ratio27,
          (kit_cell(110.0) + RETURN_LINE) / (kit_cell(27.0) + RETURN_LINE), 2e-4);

    // SUPPLY STEP of +100 mV: at once every section passes it whole, then only the DC terms stay.
    // The sections settle from the power-up first, and the step comes 1 ns after a tick of their
    // 10 ns grid, so that "just after" is before the next tick.
    tstrip = $realtobits(27.0);
    repeat ($rtoi(1.5 * (MIRROR_PSR_TAU1_S + MIRROR_PSR_TAU2_S + PSR_TAU1_S + PSR_TAU2_S) * 1e9)) #10;
    #1;
    before_s = value(out_s);
    before_r = value(out_r);
    volts = value(strip_s);
    kept = PTAT_SUPPLY + MIRROR_PSR_DC_S;
    jump = 0.1 * (volts * (kept + MIRROR_PSR_STEP1_S + MIRROR_PSR_STEP2_S + MIRROR_PSR_CURVE_S)
                  + PSR_DC_S + PSR_STEP1_S + PSR_STEP2_S + PSR_CURVE_S + PSR_CURVE1_S);
    settled = 0.1 * (volts * kept + PSR_DC_S);
    avdd = $realtobits(VDD0 + 0.1);
    #1;
    check("OUT_S just after the step", value(out_s) - before_s, jump, 0.1 * magnitude(jump));
    #(15 * (MIRROR_PSR_TAU1_S + MIRROR_PSR_TAU2_S + PSR_TAU1_S + PSR_TAU2_S) * 1e9);
    check("OUT_S settled", value(out_s) - before_s, settled, 0.1 * magnitude(settled));
    settled = 0.1 * (before_r * (PTAT_SUPPLY + MIRROR_PSR_DC_R) + PSR_DC_R);
    check("OUT_R settled", value(out_r) - before_r, settled, 0.1 * magnitude(settled));
    settled = 0.1 * (volts * kept + PSR_DC_S);

    // AN UNKNOWN RANGE PIN makes every output unknown, not a plausible wrong code
    unknown_expected = 1;
    range = 4'b10x0;
    #100;
    if (!$isunknown(out_s) || !$isunknown(out_r) || !$isunknown(strip_f)) begin
      $display("FAIL an unknown range pin gave known outputs");
      failures = failures + 1;
    end
    range = 4'b1000;
    #100;
    unknown_expected = 0;
    #100;
    check("OUT_S back at code 8", value(out_s), before_s + settled, 1e-6);

    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $display("PASS");
    $finish;
  end
endmodule
