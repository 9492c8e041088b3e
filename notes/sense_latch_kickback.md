# sense_latch: kickback of the input pair onto the sampled reference

Cause: when the tail turns on, the input pair goes from off to strong inversion and draws its channel
charge from its gates. With a 14 fF sample capacitor, vs (sampled vref) fell 360 mV and inp (35 fF bitline)
210 mV at tt, 1.5 V, and a 5 mV input was decided wrongly. With 26 fF the ramp offset was still -18 mV.
Fix: the kick cannot be made small (a 5 mV move would need about 0.8 pF a latch), so vs is made to match the
bitline instead: a 3.6 x 3.6 um MIM (29 fF) plus the gate gives 33 to 38 fF, and both inputs move alike
(ss_cold, 1.2 V: vs -116 mV, inp -120 mV; +14 to +20 mV on vs from the switch as sae rises). Nominal
offset at tt, 1.5 V: -3.8 mV (3.6 um capacitor); with 3.2 um it was -26 mV.

Still open:
- vref load: 17 such inputs, the wire and the tree give 0.69 to 0.80 pF at 1 MHz (limit 0.6 pF).
- The balance depends on the bitline's capacitance tracking the MIM over corners. With the bench's fixed
  35 fF bitline, a 10 mV input above vref is decided wrongly at fs_cold (1.2 V), q does not rise for
  10 mV below vref at ff_hot (1.5 V), and at ss_cold (1.2 V) one direction takes 9.8 ns, the other 1.6 ns.
- Mismatch: six tt_mm samples of latch_offset gave 17.2, -14.3, -5.6, -1.3, 1.7, -4.2 mV (sigma about
  10 mV), above the 20 mV at 3 sigma.
- At ss_cold, with both inputs at 0.8 V the NMOS pair does not decide within 20 ns.
