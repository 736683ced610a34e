Mirror into integrator 2 lost 0.12 of the damping
==================================================

The PMOS mirror that copies the bandpass state into integrator 2 sat in the
two-integrator loop with 3u/12u devices. Its pole at about ten times f0 added
excess phase that cancelled 0.12 of k, so Q rose by 9 %. Shrinking that one
mirror to 1.5u/6u brought the loss down to a few hundredths. The feedback
mirrors of the two integrators only rescale their time constant, but they
were shrunk too because their lag grows at the 1 MHz setting.
