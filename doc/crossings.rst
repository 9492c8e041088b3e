Crossings
=========

Corners that no row of the specification names, run once outside CI (``make crossings``, configuration
``sweeps/crossings.toml``), and the margin with the code found at one end of the supply and temperature
ranges and read at the other (``make cross-margin``, second review S1). Every figure here is from the
schematic netlists, without mismatch (nominal devices), and names the run that made it. Failures are
recorded as they came. Every run here was made on the design before the shared sense timing and the redrawn
sense latch, and none has been repeated on the design as it stands, whose benches simulate the four drawn
cells of the sense core extracted.

The crossings
-------------

=====================  =======  =====  =====  =========  =============================
crossing               process  VDD    temp   res, cap   why
=====================  =======  =====  =====  =========  =============================
ff_hot_1v4             ff       1.4 V  85 C   low        leakage against the least drive
fs_hot_1v4             fs       1.4 V  85 C   high       weak NMOS hot: the smallest read swing
ss_cold_res_low        ss       1.4 V  -40 C  low        slow gates against fast string and wires
ff_cold_res_high       ff       1.8 V  -40 C  high       the fastest gates against slow string and wires
=====================  =======  =====  =====  =========  =============================

Run: ``signoff sim -j 3 sweeps/crossings.toml margin snm decoder --corner
ff_hot_1v4,fs_hot_1v4,ss_cold_res_low,ff_cold_res_high`` (8 min 19 s, beside other runs), with the sense
instant of ``notes/sense_instant_tracking.md`` and before the periphery's sleep state was built.

=====================  ===========  ======  ======  ======  =====  ==========  ========  ==========  ============
crossing               margin (mV)  V_lo    V_hi    swing   f1     stored 1    SNM       decoder     acc to rwl
                                    (mV)    (mV)    (mV)           low (mV)    (mV)      wrong rows  (ns)
=====================  ===========  ======  ======  ======  =====  ==========  ========  ==========  ============
ff_hot_1v4             159.8        988.7   1413.2  424     11     1013        556.4     0           4.61
fs_hot_1v4             141.2        1056.9  1411.3  354     14     1039        527.5     0           5.05
ss_cold_res_low        269.6        819.7   1410.2  591     4      1037        628.6     0           7.25
ff_cold_res_high       286.9        1165.2  1814.2  649     9      1254        715.4     0           2.45
=====================  ===========  ======  ======  ======  =====  ==========  ========  ==========  ============

Swing is V_hi less V_lo of column 0 reading 0xFFFF at the sense instant; "stored 1 low" is the lowest a
read leaves a stored 1 on the read row (no read flipped a cell). Every read margin meets the
specification's 40 mV and every SNM its limit; the decoder raised only the addressed row at each crossing.

