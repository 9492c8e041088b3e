# Kit PMOS with 16 fingers of 0.42 um fails its model check

Seen: sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 nf=16 (the dummy row's load) stopped ngspice at tt:
"Fatal: u0 at current temperature is not positive" for bin pshort_model.16.

Fix: the gate loads in spice/row_decoder.sp use one 0.42 um device with mult and m, which matches the
cells' own PMOS; fingered devices elsewhere keep 1.5 um or more a finger.
