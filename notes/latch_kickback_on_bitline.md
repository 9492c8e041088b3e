# Latch kickback moved the read bitline by 370 mV

Seen: in the first run of the whole core at tt (calibration only, plain ngspice of the macro deck in mode 3),
the replica's read bitline holding a 0 sat at 1.83 V until sae rose and then fell to 1.46 V within 2 ns, while
the sampled reference was 1.58 to 1.62 V. The replica latch read 1, so the f0 search stopped at 20 instead of
32 and calibration set code 10. The f1 search saw the bitline at 0.76 V, under VDD/2, so f1 clamped at 0.

Cause: the first sense latch sampled only its reference input. Its bitline input is the gate of a 2.4/0.5
input device, and when the tail turns on the input pair's channel charge is drawn from the 35 fF bitline.

Fix: the latch samples both inputs through matched switches that open at sae, so the kick of the input pair
lands on two equal sampled nodes and reaches neither the bitline nor the shared reference.
