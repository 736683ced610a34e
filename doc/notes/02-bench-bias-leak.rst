PTAT model raised IB by 12 %
============================

The first benches put 100 MOhm across the modelled PTAT source. With the
ibias pin near 1.9 V this sank another 19 nA through the reference diode, so
IB was 12 % high and the centre read 98 kHz instead of 90 kHz. At the 10 kHz
setting a 1 GOhm model still added 12 %. The model is now 50 GOhm, as for a
cascoded nA source, and the integrator bias sinks were raised to 4/3 IB to
bring the real centre back near 100 kHz.
