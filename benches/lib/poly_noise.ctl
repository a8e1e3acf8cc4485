* POLY RESISTORS' NOISE, after the summary run of OUT_S (noise ... 1)
* The kit's res_high_po (continuous/models_resistors.spice) is a head and a body, each a plain
* ngspice resistor model with no noise flag, so .noise already counts each one's thermal noise,
* 4kT/R at its own resistance, corner and temperature. A second source beside each (a noisy
* resistor driving a VCCS of 1/R) would count it twice: a lone 10 kOhm gives 12.9 nV/rtHz as it
* is (tests/test_noise.py). So this file adds no source; it records each poly resistor's share of
* OUT_S, body and head, and benches/lib/noise.py fails a run in which one is missing or zero, as a
* kit whose cards set the resistors noiseless, or a resistor renamed in a cell, would leave it.
* Flat names of every res_high_po of the channel but the buffers'; the mirror has none. The
* buffers' Rz, RM and RF are found by their nets in the cells that the run simulated (noise.py),
* since a drawn buffer's devices are renumbered.
* STRIP, at the tile in the harness
echo "rec poly xrs.xr1 $&onoise_total_r.xrs.xr1.rbody_thermal $&onoise_total_r.xrs.xr1.rhead_thermal"
echo "rec poly xrs.xr2 $&onoise_total_r.xrs.xr2.rbody_thermal $&onoise_total_r.xrs.xr2.rhead_thermal"
echo "rec poly xrs.xr3 $&onoise_total_r.xrs.xr3.rbody_thermal $&onoise_total_r.xrs.xr3.rhead_thermal"
* RREF
echo "rec poly xdut.xrref.xr1 $&onoise_total_r.xdut.xrref.xr1.rbody_thermal $&onoise_total_r.xdut.xrref.xr1.rhead_thermal"
echo "rec poly xdut.xrref.xr2 $&onoise_total_r.xdut.xrref.xr2.rbody_thermal $&onoise_total_r.xdut.xrref.xr2.rhead_thermal"
echo "rec poly xdut.xrref.xr3 $&onoise_total_r.xdut.xrref.xr3.rbody_thermal $&onoise_total_r.xdut.xrref.xr3.rhead_thermal"
* REFERENCE: R1 and the VBC ladder
echo "rec poly xdut.xref.xr1a $&onoise_total_r.xdut.xref.xr1a.rbody_thermal $&onoise_total_r.xdut.xref.xr1a.rhead_thermal"
echo "rec poly xdut.xref.xr1b $&onoise_total_r.xdut.xref.xr1b.rbody_thermal $&onoise_total_r.xdut.xref.xr1b.rhead_thermal"
echo "rec poly xdut.xref.xr1c $&onoise_total_r.xdut.xref.xr1c.rbody_thermal $&onoise_total_r.xdut.xref.xr1c.rhead_thermal"
echo "rec poly xdut.xref.xrv1 $&onoise_total_r.xdut.xref.xrv1.rbody_thermal $&onoise_total_r.xdut.xref.xrv1.rhead_thermal"
echo "rec poly xdut.xref.xrv2 $&onoise_total_r.xdut.xref.xrv2.rbody_thermal $&onoise_total_r.xdut.xref.xrv2.rhead_thermal"
echo "rec poly xdut.xref.xrv3 $&onoise_total_r.xdut.xref.xrv3.rbody_thermal $&onoise_total_r.xdut.xref.xrv3.rhead_thermal"
echo "rec poly xdut.xref.xrv4 $&onoise_total_r.xdut.xref.xrv4.rbody_thermal $&onoise_total_r.xdut.xref.xrv4.rhead_thermal"
echo "rec poly xdut.xref.xrv5 $&onoise_total_r.xdut.xref.xrv5.rbody_thermal $&onoise_total_r.xdut.xref.xrv5.rhead_thermal"
echo "rec poly xdut.xref.xrv6 $&onoise_total_r.xdut.xref.xrv6.rbody_thermal $&onoise_total_r.xdut.xref.xrv6.rhead_thermal"
echo "rec poly xdut.xref.xrv7 $&onoise_total_r.xdut.xref.xrv7.rbody_thermal $&onoise_total_r.xdut.xref.xrv7.rhead_thermal"
echo "rec poly xdut.xref.xrv8 $&onoise_total_r.xdut.xref.xrv8.rbody_thermal $&onoise_total_r.xdut.xref.xrv8.rhead_thermal"
echo "rec poly xdut.xref.xrv9 $&onoise_total_r.xdut.xref.xrv9.rbody_thermal $&onoise_total_r.xdut.xref.xrv9.rhead_thermal"
echo "rec poly xdut.xref.xrv10 $&onoise_total_r.xdut.xref.xrv10.rbody_thermal $&onoise_total_r.xdut.xref.xrv10.rhead_thermal"
echo "rec poly xdut.xref.xrv11 $&onoise_total_r.xdut.xref.xrv11.rbody_thermal $&onoise_total_r.xdut.xref.xrv11.rhead_thermal"
echo "rec poly xdut.xref.xrv12 $&onoise_total_r.xdut.xref.xrv12.rbody_thermal $&onoise_total_r.xdut.xref.xrv12.rhead_thermal"
echo "rec poly xdut.xref.xrv13 $&onoise_total_r.xdut.xref.xrv13.rbody_thermal $&onoise_total_r.xdut.xref.xrv13.rhead_thermal"
echo "rec poly xdut.xref.xrv14 $&onoise_total_r.xdut.xref.xrv14.rbody_thermal $&onoise_total_r.xdut.xref.xrv14.rhead_thermal"
echo "rec poly xdut.xref.xrv15 $&onoise_total_r.xdut.xref.xrv15.rbody_thermal $&onoise_total_r.xdut.xref.xrv15.rhead_thermal"
echo "rec poly xdut.xref.xrv16 $&onoise_total_r.xdut.xref.xrv16.rbody_thermal $&onoise_total_r.xdut.xref.xrv16.rhead_thermal"
echo "rec poly xdut.xref.xrv17 $&onoise_total_r.xdut.xref.xrv17.rbody_thermal $&onoise_total_r.xdut.xref.xrv17.rhead_thermal"
echo "rec poly xdut.xref.xrv18 $&onoise_total_r.xdut.xref.xrv18.rbody_thermal $&onoise_total_r.xdut.xref.xrv18.rhead_thermal"
echo "rec poly xdut.xref.xrv19 $&onoise_total_r.xdut.xref.xrv19.rbody_thermal $&onoise_total_r.xdut.xref.xrv19.rhead_thermal"
echo "rec poly xdut.xref.xrv20 $&onoise_total_r.xdut.xref.xrv20.rbody_thermal $&onoise_total_r.xdut.xref.xrv20.rhead_thermal"
echo "rec poly xdut.xref.xrv21 $&onoise_total_r.xdut.xref.xrv21.rbody_thermal $&onoise_total_r.xdut.xref.xrv21.rhead_thermal"
echo "rec poly xdut.xref.xrv22 $&onoise_total_r.xdut.xref.xrv22.rbody_thermal $&onoise_total_r.xdut.xref.xrv22.rhead_thermal"
echo "rec poly xdut.xref.xrv23 $&onoise_total_r.xdut.xref.xrv23.rbody_thermal $&onoise_total_r.xdut.xref.xrv23.rhead_thermal"
echo "rec poly xdut.xref.xrv24 $&onoise_total_r.xdut.xref.xrv24.rbody_thermal $&onoise_total_r.xdut.xref.xrv24.rhead_thermal"
echo "rec poly xdut.xref.xrv25 $&onoise_total_r.xdut.xref.xrv25.rbody_thermal $&onoise_total_r.xdut.xref.xrv25.rhead_thermal"
echo "rec poly xdut.xref.xrv26 $&onoise_total_r.xdut.xref.xrv26.rbody_thermal $&onoise_total_r.xdut.xref.xrv26.rhead_thermal"
echo "rec poly xdut.xref.xrv27 $&onoise_total_r.xdut.xref.xrv27.rbody_thermal $&onoise_total_r.xdut.xref.xrv27.rhead_thermal"
echo "rec poly xdut.xref.xrv28 $&onoise_total_r.xdut.xref.xrv28.rbody_thermal $&onoise_total_r.xdut.xref.xrv28.rhead_thermal"
echo "rec poly xdut.xref.xrv29 $&onoise_total_r.xdut.xref.xrv29.rbody_thermal $&onoise_total_r.xdut.xref.xrv29.rhead_thermal"
echo "rec poly xdut.xref.xrv30 $&onoise_total_r.xdut.xref.xrv30.rbody_thermal $&onoise_total_r.xdut.xref.xrv30.rhead_thermal"
echo "rec poly xdut.xref.xrv31 $&onoise_total_r.xdut.xref.xrv31.rbody_thermal $&onoise_total_r.xdut.xref.xrv31.rhead_thermal"
echo "rec poly xdut.xref.xrv32 $&onoise_total_r.xdut.xref.xrv32.rbody_thermal $&onoise_total_r.xdut.xref.xrv32.rhead_thermal"
echo "rec poly xdut.xref.xrv33 $&onoise_total_r.xdut.xref.xrv33.rbody_thermal $&onoise_total_r.xdut.xref.xrv33.rhead_thermal"
echo "rec poly xdut.xref.xrv34 $&onoise_total_r.xdut.xref.xrv34.rbody_thermal $&onoise_total_r.xdut.xref.xrv34.rhead_thermal"
echo "rec poly xdut.xref.xrv35 $&onoise_total_r.xdut.xref.xrv35.rbody_thermal $&onoise_total_r.xdut.xref.xrv35.rhead_thermal"
echo "rec poly xdut.xref.xrv36 $&onoise_total_r.xdut.xref.xrv36.rbody_thermal $&onoise_total_r.xdut.xref.xrv36.rhead_thermal"
echo "rec poly xdut.xref.xrv37 $&onoise_total_r.xdut.xref.xrv37.rbody_thermal $&onoise_total_r.xdut.xref.xrv37.rhead_thermal"
echo "rec poly xdut.xref.xrv38 $&onoise_total_r.xdut.xref.xrv38.rbody_thermal $&onoise_total_r.xdut.xref.xrv38.rhead_thermal"
