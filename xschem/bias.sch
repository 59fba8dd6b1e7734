v {xschem version=3.4.5 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Constant-gm bias} -760 -460 0 0 0.5 0.5 {}

C {iopin.sym} -760 -300 0 1 {name=p1 lab=AVDD}
C {opin.sym} 900 -100 0 0 {name=p2 lab=VBN}
C {iopin.sym} -760 600 0 1 {name=p3 lab=VSS}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 1 {name=MP2 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP1 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long mirror: low Vsg at ss hot,
flat against supply} 340 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP3 l=4u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copies the core current
to VBN} 660 -230 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 1 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gm/ID 17 at 5 uA,
weak to moderate inversion} 60 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {K = 8 units of MN1} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 100 0 0 {name=RB1 w=0.5u l=6.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 200 0 0 {name=RB2 w=0.5u l=6.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 300 0 0 {name=RB3 w=0.5u l=6.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=RB4 w=0.5u l=6.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 320 500 0 0 {name=RB5 w=0.5u l=6.7u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {five preamp load units:
I = n Vt ln8 / 5 RL} 360 80 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MU l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail unit: 5 uA
at tt, 27 C} 640 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CB model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
T {0.6 pF holds VBN
against tail kickback} 830 -20 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -600 -200 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {start-up pull-up,
under 1 uA} -550 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=MS2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of MN1: sinks 5 uA,
so SU sits near VSS
once running} -560 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=MS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {kicks the mirror on
while SU is high} -260 30 0 0 0.2 0.2 {}

C {lab_pin.sym} 320 -200 0 1 {name=l1 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 620 -200 0 1 {name=l2 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -580 -200 0 1 {name=l3 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} -20 -200 0 0 {name=l4 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 320 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=VSS}

N -760 -300 -580 -300 {lab=AVDD}
N -580 -300 -20 -300 {lab=AVDD}
N -20 -300 320 -300 {lab=AVDD}
N 320 -300 620 -300 {lab=AVDD}
N -580 -230 -580 -300 {lab=AVDD}
N -20 -230 -20 -300 {lab=AVDD}
N 320 -230 320 -300 {lab=AVDD}
N 620 -230 620 -300 {lab=AVDD}
N -760 600 -680 600 {lab=VSS}
N -680 600 -580 600 {lab=VSS}
N -580 600 -280 600 {lab=VSS}
N -280 600 -20 600 {lab=VSS}
N -20 600 320 600 {lab=VSS}
N 320 600 620 600 {lab=VSS}
N 620 600 800 600 {lab=VSS}
N -580 30 -580 600 {lab=VSS}
N -280 30 -280 600 {lab=VSS}
N -20 30 -20 600 {lab=VSS}
N 320 530 320 600 {lab=VSS}
N 620 30 620 600 {lab=VSS}
N 800 30 800 600 {lab=VSS}

N 20 -200 20 -150 {lab=PB}
N 20 -150 280 -150 {lab=PB}
N 280 -200 280 -150 {lab=PB}
N 280 -150 320 -150 {lab=PB}
N 320 -170 320 -150 {lab=PB}
N 320 -150 320 -30 {lab=PB}
N 320 -150 580 -150 {lab=PB}
N 580 -150 580 -200 {lab=PB}
C {lab_pin.sym} 320 -150 0 1 {name=l10 sig_type=std_logic lab=PB}

N -20 -170 -20 -100 {lab=NB}
N -20 -100 -20 -30 {lab=NB}
N -20 -100 20 -100 {lab=NB}
N 20 -100 20 0 {lab=NB}
N 20 0 280 0 {lab=NB}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=NB}

N 320 30 320 50 {lab=NR}
N 320 50 320 70 {lab=NR}
C {lab_pin.sym} 320 50 0 1 {name=l12 sig_type=std_logic lab=NR}
N 320 130 320 150 {lab=R1}
N 320 150 320 170 {lab=R1}
C {lab_pin.sym} 320 150 0 1 {name=l13 sig_type=std_logic lab=R1}
N 320 230 320 250 {lab=R2}
N 320 250 320 270 {lab=R2}
C {lab_pin.sym} 320 250 0 1 {name=l14 sig_type=std_logic lab=R2}
N 320 330 320 350 {lab=R3}
N 320 350 320 370 {lab=R3}
C {lab_pin.sym} 320 350 0 1 {name=l15 sig_type=std_logic lab=R3}
N 320 430 320 450 {lab=R4}
N 320 450 320 470 {lab=R4}
C {lab_pin.sym} 320 450 0 1 {name=l16 sig_type=std_logic lab=R4}

N 620 -170 620 -100 {lab=VBN}
N 620 -100 620 -30 {lab=VBN}
N 620 -100 580 -100 {lab=VBN}
N 580 -100 580 0 {lab=VBN}
N 620 -100 800 -100 {lab=VBN}
N 800 -100 800 -30 {lab=VBN}
N 800 -100 900 -100 {lab=VBN}

N -620 -200 -680 -200 {lab=VSS}
N -680 -200 -680 600 {lab=VSS}
N -580 -170 -580 -100 {lab=SU}
N -580 -100 -580 -30 {lab=SU}
N -580 -100 -340 -100 {lab=SU}
N -340 -100 -340 0 {lab=SU}
N -340 0 -320 0 {lab=SU}
C {lab_pin.sym} -580 -100 0 0 {name=l17 sig_type=std_logic lab=SU}
N -620 0 -660 0 {lab=NB}
C {lab_pin.sym} -660 0 0 0 {name=l18 sig_type=std_logic lab=NB}
N -280 -30 -280 -80 {lab=PB}
C {lab_pin.sym} -280 -80 0 1 {name=l19 sig_type=std_logic lab=PB}
