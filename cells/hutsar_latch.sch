v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: 8 um2 at W/L 32, whose gm over the
cross-coupled pairs keeps their mismatch off
the input (16 um by 1 um gave more offset)
MT: clocked tail, decision within 2 ns at ss} -100 470 0 0 0.2 0.2 {}
T {M3, M4: 4 um2, short for fast regeneration;
at 2 um2 the latch held most of the offset
at ff, 125 C, 1.08 V (failure note 30)
M5, M6: 4 um2, as M3 and M4} 330 470 0 0 0.2 0.2 {}
T {MR1 to MR4: reset to VDD, MR3 and MR4
clear the memory on X1 and X2
CWO1, CWO2: latch node wires} 760 470 0 0 0.2 0.2 {}
T {IA, IB, JA, JB: two inverters a side keep
the SR state off O1 and O2} 1180 470 0 0 0.2 0.2 {}
T {SA1 to SB4: set and reset NAND gates
of the SR latch, minimum size} 1620 470 0 0 0.2 0.2 {}
T {BA, BB: first buffer stage
BC, BD: drive the sequencer input
and its wire
CWQ, CWQB: output wires} 2020 470 0 0 0.2 0.2 {}
C {ipin.sym} -100 200 0 0 {name=p1 lab=INP}
C {ipin.sym} -100 410 0 0 {name=p2 lab=INN}
C {ipin.sym} -100 380 0 0 {name=p3 lab=STROBE}
C {opin.sym} 2480 -270 0 0 {name=p4 lab=Q}
C {opin.sym} 2480 170 0 0 {name=p5 lab=QB}
C {iopin.sym} -100 -440 0 1 {name=p6 lab=VDD}
C {iopin.sym} -100 440 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -100 0 1 {name=M5
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -100 0 0 {name=M6
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 1 {name=M3
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 60 0 0 {name=M4
l=0.5u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M1
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 200 0 1 {name=M2
l=0.5u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 320 0 0 {name=MT
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 350 60 0 0 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 60 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 530 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 600 -40 0 0 {name=l5 sig_type=std_logic lab=O1}
C {lab_wire.sym} 600 0 0 0 {name=l6 sig_type=std_logic lab=O2}
C {lab_wire.sym} 680 260 0 0 {name=l7 sig_type=std_logic lab=TL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MR1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MR3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 1 {name=MR2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 100 0 1 {name=MR4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 300 150 0 0 {name=l8 sig_type=std_logic lab=X1}
C {lab_wire.sym} 900 150 0 0 {name=l9 sig_type=std_logic lab=X2}
C {sg13g2_pr/cap_cpara.sym} 620 -170 0 0 {name=CWO1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 -120 3 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 60 0 0 {name=CWO2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 900 110 3 0 {name=l11 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -330 0 0 {name=IAP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -210 0 0 {name=IAN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1240 -160 3 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 110 0 0 {name=IBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 230 0 0 {name=IBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1240 60 1 0 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -330 0 0 {name=JAP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -210 0 0 {name=JAN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1460 -160 3 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 110 0 0 {name=JBP
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 230 0 0 {name=JBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1460 60 1 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1330 -270 0 0 {name=l16 sig_type=std_logic lab=I1}
C {lab_wire.sym} 1330 170 0 0 {name=l17 sig_type=std_logic lab=I2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -330 0 0 {name=SA1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 -210 0 0 {name=SA3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -330 0 0 {name=SA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -120 0 0 {name=SA4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 110 0 0 {name=SB1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 230 0 0 {name=SB3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 110 0 0 {name=SB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 320 0 0 {name=SB4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1680 60 1 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 60 1 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1860 -70 3 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 -210 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 230 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1550 -270 0 0 {name=l23 sig_type=std_logic lab=SN}
C {lab_wire.sym} 1550 170 0 0 {name=l24 sig_type=std_logic lab=RN}
C {lab_wire.sym} 1840 -170 0 0 {name=l25 sig_type=std_logic lab=SA}
C {lab_wire.sym} 1840 270 0 0 {name=l26 sig_type=std_logic lab=SB}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -330 0 0 {name=BAP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 -210 0 0 {name=BAN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2080 -160 3 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 110 0 0 {name=BBP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2060 230 0 0 {name=BBN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2080 60 1 0 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -330 0 0 {name=BCP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -210 0 0 {name=BCN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 -160 3 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 110 0 0 {name=BDP
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 230 0 0 {name=BDN
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2300 60 1 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 1960 -270 0 0 {name=l31 sig_type=std_logic lab=QI}
C {lab_wire.sym} 1960 170 0 0 {name=l32 sig_type=std_logic lab=QBI}
C {lab_wire.sym} 2170 -270 0 0 {name=l33 sig_type=std_logic lab=QD}
C {lab_wire.sym} 2170 170 0 0 {name=l34 sig_type=std_logic lab=QBD}
C {sg13g2_pr/cap_cpara.sym} 2400 -210 0 0 {name=CWQ model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 -160 3 0 {name=l35 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2400 230 0 0 {name=CWQB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2400 280 3 0 {name=l36 sig_type=std_logic lab=VSS}
N -100 -440 2300 -440 {lab=VDD}
N -100 440 2300 440 {lab=VSS}
N 440 -100 440 -130 {lab=VDD}
N 440 -130 440 -440 {lab=VDD}
N 760 -100 760 -130 {lab=VDD}
N 760 -130 760 -440 {lab=VDD}
N 600 320 600 350 {lab=VSS}
N 600 350 600 440 {lab=VSS}
N 440 60 350 60 {lab=VSS}
N 760 60 850 60 {lab=VSS}
N 440 200 530 200 {lab=VSS}
N 760 200 670 200 {lab=VSS}
N 440 -70 440 -40 {lab=O1}
N 440 -40 440 30 {lab=O1}
N 760 -70 760 0 {lab=O2}
N 760 0 760 30 {lab=O2}
N 480 -100 500 -100 {lab=O2}
N 500 -100 500 60 {lab=O2}
N 500 60 480 60 {lab=O2}
N 720 -100 700 -100 {lab=O1}
N 700 -100 700 60 {lab=O1}
N 700 60 720 60 {lab=O1}
N 440 -40 700 -40 {lab=O1}
N 760 0 500 0 {lab=O2}
N 440 90 440 150 {lab=X1}
N 440 150 440 170 {lab=X1}
N 760 90 760 150 {lab=X2}
N 760 150 760 170 {lab=X2}
N 440 230 440 260 {lab=TL}
N 440 260 600 260 {lab=TL}
N 600 260 760 260 {lab=TL}
N 760 260 760 230 {lab=TL}
N 600 260 600 290 {lab=TL}
N -100 200 400 200 {lab=INP}
N -100 410 820 410 {lab=INN}
N 820 410 820 200 {lab=INN}
N 820 200 800 200 {lab=INN}
N 220 -100 220 -130 {lab=VDD}
N 220 -130 220 -440 {lab=VDD}
N 980 -100 980 -130 {lab=VDD}
N 980 -130 980 -440 {lab=VDD}
N 120 100 120 70 {lab=VDD}
N 120 70 120 -440 {lab=VDD}
N 1080 100 1080 70 {lab=VDD}
N 1080 70 1080 -440 {lab=VDD}
N 220 -70 220 -40 {lab=O1}
N 220 -40 440 -40 {lab=O1}
N 980 -70 980 0 {lab=O2}
N 980 0 760 0 {lab=O2}
N 120 130 120 150 {lab=X1}
N 120 150 440 150 {lab=X1}
N 1080 130 1080 150 {lab=X2}
N 1080 150 760 150 {lab=X2}
N -100 380 1140 380 {lab=STROBE}
N 180 -100 160 -100 {lab=STROBE}
N 160 -100 160 380 {lab=STROBE}
N 80 100 60 100 {lab=STROBE}
N 60 100 60 380 {lab=STROBE}
N 560 320 540 320 {lab=STROBE}
N 540 320 540 380 {lab=STROBE}
N 1020 -100 1040 -100 {lab=STROBE}
N 1040 -100 1040 380 {lab=STROBE}
N 1120 100 1140 100 {lab=STROBE}
N 1140 100 1140 380 {lab=STROBE}
N 620 -200 620 -220 {lab=O1}
N 620 -220 700 -220 {lab=O1}
N 620 -140 620 -120 {lab=VSS}
N 900 30 900 0 {lab=O2}
N 900 90 900 110 {lab=VSS}
N 1240 -330 1240 -360 {lab=VDD}
N 1240 -210 1240 -180 {lab=VSS}
N 1240 -360 1240 -440 {lab=VDD}
N 1240 -180 1240 -160 {lab=VSS}
N 1200 -330 1200 -210 {lab=O1}
N 1240 -300 1240 -240 {lab=I1}
N 1240 110 1240 80 {lab=VDD}
N 1240 230 1240 260 {lab=VSS}
N 1240 80 1240 60 {lab=VDD}
N 1240 260 1240 440 {lab=VSS}
N 1200 110 1200 230 {lab=O2}
N 1240 140 1240 200 {lab=I2}
N 1460 -330 1460 -360 {lab=VDD}
N 1460 -210 1460 -180 {lab=VSS}
N 1460 -360 1460 -440 {lab=VDD}
N 1460 -180 1460 -160 {lab=VSS}
N 1420 -330 1420 -210 {lab=I1}
N 1460 -300 1460 -240 {lab=SN}
N 1460 110 1460 80 {lab=VDD}
N 1460 230 1460 260 {lab=VSS}
N 1460 80 1460 60 {lab=VDD}
N 1460 260 1460 440 {lab=VSS}
N 1420 110 1420 230 {lab=I2}
N 1460 140 1460 200 {lab=RN}
N 700 -100 700 -240 {lab=O1}
N 700 -240 1200 -240 {lab=O1}
N 980 0 1160 0 {lab=O2}
N 1160 0 1160 170 {lab=O2}
N 1160 170 1200 170 {lab=O2}
N 1240 -270 1420 -270 {lab=I1}
N 1240 170 1420 170 {lab=I2}
N 1680 -330 1680 -360 {lab=VDD}
N 1680 -360 1680 -440 {lab=VDD}
N 1860 -330 1860 -360 {lab=VDD}
N 1860 -360 1860 -440 {lab=VDD}
N 1680 110 1680 80 {lab=VDD}
N 1680 80 1680 60 {lab=VDD}
N 1860 110 1860 80 {lab=VDD}
N 1860 80 1860 60 {lab=VDD}
N 1860 -120 1860 -90 {lab=VSS}
N 1860 -90 1860 -70 {lab=VSS}
N 1860 320 1860 350 {lab=VSS}
N 1860 350 1860 440 {lab=VSS}
N 1680 -210 1730 -210 {lab=VSS}
N 1680 230 1730 230 {lab=VSS}
N 1460 -270 1620 -270 {lab=SN}
N 1640 -330 1620 -330 {lab=SN}
N 1620 -330 1620 -210 {lab=SN}
N 1620 -210 1640 -210 {lab=SN}
N 1460 170 1620 170 {lab=RN}
N 1640 110 1620 110 {lab=RN}
N 1620 110 1620 230 {lab=RN}
N 1620 230 1640 230 {lab=RN}
N 1680 -300 1680 -270 {lab=QI}
N 1680 -270 1680 -240 {lab=QI}
N 1860 -300 1860 -270 {lab=QI}
N 1860 -270 1780 -270 {lab=QI}
N 1780 -270 1680 -270 {lab=QI}
N 1680 -180 1680 -170 {lab=SA}
N 1680 -170 1860 -170 {lab=SA}
N 1860 -170 1860 -150 {lab=SA}
N 1680 140 1680 170 {lab=QBI}
N 1680 170 1680 200 {lab=QBI}
N 1860 140 1860 170 {lab=QBI}
N 1860 170 1800 170 {lab=QBI}
N 1800 170 1680 170 {lab=QBI}
N 1680 260 1680 270 {lab=SB}
N 1680 270 1860 270 {lab=SB}
N 1860 270 1860 290 {lab=SB}
N 1820 -330 1800 -330 {lab=QBI}
N 1800 -330 1800 -120 {lab=QBI}
N 1800 -120 1820 -120 {lab=QBI}
N 1800 -120 1800 170 {lab=QBI}
N 1820 110 1780 110 {lab=QI}
N 1780 110 1780 320 {lab=QI}
N 1780 320 1820 320 {lab=QI}
N 1780 -270 1780 110 {lab=QI}
N 2080 -330 2080 -360 {lab=VDD}
N 2080 -210 2080 -180 {lab=VSS}
N 2080 -360 2080 -440 {lab=VDD}
N 2080 -180 2080 -160 {lab=VSS}
N 2040 -330 2040 -210 {lab=QI}
N 2080 -300 2080 -240 {lab=QD}
N 2080 110 2080 80 {lab=VDD}
N 2080 230 2080 260 {lab=VSS}
N 2080 80 2080 60 {lab=VDD}
N 2080 260 2080 440 {lab=VSS}
N 2040 110 2040 230 {lab=QBI}
N 2080 140 2080 200 {lab=QBD}
N 2300 -330 2300 -360 {lab=VDD}
N 2300 -210 2300 -180 {lab=VSS}
N 2300 -360 2300 -440 {lab=VDD}
N 2300 -180 2300 -160 {lab=VSS}
N 2260 -330 2260 -210 {lab=QD}
N 2300 -300 2300 -240 {lab=Q}
N 2300 110 2300 80 {lab=VDD}
N 2300 230 2300 260 {lab=VSS}
N 2300 80 2300 60 {lab=VDD}
N 2300 260 2300 440 {lab=VSS}
N 2260 110 2260 230 {lab=QBD}
N 2300 140 2300 200 {lab=QB}
N 1860 -270 2040 -270 {lab=QI}
N 1860 170 2040 170 {lab=QBI}
N 2080 -270 2260 -270 {lab=QD}
N 2080 170 2260 170 {lab=QBD}
N 2300 -270 2480 -270 {lab=Q}
N 2300 170 2480 170 {lab=QB}
N 2400 -240 2400 -270 {lab=Q}
N 2400 -180 2400 -160 {lab=VSS}
N 2400 200 2400 170 {lab=QB}
N 2400 260 2400 280 {lab=VSS}
