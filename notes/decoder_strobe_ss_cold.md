# Strobe to wordline over 8 ns at ss_cold

Seen: with t_dec set to 2.9 ns at tt (long-L chain, L 1.25), acc to rwl was 8.11 ns at ss_cold, over the
8 ns limit (t_dec 7.06 ns there).

Cause: both the chain and the decoder gates slow by about 2.4x from tt to ss_cold (1.4 V, -40 C), so
"about 3 ns at tt" leaves no room at ss_cold.

Fix: chain L 1.15: t_dec 2.5 ns at tt and 6.2 ns at ss_cold; acc to rwl 2.95 ns and 7.22 ns.
