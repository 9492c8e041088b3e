# d_cosim with Verilator: one vector each way, at most 32 bits, highest bit first

Found while building rtl/yarrow_cosim.v with `ngspice vlnggen` (ngspice 45, Verilator 5.046).

- The shim vlnggen compiles in (scripts/src/verilator_shim.cpp) maps the k-th node of an A-line vector to bit
  (msb - k) of the Verilog port: the first node listed is the highest bit.
- It sets and tests bits with `1 << i` on an int; read from the shim (not tried), a port wider than 32 bits
  cannot work. The co-simulation top therefore keeps its input at 21 bits and its output at 32: 31 core
  signals and ready. A further output needs fewer bits elsewhere.
- Verilator runs without --timing here: the logic has no delays, and d_cosim adds its own output delay
  (parameter delay, 1 ns).
- `-Wall` is clean on yarrow_ctrl, the sequencer and the top; the sequencer's variables take their start
  values in an initial block (a declaration with an initial value that a process also writes is PROCASSINIT).
