# sense_latch: no decision at 0.8 V, ss_cold, once both inputs were sampled

Cause: with both inputs on sampled nodes of about 10 fF plus the gate, the input pair's turn-on charge
pulls both gates down together. At ss_cold (1.4 V, -40 C), inputs at 0.81 and 0.80 V, the gates fell
93 and 74 mV, to about 0.72 V, against a threshold of 0.65 V (nfet_01v8, 2.4/0.5, 0.48 uA at 0.7 V
drain). x and y then fell too slowly, and q did not switch in the 30 ns that sae was high.
An nfet_01v8_lvt pair (0.55 V threshold there) did decide (3.4 ns), but its mismatch coefficient is
1.6 times larger, so it would need 2.6 times the area, and more charge on vref.
Fix: a 1 x 1 um MIM (about 2.6 fF) from each sampled node to tl, the tail's gate. tl rises while the
pair draws its charge, so the gates now move by about -12 mV at 0.8 V (ss_cold) and decide in 3.3 ns.
At high inputs the pull-down still dominates (tt, 1.7 V: about -330 mV), so the gates stay near VDD at
the most (1.97 V peak at 1.8 V, 1.7 V inputs).
