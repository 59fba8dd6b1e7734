v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -160 -420 0 0 0.6 0.6 {}
T {early STAGE1 rise
starts the CLKA fall} 30 -170 0 0 0.2 0.2 {}
T {weak on purpose:
slows the CLKA rise
to even the duty cycle} 30 20 0 0 0.2 0.2 {}
T {STAGE2 rise fast
enough for the edge} 230 -170 0 0 0.2 0.2 {}
T {STAGE2 fall
for the CLKA fall} 230 20 0 0 0.2 0.2 {}
T {turns MP4 off early
for the CLKA fall} 430 -170 0 0 0.2 0.2 {}
T {sharp STAGE3 fall
sets the CLKA edge} 430 20 0 0 0.2 0.2 {}
T {39 ps CLKA rise at ss
on the drawn spine} 630 -170 0 0 0.2 0.2 {}
T {small to unload STAGE3,
CLKA low 466 ps at ss} 630 20 0 0 0.2 0.2 {}
T {CLKD taken from STAGE1, lagging CLKA fall:
rises 0.91 ns after CLK at ss, inside the period} 180 400 0 0 0.25 0.25 {}
T {l=0.34u pair sets the CLKD lag} 180 480 0 0 0.25 0.25 {}
T {MP7/MN7 and MP8/MN8 sized for the 37.4 fF
of the tree root, DCLK buffer and route} 620 480 0 0 0.25 0.25 {}

C {ipin.sym} -120 -50 0 0 {name=p1 lab=CLK}
C {opin.sym} 720 -50 0 0 {name=p2 lab=CLKA}
C {opin.sym} 920 250 0 0 {name=p3 lab=CLKD}
C {iopin.sym} -120 -180 0 1 {name=p4 lab=AVDD}
C {iopin.sym} -120 80 0 1 {name=p5 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=45u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 20 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -20 -100 -20 -50 {lab=CLK}
N -20 -50 -20 0 {lab=CLK}
N 20 -70 20 -50 {lab=STAGE1}
N 20 -50 20 -30 {lab=STAGE1}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP2 l=0.13u w=52u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=0.13u w=38u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -100 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 180 -100 180 -50 {lab=STAGE1}
N 180 -50 180 0 {lab=STAGE1}
N 220 -70 220 -50 {lab=STAGE2}
N 220 -50 220 -30 {lab=STAGE2}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP3 l=0.13u w=76u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN3 l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -100 0 1 {name=l5 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 380 -100 380 -50 {lab=STAGE2}
N 380 -50 380 0 {lab=STAGE2}
N 420 -70 420 -50 {lab=STAGE3}
N 420 -50 420 -30 {lab=STAGE3}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP4 l=0.13u w=290u ng=58 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN4 l=0.13u w=36u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -100 0 1 {name=l7 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 580 -100 580 -50 {lab=STAGE3}
N 580 -50 580 0 {lab=STAGE3}
N 620 -70 620 -50 {lab=CLKA}
N 620 -50 620 -30 {lab=CLKA}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP5 l=0.34u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MN5 l=0.34u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 200 0 1 {name=l9 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 220 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 180 200 180 250 {lab=STAGE1}
N 180 250 180 300 {lab=STAGE1}
N 220 230 220 250 {lab=DELAY1}
N 220 250 220 270 {lab=DELAY1}

C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP6 l=0.34u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN6 l=0.34u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 200 0 1 {name=l11 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 420 300 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 380 200 380 250 {lab=DELAY1}
N 380 250 380 300 {lab=DELAY1}
N 420 230 420 250 {lab=DELAY2}
N 420 250 420 270 {lab=DELAY2}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 200 0 1 {name=l13 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 300 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 580 200 580 250 {lab=DELAY2}
N 580 250 580 300 {lab=DELAY2}
N 620 230 620 250 {lab=DELAY3}
N 620 250 620 270 {lab=DELAY3}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 200 0 1 {name=l15 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 820 300 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 780 200 780 250 {lab=DELAY3}
N 780 250 780 300 {lab=DELAY3}
N 820 230 820 250 {lab=CLKD}
N 820 250 820 270 {lab=CLKD}

N -120 -180 20 -180 {lab=AVDD}
N 20 -180 220 -180 {lab=AVDD}
N 220 -180 420 -180 {lab=AVDD}
N 420 -180 620 -180 {lab=AVDD}
N 620 -180 1100 -180 {lab=AVDD}
N -120 80 20 80 {lab=VSS}
N 20 80 220 80 {lab=VSS}
N 220 80 420 80 {lab=VSS}
N 420 80 620 80 {lab=VSS}
N 620 80 1000 80 {lab=VSS}
N 20 -130 20 -180 {lab=AVDD}
N 20 30 20 80 {lab=VSS}
N 220 -130 220 -180 {lab=AVDD}
N 220 30 220 80 {lab=VSS}
N 420 -130 420 -180 {lab=AVDD}
N 420 30 420 80 {lab=VSS}
N 620 -130 620 -180 {lab=AVDD}
N 620 30 620 80 {lab=VSS}

N 1100 -180 1100 150 {lab=AVDD}
N 1100 150 820 150 {lab=AVDD}
N 820 150 620 150 {lab=AVDD}
N 620 150 420 150 {lab=AVDD}
N 420 150 220 150 {lab=AVDD}
N 1000 80 1000 350 {lab=VSS}
N 1000 350 820 350 {lab=VSS}
N 820 350 620 350 {lab=VSS}
N 620 350 420 350 {lab=VSS}
N 420 350 220 350 {lab=VSS}
N 220 170 220 150 {lab=AVDD}
N 220 330 220 350 {lab=VSS}
N 420 170 420 150 {lab=AVDD}
N 420 330 420 350 {lab=VSS}
N 620 170 620 150 {lab=AVDD}
N 620 330 620 350 {lab=VSS}
N 820 170 820 150 {lab=AVDD}
N 820 330 820 350 {lab=VSS}

N -120 -50 -20 -50 {lab=CLK}
N 20 -50 100 -50 {lab=STAGE1}
N 100 -50 180 -50 {lab=STAGE1}
N 220 -50 380 -50 {lab=STAGE2}
N 420 -50 580 -50 {lab=STAGE3}
N 620 -50 720 -50 {lab=CLKA}
C {lab_pin.sym} 100 -50 0 0 {name=l17 sig_type=std_logic lab=STAGE1}
C {lab_pin.sym} 300 -50 0 0 {name=l18 sig_type=std_logic lab=STAGE2}
C {lab_pin.sym} 500 -50 0 0 {name=l19 sig_type=std_logic lab=STAGE3}

N 100 -50 100 250 {lab=STAGE1}
N 100 250 180 250 {lab=STAGE1}
N 220 250 380 250 {lab=DELAY1}
N 420 250 580 250 {lab=DELAY2}
N 620 250 780 250 {lab=DELAY3}
N 820 250 920 250 {lab=CLKD}
C {lab_pin.sym} 300 250 0 0 {name=l20 sig_type=std_logic lab=DELAY1}
C {lab_pin.sym} 500 250 0 0 {name=l21 sig_type=std_logic lab=DELAY2}
C {lab_pin.sym} 700 250 0 0 {name=l22 sig_type=std_logic lab=DELAY3}
