Power above 18 uW after doubling the signal bias
================================================

Running Q1 and Q4 at 2 IB took the filter to 18.1 uW at tt. The highpass
copy of integrator 2, which had no use and was parked on vcr, was removed
from the integrator cell and the highpass copy of integrator 1 moved into the
gain cell. The two cascode-gate stacks and the vcp diode were cut to 0.4 IB,
and the power bench read 15.7 uW at tt. The vcn stack later went back to IB
for the solver (note 11).
