v {xschem version=3.4.7 file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Reference ladder} -300 -1960 0 0 0.6 0.6 {}
T {dummy end units, each carries
a Kelvin sense line and no current} 60 -1800 0 0 0.25 0.25 {}
T {units 24u x 1.3u, 17 ohm each:
272 ohm string at tt, 295 ohm at ss,
1.2 mA from REFP} 60 -1700 0 0 0.25 0.25 {}
T {cmim 50u x 50u, 3.75 pF per tap:
9 uA at 484 MHz into tap 8 moves it 0.2 mV, but the
comparators' kickback at the CLKA fall sets the size,
tap 8 within 1.7 mV peak at ff with the Nyquist tone} 360 -1000 0 0 0.25 0.25 {}

C {ipin.sym} -240 -1650 0 0 {name=p1 lab=REFP}
C {opin.sym} -240 -1780 0 1 {name=p2 lab=REFPS}
C {ipin.sym} -240 -50 0 0 {name=p3 lab=REFN}
C {opin.sym} -240 80 0 1 {name=p4 lab=REFNS}
C {opin.sym} -240 -150 0 1 {name=p5 lab=TAP1}
C {opin.sym} -240 -250 0 1 {name=p6 lab=TAP2}
C {opin.sym} -240 -350 0 1 {name=p7 lab=TAP3}
C {opin.sym} -240 -450 0 1 {name=p8 lab=TAP4}
C {opin.sym} -240 -550 0 1 {name=p9 lab=TAP5}
C {opin.sym} -240 -650 0 1 {name=p10 lab=TAP6}
C {opin.sym} -240 -750 0 1 {name=p11 lab=TAP7}
C {opin.sym} -240 -850 0 1 {name=p12 lab=TAP8}
C {opin.sym} -240 -950 0 1 {name=p13 lab=TAP9}
C {opin.sym} -240 -1050 0 1 {name=p14 lab=TAP10}
C {opin.sym} -240 -1150 0 1 {name=p15 lab=TAP11}
C {opin.sym} -240 -1250 0 1 {name=p16 lab=TAP12}
C {opin.sym} -240 -1350 0 1 {name=p17 lab=TAP13}
C {opin.sym} -240 -1450 0 1 {name=p18 lab=TAP14}
C {opin.sym} -240 -1550 0 1 {name=p19 lab=TAP15}
C {iopin.sym} 300 150 0 0 {name=p20 lab=VSS}

