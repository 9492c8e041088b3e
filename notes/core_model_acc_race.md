# Behavioural core sampled the address at the strobe edge

Symptom: in the first Icarus run every write landed one address early and reads returned the word written
before; calibrations with a finite f0 came out wrong (cal_code 15 instead of 10 for thresholds 7 and 13).

Cause: yarrow_ctrl raises acc and loads a, d, rd, wr, rep at the same rising edge. The behavioural core in
rtl/tb/core_model.sv captured a and d in `always @(posedge acc)`, which runs before the nonblocking updates of
that edge, so it saw the previous cycle's address and data.

Fix: the model opens its wordline 1 ns after acc (a decoder delay) and captures a, d and the access kind
there; it senses 20 ns after acc and lands a write at the fall of acc, counting any core input that moved
while the wordline was open. The transistor core has the same order by construction (rw_timer delays the
wordline after acc).
