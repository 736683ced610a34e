Trim branches drew 300 uA
=========================

The first operating point of the whole filter drew 300 uA from vdd and left
vcp at 0.03 V. The trim branches of the bias bank had been instanced with the
gate and switch ports swapped, so every weighted PMOS had its gate on vdd and
its switch on the reference diode. The instances now follow the subcircuit's
port order (out, gate, switch), and the filter draws 6.3 uA at tt.