C {sg13g2_pr/rppd.sym} 0 -1700 0 0 {name=RDUMMYP w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1600 0 0 {name=R16 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1500 0 0 {name=R15 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1400 0 0 {name=R14 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1300 0 0 {name=R13 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1200 0 0 {name=R12 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1100 0 0 {name=R11 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -1000 0 0 {name=R10 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=R9 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=R8 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=R7 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=R6 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R5 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=R4 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R3 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R2 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R1 w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDUMMYN w=24u l=1.3u model=rppd body=VSS spiceprefix=X b=0 m=1}

N 0 -1730 0 -1780 {lab=REFPS}
N 0 -1780 -240 -1780 {lab=REFPS}
N 0 30 0 80 {lab=REFNS}
N 0 80 -240 80 {lab=REFNS}

N 0 -1670 0 -1650 {lab=REFP}
N 0 -1650 0 -1630 {lab=REFP}
N 0 -1650 -240 -1650 {lab=REFP}
N 0 -70 0 -50 {lab=REFN}
N 0 -50 0 -30 {lab=REFN}
N 0 -50 -240 -50 {lab=REFN}

C {sg13g2_pr/cap_cmim.sym} 200 -1520 0 0 {name=C15 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -1570 0 -1550 {lab=TAP15}
N 0 -1550 0 -1530 {lab=TAP15}
N -240 -1550 0 -1550 {lab=TAP15}
N 0 -1550 200 -1550 {lab=TAP15}
N 200 -1490 300 -1490 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -1420 0 0 {name=C14 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -1470 0 -1450 {lab=TAP14}
N 0 -1450 0 -1430 {lab=TAP14}
N -240 -1450 0 -1450 {lab=TAP14}
N 0 -1450 200 -1450 {lab=TAP14}
N 200 -1390 300 -1390 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -1320 0 0 {name=C13 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -1370 0 -1350 {lab=TAP13}
N 0 -1350 0 -1330 {lab=TAP13}
N -240 -1350 0 -1350 {lab=TAP13}
N 0 -1350 200 -1350 {lab=TAP13}
N 200 -1290 300 -1290 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -1220 0 0 {name=C12 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -1270 0 -1250 {lab=TAP12}
N 0 -1250 0 -1230 {lab=TAP12}
N -240 -1250 0 -1250 {lab=TAP12}
N 0 -1250 200 -1250 {lab=TAP12}
N 200 -1190 300 -1190 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -1120 0 0 {name=C11 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -1170 0 -1150 {lab=TAP11}
N 0 -1150 0 -1130 {lab=TAP11}
N -240 -1150 0 -1150 {lab=TAP11}
N 0 -1150 200 -1150 {lab=TAP11}
N 200 -1090 300 -1090 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -1020 0 0 {name=C10 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -1070 0 -1050 {lab=TAP10}
N 0 -1050 0 -1030 {lab=TAP10}
N -240 -1050 0 -1050 {lab=TAP10}
N 0 -1050 200 -1050 {lab=TAP10}
N 200 -990 300 -990 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -920 0 0 {name=C9 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -970 0 -950 {lab=TAP9}
N 0 -950 0 -930 {lab=TAP9}
N -240 -950 0 -950 {lab=TAP9}
N 0 -950 200 -950 {lab=TAP9}
N 200 -890 300 -890 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -820 0 0 {name=C8 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -870 0 -850 {lab=TAP8}
N 0 -850 0 -830 {lab=TAP8}
N -240 -850 0 -850 {lab=TAP8}
N 0 -850 200 -850 {lab=TAP8}
N 200 -790 300 -790 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -720 0 0 {name=C7 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -770 0 -750 {lab=TAP7}
N 0 -750 0 -730 {lab=TAP7}
N -240 -750 0 -750 {lab=TAP7}
N 0 -750 200 -750 {lab=TAP7}
N 200 -690 300 -690 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -620 0 0 {name=C6 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -670 0 -650 {lab=TAP6}
N 0 -650 0 -630 {lab=TAP6}
N -240 -650 0 -650 {lab=TAP6}
N 0 -650 200 -650 {lab=TAP6}
N 200 -590 300 -590 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -520 0 0 {name=C5 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -570 0 -550 {lab=TAP5}
N 0 -550 0 -530 {lab=TAP5}
N -240 -550 0 -550 {lab=TAP5}
N 0 -550 200 -550 {lab=TAP5}
N 200 -490 300 -490 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -420 0 0 {name=C4 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -470 0 -450 {lab=TAP4}
N 0 -450 0 -430 {lab=TAP4}
N -240 -450 0 -450 {lab=TAP4}
N 0 -450 200 -450 {lab=TAP4}
N 200 -390 300 -390 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -320 0 0 {name=C3 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -370 0 -350 {lab=TAP3}
N 0 -350 0 -330 {lab=TAP3}
N -240 -350 0 -350 {lab=TAP3}
N 0 -350 200 -350 {lab=TAP3}
N 200 -290 300 -290 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -220 0 0 {name=C2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -270 0 -250 {lab=TAP2}
N 0 -250 0 -230 {lab=TAP2}
N -240 -250 0 -250 {lab=TAP2}
N 0 -250 200 -250 {lab=TAP2}
N 200 -190 300 -190 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -120 0 0 {name=C1 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
N 0 -170 0 -150 {lab=TAP1}
N 0 -150 0 -130 {lab=TAP1}
N -240 -150 0 -150 {lab=TAP1}
N 0 -150 200 -150 {lab=TAP1}
N 200 -90 300 -90 {lab=VSS}

N 300 -1490 300 -1390 {lab=VSS}
N 300 -1390 300 -1290 {lab=VSS}
N 300 -1290 300 -1190 {lab=VSS}
N 300 -1190 300 -1090 {lab=VSS}
N 300 -1090 300 -990 {lab=VSS}
N 300 -990 300 -890 {lab=VSS}
N 300 -890 300 -790 {lab=VSS}
N 300 -790 300 -690 {lab=VSS}
N 300 -690 300 -590 {lab=VSS}
N 300 -590 300 -490 {lab=VSS}
N 300 -490 300 -390 {lab=VSS}
N 300 -390 300 -290 {lab=VSS}
N 300 -290 300 -190 {lab=VSS}
N 300 -190 300 -90 {lab=VSS}
N 300 -90 300 150 {lab=VSS}
