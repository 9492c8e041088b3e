# A read discharges RBL to 0 V

Seen: in benches/timer_order.sp a cell holding 1 takes RBL from VDD to about 0 V during the read half-cycle,
and RBL dips to -0.15 V at tt when the wordline falls (coupling through the read device's gate).

Cause: the read wordline stays on until acc falls (about 48 ns) while one cell empties 35 fF in about 3 ns.

Fix: rbl_precharge is sized for recovery from 0 V, not from VDD/2: 6.1 ns to within 10 mV of VDD at sf_cold
(W 0.5). Open: ending wlen_r a little after sae would save the full-swing bitline energy, at the cost of a
change to the agreed order.

Since then the timer ends wlen_r a few gates after sae (notes/read_port_stress.md): a read bitline stops near
its sensed level, at least 116 mV at sf_cold and 503 mV at tt in the margin bench without mismatch, and no
longer dips under 0 V. The precharge still starts only after acc and the dummy wordline have fallen; its size is
kept, since a bitline may still discharge far at the fast-NMOS corners.
