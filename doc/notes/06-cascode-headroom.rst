Mirror devices at the edge of triode
====================================

With the vcp diode running at 0.4 IB its gate voltage moved up, and the main
PMOS devices of every mirror were left with 0.12 V across them. The centre
fell to 72 kHz. A longer diode (1u/30u) leaves about 0.35 V on every main
device at the 100 kHz setting.
