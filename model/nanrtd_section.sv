// First-order section S(TAU) = s TAU / (1 + s TAU): RISE = X - lag, with lag X through a low-pass
// of TAU. RISE is zero at DC, follows a step of X at once and decays with TAU. lag moves in steps of
// about TAU / 20 on a 10 ns grid, exactly for an X that holds between steps.

`timescale 1ns / 1ps

module nanrtd_section #(
    parameter real TAU = 1.0e-6,  // s
    parameter real START = 0.0    // lag at time 0, X's resting value
) (
    input  wire [63:0] X,
    output wire [63:0] RISE
);
  localparam integer TICKS = TAU > 200e-9 ? $rtoi(TAU / 200e-9) : 1;
  localparam real STEP_NS = 10.0 * TICKS;

  real lag = START;

  always #(STEP_NS) lag = $bitstoreal(X) + (lag - $bitstoreal(X)) * $exp(-STEP_NS * 1e-9 / TAU);

  function automatic real rise(input real level, input real lagging);
    rise = level - lagging;
  endfunction

  assign RISE = $realtobits(rise($bitstoreal(X), lag));
endmodule
