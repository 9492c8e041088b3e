v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference string} 0 -620 0 0 0.5 0.5 {}
T {64 equal res_high_po units from vdd to the foot, t[k] = VDD/2 + k*VDD/64; the NMOS foot
switch turns the string off (en = 0). A dummy unit at each end keeps the end units matched.} 0 -570 0 0 0.2 0.2 {}
C {ipin.sym} 0 -500 0 0 {name=p1 lab=en}
C {iopin.sym} 0 -480 0 0 {name=p2 lab=vdd}
C {iopin.sym} 0 -460 0 0 {name=p3 lab=vss}
C {opin.sym} 0 -440 0 0 {name=p4 lab=t0}
C {opin.sym} 0 -420 0 0 {name=p5 lab=t1}
C {opin.sym} 0 -400 0 0 {name=p6 lab=t2}
C {opin.sym} 0 -380 0 0 {name=p7 lab=t3}
C {opin.sym} 0 -360 0 0 {name=p8 lab=t4}
C {opin.sym} 0 -340 0 0 {name=p9 lab=t5}
C {opin.sym} 0 -320 0 0 {name=p10 lab=t6}
C {opin.sym} 0 -300 0 0 {name=p11 lab=t7}
C {opin.sym} 0 -280 0 0 {name=p12 lab=t8}
C {opin.sym} 0 -260 0 0 {name=p13 lab=t9}
C {opin.sym} 0 -240 0 0 {name=p14 lab=t10}
C {opin.sym} 0 -220 0 0 {name=p15 lab=t11}
C {opin.sym} 0 -200 0 0 {name=p16 lab=t12}
C {opin.sym} 0 -180 0 0 {name=p17 lab=t13}
C {opin.sym} 0 -160 0 0 {name=p18 lab=t14}
C {opin.sym} 0 -140 0 0 {name=p19 lab=t15}
C {opin.sym} 0 -120 0 0 {name=p20 lab=t16}
C {opin.sym} 0 -100 0 0 {name=p21 lab=t17}
C {opin.sym} 0 -80 0 0 {name=p22 lab=t18}
C {opin.sym} 0 -60 0 0 {name=p23 lab=t19}
C {opin.sym} 0 -40 0 0 {name=p24 lab=t20}
C {opin.sym} 0 -20 0 0 {name=p25 lab=t21}
C {opin.sym} 0 0 0 0 {name=p26 lab=t22}
C {opin.sym} 0 20 0 0 {name=p27 lab=t23}
C {opin.sym} 0 40 0 0 {name=p28 lab=t24}
C {opin.sym} 0 60 0 0 {name=p29 lab=t25}
C {opin.sym} 0 80 0 0 {name=p30 lab=t26}
C {opin.sym} 0 100 0 0 {name=p31 lab=t27}
C {opin.sym} 0 120 0 0 {name=p32 lab=t28}
C {opin.sym} 0 140 0 0 {name=p33 lab=t29}
C {opin.sym} 0 160 0 0 {name=p34 lab=t30}
C {opin.sym} 0 180 0 0 {name=p35 lab=t31}
T {unit: W 0.69 (not the minimum 0.35) for matching; L 1.85 gives about 1.39 k at 27 C
(a 409 ohm head and 472 ohm per um of body), 89 k in all: 20 uA at tt 1.8 V.} 200 -560 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -440 0 0 {name=RDT W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -470 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 300 -410 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=l3 lab=vss}
T {dummy} 340 -450 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 -340 0 0 {name=R63 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -370 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 300 -310 0 1 {name=l5 lab=t31}
C {lab_pin.sym} 280 -340 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -240 0 0 {name=R62 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -270 0 1 {name=l7 lab=t31}
C {lab_pin.sym} 300 -210 0 1 {name=l8 lab=t30}
C {lab_pin.sym} 280 -240 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -140 0 0 {name=R61 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -170 0 1 {name=l10 lab=t30}
C {lab_pin.sym} 300 -110 0 1 {name=l11 lab=t29}
C {lab_pin.sym} 280 -140 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -40 0 0 {name=R60 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -70 0 1 {name=l13 lab=t29}
C {lab_pin.sym} 300 -10 0 1 {name=l14 lab=t28}
C {lab_pin.sym} 280 -40 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 60 0 0 {name=R59 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 30 0 1 {name=l16 lab=t28}
C {lab_pin.sym} 300 90 0 1 {name=l17 lab=t27}
C {lab_pin.sym} 280 60 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 160 0 0 {name=R58 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 130 0 1 {name=l19 lab=t27}
C {lab_pin.sym} 300 190 0 1 {name=l20 lab=t26}
C {lab_pin.sym} 280 160 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R57 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 230 0 1 {name=l22 lab=t26}
C {lab_pin.sym} 300 290 0 1 {name=l23 lab=t25}
C {lab_pin.sym} 280 260 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -440 0 0 {name=R56 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -470 0 1 {name=l25 lab=t25}
C {lab_pin.sym} 440 -410 0 1 {name=l26 lab=t24}
C {lab_pin.sym} 420 -440 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -340 0 0 {name=R55 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -370 0 1 {name=l28 lab=t24}
C {lab_pin.sym} 440 -310 0 1 {name=l29 lab=t23}
C {lab_pin.sym} 420 -340 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -240 0 0 {name=R54 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -270 0 1 {name=l31 lab=t23}
C {lab_pin.sym} 440 -210 0 1 {name=l32 lab=t22}
C {lab_pin.sym} 420 -240 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -140 0 0 {name=R53 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -170 0 1 {name=l34 lab=t22}
C {lab_pin.sym} 440 -110 0 1 {name=l35 lab=t21}
C {lab_pin.sym} 420 -140 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 -40 0 0 {name=R52 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 -70 0 1 {name=l37 lab=t21}
C {lab_pin.sym} 440 -10 0 1 {name=l38 lab=t20}
C {lab_pin.sym} 420 -40 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 60 0 0 {name=R51 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 30 0 1 {name=l40 lab=t20}
C {lab_pin.sym} 440 90 0 1 {name=l41 lab=t19}
C {lab_pin.sym} 420 60 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 160 0 0 {name=R50 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 130 0 1 {name=l43 lab=t19}
C {lab_pin.sym} 440 190 0 1 {name=l44 lab=t18}
C {lab_pin.sym} 420 160 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 440 260 0 0 {name=R49 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 440 230 0 1 {name=l46 lab=t18}
C {lab_pin.sym} 440 290 0 1 {name=l47 lab=t17}
C {lab_pin.sym} 420 260 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -440 0 0 {name=R48 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -470 0 1 {name=l49 lab=t17}
C {lab_pin.sym} 580 -410 0 1 {name=l50 lab=t16}
C {lab_pin.sym} 560 -440 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -340 0 0 {name=R47 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -370 0 1 {name=l52 lab=t16}
C {lab_pin.sym} 580 -310 0 1 {name=l53 lab=t15}
C {lab_pin.sym} 560 -340 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -240 0 0 {name=R46 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -270 0 1 {name=l55 lab=t15}
C {lab_pin.sym} 580 -210 0 1 {name=l56 lab=t14}
C {lab_pin.sym} 560 -240 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -140 0 0 {name=R45 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -170 0 1 {name=l58 lab=t14}
C {lab_pin.sym} 580 -110 0 1 {name=l59 lab=t13}
C {lab_pin.sym} 560 -140 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -40 0 0 {name=R44 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -70 0 1 {name=l61 lab=t13}
C {lab_pin.sym} 580 -10 0 1 {name=l62 lab=t12}
C {lab_pin.sym} 560 -40 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 60 0 0 {name=R43 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 30 0 1 {name=l64 lab=t12}
C {lab_pin.sym} 580 90 0 1 {name=l65 lab=t11}
C {lab_pin.sym} 560 60 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 160 0 0 {name=R42 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 130 0 1 {name=l67 lab=t11}
C {lab_pin.sym} 580 190 0 1 {name=l68 lab=t10}
C {lab_pin.sym} 560 160 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 260 0 0 {name=R41 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 230 0 1 {name=l70 lab=t10}
C {lab_pin.sym} 580 290 0 1 {name=l71 lab=t9}
C {lab_pin.sym} 560 260 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -440 0 0 {name=R40 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -470 0 1 {name=l73 lab=t9}
C {lab_pin.sym} 720 -410 0 1 {name=l74 lab=t8}
C {lab_pin.sym} 700 -440 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -340 0 0 {name=R39 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -370 0 1 {name=l76 lab=t8}
C {lab_pin.sym} 720 -310 0 1 {name=l77 lab=t7}
C {lab_pin.sym} 700 -340 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -240 0 0 {name=R38 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -270 0 1 {name=l79 lab=t7}
C {lab_pin.sym} 720 -210 0 1 {name=l80 lab=t6}
C {lab_pin.sym} 700 -240 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -140 0 0 {name=R37 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -170 0 1 {name=l82 lab=t6}
C {lab_pin.sym} 720 -110 0 1 {name=l83 lab=t5}
C {lab_pin.sym} 700 -140 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 -40 0 0 {name=R36 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 -70 0 1 {name=l85 lab=t5}
C {lab_pin.sym} 720 -10 0 1 {name=l86 lab=t4}
C {lab_pin.sym} 700 -40 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 60 0 0 {name=R35 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 30 0 1 {name=l88 lab=t4}
C {lab_pin.sym} 720 90 0 1 {name=l89 lab=t3}
C {lab_pin.sym} 700 60 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 160 0 0 {name=R34 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 130 0 1 {name=l91 lab=t3}
C {lab_pin.sym} 720 190 0 1 {name=l92 lab=t2}
C {lab_pin.sym} 700 160 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 260 0 0 {name=R33 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 230 0 1 {name=l94 lab=t2}
C {lab_pin.sym} 720 290 0 1 {name=l95 lab=t1}
C {lab_pin.sym} 700 260 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -440 0 0 {name=R32 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -470 0 1 {name=l97 lab=t1}
C {lab_pin.sym} 860 -410 0 1 {name=l98 lab=t0}
C {lab_pin.sym} 840 -440 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -340 0 0 {name=R31 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -370 0 1 {name=l100 lab=t0}
C {lab_pin.sym} 860 -310 0 1 {name=l101 lab=n31}
C {lab_pin.sym} 840 -340 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -240 0 0 {name=R30 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -270 0 1 {name=l103 lab=n31}
C {lab_pin.sym} 860 -210 0 1 {name=l104 lab=n30}
C {lab_pin.sym} 840 -240 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -140 0 0 {name=R29 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -170 0 1 {name=l106 lab=n30}
C {lab_pin.sym} 860 -110 0 1 {name=l107 lab=n29}
C {lab_pin.sym} 840 -140 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 -40 0 0 {name=R28 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 -70 0 1 {name=l109 lab=n29}
C {lab_pin.sym} 860 -10 0 1 {name=l110 lab=n28}
C {lab_pin.sym} 840 -40 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 60 0 0 {name=R27 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 30 0 1 {name=l112 lab=n28}
C {lab_pin.sym} 860 90 0 1 {name=l113 lab=n27}
C {lab_pin.sym} 840 60 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 160 0 0 {name=R26 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 130 0 1 {name=l115 lab=n27}
C {lab_pin.sym} 860 190 0 1 {name=l116 lab=n26}
C {lab_pin.sym} 840 160 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 860 260 0 0 {name=R25 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 860 230 0 1 {name=l118 lab=n26}
C {lab_pin.sym} 860 290 0 1 {name=l119 lab=n25}
C {lab_pin.sym} 840 260 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -440 0 0 {name=R24 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -470 0 1 {name=l121 lab=n25}
C {lab_pin.sym} 1000 -410 0 1 {name=l122 lab=n24}
C {lab_pin.sym} 980 -440 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -340 0 0 {name=R23 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -370 0 1 {name=l124 lab=n24}
C {lab_pin.sym} 1000 -310 0 1 {name=l125 lab=n23}
C {lab_pin.sym} 980 -340 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -240 0 0 {name=R22 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -270 0 1 {name=l127 lab=n23}
C {lab_pin.sym} 1000 -210 0 1 {name=l128 lab=n22}
C {lab_pin.sym} 980 -240 0 0 {name=l129 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -140 0 0 {name=R21 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -170 0 1 {name=l130 lab=n22}
C {lab_pin.sym} 1000 -110 0 1 {name=l131 lab=n21}
C {lab_pin.sym} 980 -140 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 -40 0 0 {name=R20 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -70 0 1 {name=l133 lab=n21}
C {lab_pin.sym} 1000 -10 0 1 {name=l134 lab=n20}
C {lab_pin.sym} 980 -40 0 0 {name=l135 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 60 0 0 {name=R19 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 30 0 1 {name=l136 lab=n20}
C {lab_pin.sym} 1000 90 0 1 {name=l137 lab=n19}
C {lab_pin.sym} 980 60 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 160 0 0 {name=R18 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 130 0 1 {name=l139 lab=n19}
C {lab_pin.sym} 1000 190 0 1 {name=l140 lab=n18}
C {lab_pin.sym} 980 160 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 260 0 0 {name=R17 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 230 0 1 {name=l142 lab=n18}
C {lab_pin.sym} 1000 290 0 1 {name=l143 lab=n17}
C {lab_pin.sym} 980 260 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -440 0 0 {name=R16 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -470 0 1 {name=l145 lab=n17}
C {lab_pin.sym} 1140 -410 0 1 {name=l146 lab=n16}
C {lab_pin.sym} 1120 -440 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -340 0 0 {name=R15 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -370 0 1 {name=l148 lab=n16}
C {lab_pin.sym} 1140 -310 0 1 {name=l149 lab=n15}
C {lab_pin.sym} 1120 -340 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -240 0 0 {name=R14 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -270 0 1 {name=l151 lab=n15}
C {lab_pin.sym} 1140 -210 0 1 {name=l152 lab=n14}
C {lab_pin.sym} 1120 -240 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -140 0 0 {name=R13 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -170 0 1 {name=l154 lab=n14}
C {lab_pin.sym} 1140 -110 0 1 {name=l155 lab=n13}
C {lab_pin.sym} 1120 -140 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 -40 0 0 {name=R12 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -70 0 1 {name=l157 lab=n13}
C {lab_pin.sym} 1140 -10 0 1 {name=l158 lab=n12}
C {lab_pin.sym} 1120 -40 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 60 0 0 {name=R11 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 30 0 1 {name=l160 lab=n12}
C {lab_pin.sym} 1140 90 0 1 {name=l161 lab=n11}
C {lab_pin.sym} 1120 60 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 160 0 0 {name=R10 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 130 0 1 {name=l163 lab=n11}
C {lab_pin.sym} 1140 190 0 1 {name=l164 lab=n10}
C {lab_pin.sym} 1120 160 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1140 260 0 0 {name=R9 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1140 230 0 1 {name=l166 lab=n10}
C {lab_pin.sym} 1140 290 0 1 {name=l167 lab=n9}
C {lab_pin.sym} 1120 260 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 -440 0 0 {name=R8 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -470 0 1 {name=l169 lab=n9}
C {lab_pin.sym} 1280 -410 0 1 {name=l170 lab=n8}
C {lab_pin.sym} 1260 -440 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 -340 0 0 {name=R7 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -370 0 1 {name=l172 lab=n8}
C {lab_pin.sym} 1280 -310 0 1 {name=l173 lab=n7}
C {lab_pin.sym} 1260 -340 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 -240 0 0 {name=R6 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -270 0 1 {name=l175 lab=n7}
C {lab_pin.sym} 1280 -210 0 1 {name=l176 lab=n6}
C {lab_pin.sym} 1260 -240 0 0 {name=l177 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 -140 0 0 {name=R5 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -170 0 1 {name=l178 lab=n6}
C {lab_pin.sym} 1280 -110 0 1 {name=l179 lab=n5}
C {lab_pin.sym} 1260 -140 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 -40 0 0 {name=R4 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -70 0 1 {name=l181 lab=n5}
C {lab_pin.sym} 1280 -10 0 1 {name=l182 lab=n4}
C {lab_pin.sym} 1260 -40 0 0 {name=l183 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 60 0 0 {name=R3 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 30 0 1 {name=l184 lab=n4}
C {lab_pin.sym} 1280 90 0 1 {name=l185 lab=n3}
C {lab_pin.sym} 1260 60 0 0 {name=l186 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 160 0 0 {name=R2 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 130 0 1 {name=l187 lab=n3}
C {lab_pin.sym} 1280 190 0 1 {name=l188 lab=n2}
C {lab_pin.sym} 1260 160 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 260 0 0 {name=R1 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 230 0 1 {name=l190 lab=n2}
C {lab_pin.sym} 1280 290 0 1 {name=l191 lab=n1}
C {lab_pin.sym} 1260 260 0 0 {name=l192 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 -440 0 0 {name=R0 W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -470 0 1 {name=l193 lab=n1}
C {lab_pin.sym} 1420 -410 0 1 {name=l194 lab=foot}
C {lab_pin.sym} 1400 -440 0 0 {name=l195 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 -340 0 0 {name=RDB W=0.69 L=1.85 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -370 0 1 {name=l196 lab=foot}
C {lab_pin.sym} 1420 -310 0 1 {name=l197 lab=foot}
C {lab_pin.sym} 1400 -340 0 0 {name=l198 lab=vss}
T {dummy} 1460 -350 0 0 0.15 0.15 {}
T {foot switch: W 8 L 0.5, about 0.3 k on; it lifts t0 by 0.1 LSB,
L above minimum to keep its leakage at ff_hot low when off} 1420 -180 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -40 0 0 {name=MEN W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -40 0 0 {name=l199 lab=en}
C {lab_pin.sym} 1480 -70 0 1 {name=l200 lab=foot}
C {lab_pin.sym} 1480 -40 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 1480 -10 0 1 {name=l202 lab=vss}
