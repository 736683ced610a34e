Short pin branches broke the lowpass gain
=========================================

To take gate area off the mirror lines, the lowpass pin, highpass pin and
comparator copies were tried as 20u/0.5u devices, the same W/L as the
40u/1u line devices. In weak inversion the ratio follows the threshold
difference exponentially, and the shorter channel carried 1.73 times the
current at slow_cold. The lowpass pin read +4.75 dB at 10 kHz and carried
242 nA of DC. The pin copies are back to the line devices.
