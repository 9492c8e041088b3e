# Read swing outside its window

Seen: first cut (t_s load W 2): swing 396 mV at fs_cold, under 400 mV. Raised to W 2.4 with the dummy row
later by its new enable load: 727 mV at tt (over 700) and 676 mV at ss_cold, which took RBL 19 mV below
VDD/2 + 2 LSB at the sense instant.

Cause: the swing sits in a narrow window: 0.45 to 0.7 V at tt, 0.4 to 0.656 V at 1.4 V, and any change of
the dummy row's timing moves it.

Fix: t_s load W 1.75 (L 1) in rw_timer: swing 599 mV at tt, 576 mV at ss_cold, 462 mV at fs_cold and
625 mV at ff_hot (timer_order, column 0 of a row of ones). Retune this one device after any change to the dummy row.
