# Standby current: 12.2 uA at ff_hot against 3 uA

Seen: the standby bench (schematic, `signoff sim signoff/yarrow.toml standby --corner ff_hot`, seed 1) gives
12.21 uA with the clock running at 10 MHz, stopped low and stopped high alike, so standby_current is missed by
a factor of four. At tt the same bench gives 0.080 uA.

| case | ff_hot | tt |
|---|---|---|
| clock running, 10 MHz | 12.21 uA | 0.080 uA |
| clock stopped low | 12.21 uA | 0.080 uA |
| clock stopped high | 12.21 uA | 0.080 uA |

The three cases agree to better than 0.1 nA because the logic gates the access strobe, so no clock edge
reaches the core (R9): the core sits at its operating point for the whole run. This is the intended result of
the clock gate, not a bench that missed its clock. The bench checks that the clock runs or rests in each window.

The core's inputs are at the levels that reset gives them (all low), because yarrow_ctrl can reach its sleep
state only through a calibration. Sleep after a calibration or an access leaves rd, wr, rep, the address, the
data and the code where the last access left them. Transients of the core alone at ff_hot (300 ns from the
same start, inputs from plain sources, outside the sign-off and not committed) gave:

| core inputs | core current |
|---|---|
| all low (as in the bench) | 12.35 uA |
| after a calibration (rd, rep high, code 16) | 12.42 uA |
| after a read of word 5 (rd high, code 17) | 12.49 uA |
| after a write of 0x5555 to word 15 (wr high, code 16) | 13.16 uA |

So the bench's figure is up to about 0.8 uA (7 %) under the worst sleep state seen, and the standby bench
does not yet cover the levels that a write leaves. A single bitcell10t at ff_hot, idle, draws 3.16 nA from
its supply (0.86 uA for the 272 cells).

Cause: leakage of the periphery, which is built from minimum-length devices with no sleep state. The cells
hold 0.86 uA of it. The pending list still names the cells' leakage as the reason, which is wrong.

Fix: none in the bench, which now measures the whole core truly. The periphery needs a sleep state (gated
rails with keepers on the wordlines and read feet, or long-L and high-Vt devices in the leaky stages), with
each sleeping device's leakage checked by an operating point at ff_hot before it is built.