Found: at fs_hot_1v4 the swing is 354 mV, under the 400 mV that the margin budget keeps (the read current
falls hot while the timer's gate delays do not). The margin there is still 141 mV. Listed in
signoff/pending (``corner_crossings``).

The second run below repeated these benches on the design of 2026-12-25 08:33 UTC and added the macro and standby
benches.

The crossings before the shared sense timing (2026-12-25 08:33 UTC)
-------------------------------------------------------------------

The two commands of ``make crossings``, run side by side: ``signoff sim -j 2 sweeps/crossings.toml margin snm
decoder --corner ff_hot_1v4,fs_hot_1v4,ss_cold_res_low,ff_cold_res_high --samples 0`` and the same for
standby (``-j 1``) and for macro (``-j 4``), schematic netlists, nominal devices, with the sleep state and
the sense instant of that day, on the design before the shared sense timing and the redrawn latch: each
latch made its own switch timing, and the benches simulated the sense core's schematics.

=====================  ===========  ======  ======  =====  ===========  ==========  ======  ==========  ============
crossing               margin (mV)  V_lo    V_hi    f1     latch        stored 1    SNM     decoder     acc to rwl
                                    (mV)    (mV)           offset (mV)  low (mV)    (mV)    wrong rows  (ns)
=====================  ===========  ======  ======  =====  ===========  ==========  ======  ==========  ============
ff_hot_1v4             149.6        989.5   1413.0  11     19.1         1017        556.4   0           4.63
fs_hot_1v4             127.1        1057.4  1411.3  14     24.5         1041        527.5   0           5.10
ss_cold_res_low        268.8        821.2   1410.3  4      -2.3         1040        628.6   0           7.25
ff_cold_res_high       277.1        1165.1  1814.0  9      15.0         1260        715.4   0           2.45
=====================  ===========  ======  ======  =====  ===========  ==========  ======  ==========  ============

Every read margin meets the specification's 40 mV, every SNM its limit, and the decoder raised only the
addressed row at each crossing. The swing at fs_hot_1v4 is still 354 mV (V_hi less V_lo), under the 400 mV
that the margin budget keeps (``corner_crossings``).

Standby, the core's supply with the ladder off (limit 3 uA at ff_hot, 1.8 V, 85 C):

=====================  ==================  ==================  ==================
crossing               clock running (uA)  stopped low (uA)    stopped high (uA)
=====================  ==================  ==================  ==================
ff_hot_1v4             0.889               0.801               0.763
fs_hot_1v4             1.320               1.270               1.217
ss_cold_res_low        0.0035              0.0035              0.0035
ff_cold_res_high       0.0090              0.0091              0.0084
=====================  ==================  ==================  ==================

Macro, the whole core with the logic co-simulated (reset, calibration, checkerboard and inverse):

=====================  ========  ============  ======  ========  ======================
crossing               pattern   read access   ready   cal_f1,   analysis time (s)
                       (bits)    (ns)          (clk)   cal_code
=====================  ========  ============  ======  ========  ======================
ff_hot_1v4             512       4.338         25      11, 21    1,811                 
fs_hot_1v4             512       5.355         25      14, 23    1,833                 
ss_cold_res_low        512       6.083         25      5, 18     2,069                 
ff_cold_res_high       512       2.394         25      9, 20     2,105                 
=====================  ========  ============  ======  ========  ======================

Every crossing writes and reads all 512 bits, within the 40 ns access and the 40 clocks to ready. The macro
bench's stretch row also asks for two 1.2 V points, which signoff then ran at each crossing's process; they
mean nothing there (the crossing's supply is the point) and were stopped unfinished after about 25 minutes;
no figure of theirs is used.

Margin with the code found elsewhere (S1)
-----------------------------------------

Run: ``make cross-margin``: the margin bench at tt and at fs_cold's process, at 1.4 and 1.8 V and at -40 and
85 C (``signoff sim -j 4 signoff/yarrow.toml margin --corner tt,fs_cold --samples 0 --at vdd=1.4,1.8 --at
temp=-40,85``, 7 min 30 s; 2026-12-24, committed with 175f391, on the design before the shared sense timing
and the redrawn latch), then ``python3 -m yarrow.cross_margin`` on each pair of opposite ends. The
code found at one end is read at the other with the tap measured there, shifted by the code difference in
ideal steps of VDD/64; the latch offset is that of the reading end.

=========  ==================  ==================  ==========  =========  ==============  ============
process    code found at       read at             code found  code own   margin (mV)     own margin
=========  ==================  ==================  ==========  =========  ==============  ============
tt         1.4 V, -40 C        1.8 V, 85 C         19          21         202.1           258.3
tt         1.8 V, 85 C         1.4 V, -40 C        21          19         250.1           241.0
tt         1.8 V, -40 C        1.4 V, 85 C         19          22         105.1           170.7
tt         1.4 V, 85 C         1.8 V, -40 C        22          19         294.0           303.5
fs         1.4 V, -40 C        1.8 V, 85 C         21          22         194.9           223.0
fs         1.8 V, 85 C         1.4 V, -40 C        22          21         209.9           188.0
fs         1.8 V, -40 C        1.4 V, 85 C         21          23         97.4            141.2
fs         1.4 V, 85 C         1.8 V, -40 C        23          21         259.4           259.4
=========  ==================  ==================  ==========  =========  ==============  ============

On that design the worst, 97.4 mV (fs, found cold at 1.8 V and read hot at 1.4 V), met the specification's
40 mV. These are nominal devices; a mismatch sample's offset would come off each figure as it does in
read_margin.
