* model bench: the string's taps and the small-signal capacitance of the read bitline's parts over the swing

.include header.spice
.include cells.spice

* supply
vdd vdd 0 {vdd}

* the string, enabled from a kit inverter fed through 1 k
ven_i en_i 0 0
ren_i en_i en_r 1k
xinv_en en_r 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xstring en vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 ref_string

* Each part on a read bitline, alone on its own node, as it stands between the wordline's rise and the sense
* instant: the selected cell holding 1 with its wordline high and its foot low, an idle cell (wordline low,
* foot high), the precharge off, and the latch sampling (son high, sonb and tl low) with its reference input at a tap. The
* write lines idle high. Each node is held by a bias source that carries a 1 V AC test signal; the part's
* capacitance is the imaginary part of that source's current over 2 pi f.
xselected vdd vdd 0 bl_selected vdd 0 vdd 0 bitcell10t
xidle vdd vdd 0 bl_idle 0 vdd vdd 0 bitcell10t
xprecharge vdd bl_precharge vdd rbl_precharge
xlatch bl_latch reference vdd 0 0 0 q vdd 0 sense_latch
xbuffer q 0 0 vdd vdd q_buffered sky130_fd_sc_hd__buf_1
.param level={vdd}
vselected bl_selected 0 dc {level} ac 1
vidle bl_idle 0 dc {level} ac 1
vprecharge bl_precharge 0 dc {level} ac 1
vlatch bl_latch 0 dc {level} ac 1
vreference reference 0 {0.75 * vdd}
.nodeset v(xselected.q)={vdd} v(xselected.qb)=0 v(xidle.q)=0 v(xidle.qb)={vdd}

.control
set num_threads=1
* vectors that live across analyses are made in the constants plot
op
setplot const
let supply = op1.v(vdd)
let k = 0
let tap = 0
while k lt 32
  let tap = op1.v(t$&k)
  echo "tap $&k $&tap"
  let k = k + 1
end
let frequency = 10e6
let level = 0
* nine levels from VDD/2 to VDD
let k = 0
while k le 8
  let level = supply * (0.5 + k / 16)
  alter vselected dc = $&level
  alter vidle dc = $&level
  alter vprecharge dc = $&level
  alter vlatch dc = $&level
  ac lin 1 $&frequency $&frequency
  let selected = -imag(i(vselected)) / (2 * pi * frequency)
  let idle = -imag(i(vidle)) / (2 * pi * frequency)
  let precharge = -imag(i(vprecharge)) / (2 * pi * frequency)
  let latch = -imag(i(vlatch)) / (2 * pi * frequency)
  echo "capacitance $&level $&selected $&idle $&precharge $&latch"
  let k = k + 1
end
rusage all
.endc
.end
