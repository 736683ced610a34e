Counter in d_cosim stopped the transient
========================================

Two limits of Icarus behind d_cosim were met. An AC analysis before the
transient in the same deck used up the Icarus image ("This VVP simulation
has already run and can not be reused"). In a single transient the counter
then failed with "time reversal in Icarus Shim VPI", because the filter's
transient rejects time steps and Icarus cannot step back.

The test-mode benches now run the filter's transient alone, record the
comparator output, and replay it into the counter in a second ngspice run
through a filesource. The counter drives nothing in the filter, so the count
is the same. The 10 MHz clock is made inside XSPICE, which also takes 2e7
edges a second out of the analog solver.
