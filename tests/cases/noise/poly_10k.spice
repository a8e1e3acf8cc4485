lone 10 kOhm res_high_po, the strip's three segments, at 27 C, as the noise bench takes it
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27

xr1 a n1 0 sky130_fd_pr__res_high_po w=1.41 l=13.1 mult=1 m=1
xr2 n1 n2 0 sky130_fd_pr__res_high_po w=1.41 l=13.1 mult=1 m=1
xr3 n2 0 0 sky130_fd_pr__res_high_po w=1.41 l=13.1 mult=1 m=1
* a noiseless input for .noise
iin 0 a dc 0 ac 1

.control
set num_threads=1
op
let r = @r.xr1.rbody[resistance] + @r.xr1.rhead[resistance] + @r.xr2.rbody[resistance] + @r.xr2.rhead[resistance] + @r.xr3.rbody[resistance] + @r.xr3.rhead[resistance]
echo "rec resistance $&r"
noise v(a) iin dec 1 1k 10k 1
echo "rec total $&onoise_total"
echo "rec poly xr1 $&onoise_total_r.xr1.rbody_thermal $&onoise_total_r.xr1.rhead_thermal"
echo "rec poly xr2 $&onoise_total_r.xr2.rbody_thermal $&onoise_total_r.xr2.rhead_thermal"
echo "rec poly xr3 $&onoise_total_r.xr3.rbody_thermal $&onoise_total_r.xr3.rhead_thermal"
setplot previous
let d = onoise_spectrum[0]
echo "rec density $&d"
.endc
.end
