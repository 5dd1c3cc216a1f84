v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MHP, MHN: HOLD edges in about 0.2 ns
into the 70 fF of the MSP and MDN gates} 160 180 0 0 0.2 0.2 {}
T {MOP, MON: ON follows HOLD
within 0.1 ns, so both halves
of the switch open together} 480 180 0 0 0.2 0.2 {}
T {MSN: 2 um, the short L has the kit's highest Vth
(5 nA/um off at ff_hot), hold leak near 10 nA
MDN, MDP: half of MSN and MSP, take back the
channel charge that the switch leaves on VH} 640 -400 0 0 0.2 0.2 {}
T {MSP: L 0.5 um lowers |Vth| (reverse short-channel
effect) for 0.5 to 0.8 V at ss_cold, off by 0.5 V in hold
MWT, MWH: well on VIN while tracking, against the
body effect, back on VDD within a few ns in hold} 1120 -400 0 0 0.2 0.2 {}
T {CH1, CH2: 2 pF each,
Metal5 plate on VSS
5 kohm and 4 pF settle
to 1 mV in 250 ns} 2470 -60 0 0 0.2 0.2 {}
T {CWI, CWH: input and VH wires,
100 um and 150 um
CWW: n-well of MSP, about 40 um2
CWO, CWB: ON and HOLD wires} 1790 230 0 0 0.2 0.2 {}
C {ipin.sym} -60 -300 0 0 {name=p1 lab=VIN}
C {opin.sym} 2560 -120 0 0 {name=p2 lab=VH}
C {ipin.sym} -60 60 0 0 {name=p3 lab=TRACK}
C {iopin.sym} -60 -420 0 1 {name=p4 lab=VDD}
C {iopin.sym} -60 420 0 1 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 0 0 0 {name=MHP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 120 0 0 {name=MHN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MOP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 120 0 0 {name=MON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 300 60 0 0 {name=l1 sig_type=std_logic lab=HOLD}
C {lab_wire.sym} 560 60 0 0 {name=l2 sig_type=std_logic lab=ON}
C {sg13g2_pr/cap_cpara.sym} 40 -240 0 0 {name=CWI model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 40 -190 3 0 {name=l3 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MSN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -200 2 1 {name=MSP
l=0.5u
w=16u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 900 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MDN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -20 0 0 {name=MDP
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 900 -20 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 -20 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 -230 0 0 {name=MWT
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -330 0 0 {name=MWH
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 1300 -200 0 0 {name=l7 sig_type=std_logic lab=WELL}
C {sg13g2_pr/cap_cpara.sym} 1500 -220 2 1 {name=CWW model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 -270 1 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1260 200 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1260 250 3 0 {name=l9 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1540 370 0 0 {name=CWO model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1760 0 0 0 {name=CWH model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2200 120 0 1 {name=CH1
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2440 120 0 1 {name=CH2
model=cap_cmim
w=36.5u
l=36.5u
m=1
spiceprefix=X}
N -60 -420 1720 -420 {lab=VDD}
N -60 420 2440 420 {lab=VSS}
N 140 0 140 -30 {lab=VDD}
N 140 120 140 150 {lab=VSS}
N 140 -30 140 -420 {lab=VDD}
N 140 150 140 420 {lab=VSS}
N 140 30 140 90 {lab=HOLD}
N 100 0 100 120 {lab=TRACK}
N 460 0 460 -30 {lab=VDD}
N 460 120 460 150 {lab=VSS}
N 460 -30 460 -420 {lab=VDD}
N 460 150 460 420 {lab=VSS}
N 460 30 460 90 {lab=ON}
N 420 0 420 120 {lab=HOLD}
N -60 60 100 60 {lab=TRACK}
N 140 60 420 60 {lab=HOLD}
N 380 60 380 300 {lab=HOLD}
N 380 300 1320 300 {lab=HOLD}
N 460 60 700 60 {lab=ON}
N 700 60 700 340 {lab=ON}
N 700 340 1660 340 {lab=ON}
N 40 -270 40 -300 {lab=VIN}
N 40 -210 40 -190 {lab=VSS}
N -60 -300 1380 -300 {lab=VIN}
N 820 -230 820 -300 {lab=VIN}
N 1080 -230 1080 -300 {lab=VIN}
N 820 -170 820 -120 {lab=VH}
N 1080 -170 1080 -120 {lab=VH}
N 820 -200 900 -200 {lab=VSS}
N 780 -200 740 -200 {lab=ON}
N 740 -200 740 340 {lab=ON}
N 1040 -200 980 -200 {lab=HOLD}
N 980 -200 980 300 {lab=HOLD}
N 820 -50 820 -120 {lab=VH}
N 820 10 820 40 {lab=VH}
N 820 40 950 40 {lab=VH}
N 950 40 950 -120 {lab=VH}
N 1080 -50 1080 -120 {lab=VH}
N 1080 10 1080 40 {lab=VH}
N 1080 40 1220 40 {lab=VH}
N 1220 40 1220 -120 {lab=VH}
N 820 -20 900 -20 {lab=VSS}
N 1080 -20 1160 -20 {lab=VDD}
N 780 -20 760 -20 {lab=HOLD}
N 760 -20 760 300 {lab=HOLD}
N 1040 -20 1010 -20 {lab=ON}
N 1010 -20 1010 340 {lab=ON}
N 1380 -230 1380 -200 {lab=WELL}
N 1720 -330 1720 -360 {lab=VDD}
N 1380 -260 1380 -300 {lab=VIN}
N 1720 -360 1720 -420 {lab=VDD}
N 1080 -200 1380 -200 {lab=WELL}
N 1380 -200 1380 -160 {lab=WELL}
N 1380 -160 1720 -160 {lab=WELL}
N 1720 -160 1720 -300 {lab=WELL}
N 1340 -230 1320 -230 {lab=HOLD}
N 1320 -230 1320 300 {lab=HOLD}
N 1680 -330 1660 -330 {lab=ON}
N 1660 -330 1660 340 {lab=ON}
N 1500 -190 1500 -160 {lab=WELL}
N 1500 -250 1500 -270 {lab=VSS}
N 1260 170 1260 150 {lab=HOLD}
N 1260 150 1320 150 {lab=HOLD}
N 1260 230 1260 250 {lab=VSS}
N 1540 340 1540 340 {lab=ON}
N 1540 400 1540 420 {lab=VSS}
N 820 -120 2560 -120 {lab=VH}
N 1760 -30 1760 -120 {lab=VH}
N 1760 30 1760 420 {lab=VSS}
N 2200 90 2200 -120 {lab=VH}
N 2200 150 2200 420 {lab=VSS}
N 2440 90 2440 -120 {lab=VH}
N 2440 150 2440 420 {lab=VSS}
