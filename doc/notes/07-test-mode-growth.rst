Test mode did not grow with a reduced damping copy
===================================================

One design tried to set the test-mode damping by keeping two units of the
damping copy on x1, on the reading that the loop's own excess phase would
make the net damping negative. The oscillation decayed by 3 % a period: most
of the excess phase scales with the damping itself, and only about 0.02 of
it is independent of k. Test mode now switches in a positive copy of the
bandpass state at 1/20 with its matching sink, which with that 0.02 gives a
growth near 25 % a period at tt.
