# Design failures

Each entry is a failure met while designing nanrtd, with its cause and the fix.

## Loop-gain measurement read an integrator loop as positive feedback
The first cut of the phase-margin post script failed any loop whose gain had a negative real part
at the lowest swept frequency. A loop with a pole below the sweep starts near -90 degrees, where the
real part can be slightly negative, so a sound loop printed a failing margin. The test is now on the
phase at the lowest frequency, which must lie between -150 and +90 degrees; a loop with positive
feedback at DC sits near 180 degrees and still fails (tests/test_loopgain.py).

## Local loops measured with the main loop closed
In a first trial on the two-loop case, the inner loop was broken with the outer loop still closed.
At low frequency the outer loop's gain then cancels what is injected, and the inner loop read
-120 dB instead of 19 dB. Every loop that encloses the one measured is now opened for AC and held
at its operating point (1 GH to its node, 1 F to ground), as in the stability bench.
