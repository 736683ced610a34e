Mode switches stalled the transient
===================================

Switching test on stopped most mismatch runs of the test-mode bench with
"Timestep too small" as test crossed the inverter threshold. The test branch
and the damping balance were cut by series switches while off, so their nodes
floated to a rail and dumped their charge onto x1 when switched in. Every
switched current is now steered to vcr while it is off. The damping switch to
x1 is driven by an inverter with a late threshold, so the npn copy never loses
its collector path. The two parallel Nx = 1 diodes of each cascode-gate stack
were replaced by one Nx = 2 device, and the gate lines carry 0.34 pF of
cap_cmim. No test-mode run has stalled since.
