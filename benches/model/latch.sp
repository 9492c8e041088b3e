* model bench: the latch's input offset over mismatch, its sampling delay and its sampled noise

.include header.spice
.include cells.spice

* supply
vdd vdd 0 {vdd}

* String enable and code lines from kit inverters, each fed through 1 k; the code's sources hold the
* complement of its bits, and the control block sets them.
ven_i en_i 0 0
ren_i en_i en_r 1k
xinv_en en_r 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
vcode0 code0 0 {vdd}
rcode0 code0 b0_r 1k
xinv_b0 b0_r 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_2
vcode1 code1 0 {vdd}
rcode1 code1 b1_r 1k
xinv_b1 b1_r 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_2
vcode2 code2 0 {vdd}
rcode2 code2 b2_r 1k
xinv_b2 b2_r 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_2
vcode3 code3 0 {vdd}
rcode3 code3 b3_r 1k
xinv_b3 b3_r 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_2
vcode4 code4 0 {vdd}
rcode4 code4 b4_r 1k
xinv_b4 b4_r 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_2

* reference
xstring en vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27
+ t28 t29 t30 t31 ref_string
xtree t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ b0 b1 b2 b3 b4 vref vdd 0 ref_tree
* the rest of the macro's 17 latch inputs on vref (22 fF each, the drawn latch's vn and inn wiring with its
* sample and compensation capacitors and the switches' junctions) and the line outside the cells, 18 fF
cin_other vref 0 198f
cwire_vref vref 0 18f

* sae from the timer, as in a read: rd high, the dummy wordline rising at 3 ns through a kit buffer, so that
* sae has the edge of the timer's driver (W 6 / 2), into sense_timer beside it (10 um of line, 2 fF). The
* timer's lines carry the macro's load: these eight latches, the other nine latches' switches, tails, resets
* and compensation capacitors with the lines' stretch in each drawn latch (son 9 x (2.6 + 2.9) fF, sonb
* 9 x (3.0 + 2.3) fF, tl 9 x (7.5 + 5.82) fF, tlc 9 x (5.5 + 3.11) fF), and each line outside the cells (5 fF).
vrd_i rd_i 0 0
rrd_i rd_i rd_r 1k
xinv_rd rd_r 0 0 vdd vdd rd sky130_fd_sc_hd__inv_2
vdummy_i dummy_i 0 pwl(0 0 3n 0 3.5n {vdd})
rdummy_i dummy_i dummy_r 1k
xbuf_dummy dummy_r 0 0 vdd vdd wl_dummy sky130_fd_sc_hd__buf_2
cwire_dummy wl_dummy 0 16f
xtimer 0 rd 0 wl_dummy pchb wlen_r wlen_w sae wen vdd 0 rw_timer
cwire_sae sae 0 2f
xsense_timer sae son sonb tl tlc vdd 0 sense_timer
cother_son son 0 49.5f
cother_sonb sonb 0 47.7f
cother_tl tl 0 119.9f
cother_tlc tlc 0 77.5f
cwire_son son 0 5f
cwire_sonb sonb 0 5f
cwire_tl tl 0 5f
cwire_tlc tlc 0 5f

* Eight latches, each its own mismatch draw. Each input is a read bitline held at its level: a source through
* 20 k (a read stack's order of resistance) onto 35 fF (16 cells and the column's wire); each output drives the
* logic's input buffer and its wire. With slope set, a ramp in series makes the line fall through the sense
* instant as a read does (from 2 ns on, at its level when sae crosses VDD/2), so the latch's sampling delay
* shows as an offset.
.param level=0 slope=0 center=10n
vin1 base1 0 dc {level} ac 1
vramp1 in1 base1 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin1 in1 bl1 20k
cbl1 bl1 0 35f
xl1 bl1 vref son sonb tl tlc q1 vdd 0 sense_latch
xb1 q1 0 0 vdd vdd qb1 sky130_fd_sc_hd__buf_1
cq1 q1 0 20f
vin2 base2 0 {level}
vramp2 in2 base2 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin2 in2 bl2 20k
cbl2 bl2 0 35f
xl2 bl2 vref son sonb tl tlc q2 vdd 0 sense_latch
xb2 q2 0 0 vdd vdd qb2 sky130_fd_sc_hd__buf_1
cq2 q2 0 20f
vin3 base3 0 {level}
vramp3 in3 base3 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin3 in3 bl3 20k
cbl3 bl3 0 35f
xl3 bl3 vref son sonb tl tlc q3 vdd 0 sense_latch
xb3 q3 0 0 vdd vdd qb3 sky130_fd_sc_hd__buf_1
cq3 q3 0 20f
vin4 base4 0 {level}
vramp4 in4 base4 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin4 in4 bl4 20k
cbl4 bl4 0 35f
xl4 bl4 vref son sonb tl tlc q4 vdd 0 sense_latch
xb4 q4 0 0 vdd vdd qb4 sky130_fd_sc_hd__buf_1
cq4 q4 0 20f
vin5 base5 0 {level}
vramp5 in5 base5 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin5 in5 bl5 20k
cbl5 bl5 0 35f
xl5 bl5 vref son sonb tl tlc q5 vdd 0 sense_latch
xb5 q5 0 0 vdd vdd qb5 sky130_fd_sc_hd__buf_1
cq5 q5 0 20f
vin6 base6 0 {level}
vramp6 in6 base6 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin6 in6 bl6 20k
cbl6 bl6 0 35f
xl6 bl6 vref son sonb tl tlc q6 vdd 0 sense_latch
xb6 q6 0 0 vdd vdd qb6 sky130_fd_sc_hd__buf_1
cq6 q6 0 20f
vin7 base7 0 {level}
vramp7 in7 base7 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin7 in7 bl7 20k
cbl7 bl7 0 35f
xl7 bl7 vref son sonb tl tlc q7 vdd 0 sense_latch
xb7 q7 0 0 vdd vdd qb7 sky130_fd_sc_hd__buf_1
cq7 q7 0 20f
vin8 base8 0 {level}
vramp8 in8 base8 pwl(0 {slope*(center-2n)} 2n {slope*(center-2n)} {center+10n} {-slope*10n})
rin8 in8 bl8 20k
cbl8 bl8 0 35f
xl8 bl8 vref son sonb tl tlc q8 vdd 0 sense_latch
xb8 q8 0 0 vdd vdd qb8 sky130_fd_sc_hd__buf_1
cq8 q8 0 20f

