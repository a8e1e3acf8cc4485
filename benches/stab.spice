nanrtd stability: every loop of both buffers and the reference, codes 0 to 15, ADC switch open and closed
.include lib/adc_load.spice
.include lib/pins.spice
.include lib/supply.spice
.include lib/probed.spice
.include lib/nodeset_probed.spice

* KLU, not Sparse: with the breaks' 1 GH and 1 F in the matrix, Sparse returned the injected
* current's share quantized to 1 part in 4,000 above 100 MHz, and now and then a wild point there
.option klu

vpsels psels 0 dc 0
vpselr pselr 0 dc 0
vprst prst 0 dc 0

* SMALL STEPS: 2 uA into each input node, about 20 mV, for the closed-loop step
istep_s 0 ptf dc 0 pwl(0 0 2u 0 2.001u 2u)
istep_r 0 pir dc 0 pwl(0 0 6u 0 6.001u 2u)

.control
set num_threads=1
op
.include lib/probe_guard.ctl
let vd = v(avdd)
set vd = "$&vd"

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  .include lib/code.ctl
  foreach b s r
    foreach sw 0 1
      if $sw = 1
        alter vpsel{$b} dc = $vd
      end
      set tag = "{$b}_c{$code}_sw{$sw}"

      * main loop at INN, every other loop closed
      set kind = main
      set brk = "inn_{$b}"
      set na = "pinn_{$b}"
      set nb = "b_inn_{$b}"
      .include lib/tian.ctl

      * Miller loop at Cc's first-stage end, INN open
      alter rs_inn_{$b} = 1e15
      alter rg_inn_{$b} = 1m
      set kind = miller
      set brk = "cc_{$b}"
      set na = "px_{$b}"
      set nb = "b_cc_{$b}"
      .include lib/tian.ctl

      * pull-up loop alone: INN, Cc and FBD open, X held
      alter rs_cc_{$b} = 1e15
      alter rg_cc_{$b} = 1m
      alter rg_x_{$b} = 1m
      alter rs_fbd_{$b} = 1e15
      alter rg_fbd_{$b} = 1m
      set kind = up
      set brk = "fbu_{$b}"
      set na = "pfbu_{$b}"
      set nb = "b_fbu_{$b}"
      .include lib/tian.ctl

      * pull-down loop alone: INN, Cc and FBU open, X held
      alter rs_fbd_{$b} = 1m
      alter rg_fbd_{$b} = 1e15
      alter rs_fbu_{$b} = 1e15
      alter rg_fbu_{$b} = 1m
      set kind = down
      set brk = "fbd_{$b}"
      set na = "pfbd_{$b}"
      set nb = "b_fbd_{$b}"
      .include lib/tian.ctl

      * joint class-AB loop: FBU and FBD joined, one break from OUT; INN and Cc open, X held
      alter rg_fbu_{$b} = 1e15
      alter rs_fbd_{$b} = 1e15
      alter rj_u_{$b} = 1m
      alter rj_d_{$b} = 1m
      alter rs_j_{$b} = 1m
      set kind = both
      set brk = "j_{$b}"
      set na = "pj_{$b}"
      set nb = "b_j_{$b}"
      .include lib/tian.ctl

      * every loop closed again
      alter rj_u_{$b} = 1e15
      alter rj_d_{$b} = 1e15
      alter rs_j_{$b} = 1e15
      alter rs_fbu_{$b} = 1m
      alter rs_fbd_{$b} = 1m
      alter rg_x_{$b} = 1e15
      alter rs_cc_{$b} = 1m
      alter rg_cc_{$b} = 1e15
      alter rs_inn_{$b} = 1m
      alter rg_inn_{$b} = 1e15
      alter vpsel{$b} dc = 0
    end
  end
  if $code = 0 or $code = 15
    set kind = ref
    set tag = "c{$code}"
    set brk = ref
    set na = pvgl
    set nb = b_ref
    .include lib/tian.ctl

    * VBP loop: replica unit and cascode, follower back to the replica's gate
    set kind = vbp
    set brk = vbp
    set na = pvsr
    set nb = b_vbp
    .include lib/tian.ctl
  end
end

* closed-loop steps at code 8
set code = 8
.include lib/code.ctl
.include lib/transient.ctl
save v(pout_s) v(pout_r) v(pstrip_s) v(pir)
tran 2n 10u
wrdata step.dat v(pout_s) v(pout_r)
echo "rec step strip 2e-6 6e-6"
echo "rec step ref 6e-6 10e-6"
.endc
.end
