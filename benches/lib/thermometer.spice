* BENCH THERMOMETER: two pnp_05v5 at a current density ratio of 8 give VT ln 8 at the die temperature,
* the figure that the reference's current must follow (guard.ctl)
ithm1 0 thm1 1u
ithm8 0 thm8 8u
xqthm1 thm1 0 0 sky130_fd_pr__pnp_05v5_W3p40L3p40
xqthm8 thm8 0 0 sky130_fd_pr__pnp_05v5_W3p40L3p40
