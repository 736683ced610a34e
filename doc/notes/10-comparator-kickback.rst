Comparator edges pulled the test-mode frequency
===============================================

With the transistor comparator in place the counted frequency fell to 0.959
of the AC centre. The comparator input swings about 80 mV at each decision,
and the feed copy's collectors followed it through a triode switch, so their
Cbc kicked the capacitor node of integrator 1 at every edge. An hv NMOS
cascode with its gate on vcnl now holds those collectors near Vbe, and the
ratio is 0.973 at tt.

Raising test also steps the loop, which gave one comparator edge before the
kick. A counter started before test would take that edge as the start of its
window, so the tester starts the counter 2 us after the kick, still inside the
first period.