.control
set num_threads=1
* Vectors that live across analyses are made in the constants plot; each analysis makes a plot of its own.
op
setplot const
let supply = op1.v(vdd)
let half = supply / 2

let c = 0
let bit = 0
let weight = 1
let drive = 0
let reference = 0
let low = vector(8) * 0
let high = vector(8) * 0
let trial = vector(8) * 0
let ones = vector(8) * 0
let step = 0
let n = 0
let index = 0
let input = 0
let value = 0
let width = 0
let early = 0
let late = 0
let line = 0
let rate = 0
let falling = 0

* Offset at codes 6, 30 and 18 with the lines still, then at code 18 with the lines falling at 0.05 V/ns. Each
* latch's input (bitline less vref) is searched in eight halvings of -128 to +128 mV, every trial a fresh
* transient from the operating point, so no decision leaves charge for the next. A latch that says 1 saw the
* bitline under its threshold, so its next trial is higher. A last transient at the found level gives the
* line less vref just before the sense instant (sae at VDD/2), extrapolated from 0.3 and 0.1 ns before it.
* Code 118 stands for code 18 with the lines falling: near the codes where the replica's read of 1 flips (13 to
* 16 with the sense core extracted), since the switches' conductance, and so the delay, depends on the level.
foreach code 6 30 18 118
  let c = $code
  if c ge 100
    let c = c - 100
    let falling = 1
    alterparam slope = 0.05e9
    reset
    tran 0.1n 40n
    meas tran sense when v(sae)=half rise=1
    alterparam center = $&sense
    reset
  end
  let bit = 0
  let weight = 1
  while bit lt 5
    let drive = supply * (1 - (floor(c / weight) % 2))
    alter vcode$&bit dc = $&drive
    let weight = weight * 2
    let bit = bit + 1
  end
  op
  let reference = v(vref)
  let low = vector(8) * 0 - 0.128
  let high = vector(8) * 0 + 0.128
  let step = 0
  while step le 8
    let trial = (low + high) / 2
    let n = 1
    while n le 8
      let index = n - 1
      let input = reference + trial[index]
      alter vin$&n dc = $&input
      let n = n + 1
    end
    tran 0.1n 40n
    if step lt 8
      let n = 1
      while n le 8
        let index = n - 1
        meas tran decided find v(q$&n) at=38n
        let ones[index] = decided gt half
        let n = n + 1
      end
      let low = low + ones * (trial - low)
      let high = high - (1 - ones) * (high - trial)
    end
    let step = step + 1
  end
  meas tran sense when v(sae)=half rise=1
  let early = sense - 0.3n
  let late = sense - 0.1n
  let n = 1
  while n le 8
    let index = n - 1
    meas tran line_early find v(bl$&n) at=$&early
    meas tran line_late find v(bl$&n) at=$&late
    meas tran reference_late find v(vref) at=$&late
    let line = line_late + (line_late - line_early) / 2
    let value = line - reference_late
    let rate = (line_late - line_early) / 0.2n
    let width = high[index] - low[index]
    echo "offset $&falling $&c $&reference $&n $&value $&width $&rate"
    let n = n + 1
  end
end

* Noise sampled on the first latch's input capacitors while it samples (sae low) at code 6, the bitline at
* the tap: the total from 1 kHz to 100 GHz, an estimate of the noise that the latch takes at its sense instant
alterparam slope = 0
reset
alter vin1 dc = $&reference
* the analysis leaves its integrated totals in the current plot
noise v(xl1.vp, xl1.vn) vin1 dec 20 1k 100g
let sampled = onoise_total
echo "noise $&sampled"
rusage all
.endc
.end
