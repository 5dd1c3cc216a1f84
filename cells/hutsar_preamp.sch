v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MENP, MENN: minimum size} 40 60 0 0 0.2 0.2 {}
T {MSW: under 1 mV drop
at 2.5 uA
RTOP, RBOT: 2.5 uA at tt,
VR 0.2 V above the NMOS
Vgs, where the NMOS pair
is on
MB1: long L for
mirror accuracy} 35 -430 0 0 0.2 0.2 {}
T {MOFFN, MOFFP:
hold NB low and
PB high when off
MB2: copies the
reference to the
PMOS mirror} 315 150 0 0 0.2 0.2 {}
T {MB3, MTP: tail 3x the reference (7.5 uA)} 1110 -500 0 0 0.2 0.2 {}
T {MP1, MP2: 5 um2 for 1.4 mV
pair sigma, W/L 20 for gain
at the bottom of the range} 700 -200 0 0 0.2 0.2 {}
T {MS: steers the PMOS tail to ground
above VR, so the loads never carry
both tails at the top of the range} 1440 -420 0 0 0.2 0.2 {}
T {MD1, MM1, MD2, MM2: weak inversion keeps B1 and B2 low
for PMOS headroom at 12.5 mV, 16 um2 for matching} 700 500 0 0 0.2 0.2 {}
T {MTN: tail 3x the reference
(7.5 uA)} 2200 260 0 0 0.2 0.2 {}
T {MN1, MN2: 6 um2 for 2.2 mV
pair sigma, W/L 24 for
weak inversion} 2310 60 0 0 0.2 0.2 {}
T {RLP, RLN: gain 6 at ss_cold
with 3.75 uA a side} 2200 -380 0 0 0.2 0.2 {}
T {CWP, CWN: input wires
CWB1, CWB2: fold wires
CWOP, CWON: output wires} 2200 320 0 0 0.2 0.2 {}
T {MCN: holds OUTN within about a threshold of INP,
so MN1 stays in saturation when INP is far above INN
and its channel charge stays off the held input
MCP: loads OUTP alike, gate on INP too, so X sees no
new gate; both off near balance; 4 um by 0.15 um for
2.5 mV of hold drift at ff_hot} 2200 -500 0 0 0.2 0.2 {}
C {ipin.sym} 600 -60 0 0 {name=p1 lab=INP}
C {ipin.sym} 600 -20 0 0 {name=p2 lab=INN}
C {opin.sym} 2420 -230 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2420 0 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -100 -100 0 0 {name=p5 lab=EN}
C {iopin.sym} -100 -520 0 1 {name=p6 lab=VDD}
C {iopin.sym} -100 480 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MENP
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=MENN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 120 -100 0 0 {name=l1 sig_type=std_logic lab=ENB}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -430 0 0 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rppd.sym} 300 -330 0 0 {name=RTOP
w=0.5e-6
l=128e-6
model=rppd
body=VSS
spiceprefix=X
b=3
m=1}
C {sg13g2_pr/rppd.sym} 300 -210 0 0 {name=RBOT
w=0.5e-6
l=156e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {lab_wire.sym} 300 -370 0 0 {name=l2 sig_type=std_logic lab=RT}
C {lab_wire.sym} 300 -270 0 0 {name=l3 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=MB1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 380 -140 0 0 {name=l4 sig_type=std_logic lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=MOFFN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 100 0 0 {name=MB2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -430 0 0 {name=MOFFP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 410 -430 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_wire.sym} 660 -380 0 0 {name=l6 sig_type=std_logic lab=PB}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -430 0 1 {name=MB3
l=2u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -430 0 0 {name=MTP
l=2u
w=6u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_wire.sym} 1220 -340 0 0 {name=l7 sig_type=std_logic lab=TP}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -260 0 0 {name=MP1
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -260 0 1 {name=MP2
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 960 -260 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -260 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_wire.sym} 900 0 0 0 {name=l10 sig_type=std_logic lab=B1}
C {lab_wire.sym} 1140 0 0 0 {name=l11 sig_type=std_logic lab=B2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -260 0 0 {name=MS
l=0.5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1480 -260 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1340 -260 0 0 {name=l13 sig_type=std_logic lab=VR}
C {sg13g2_pr/cap_cpara.sym} 640 -110 2 1 {name=CWP model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 -160 1 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 640 30 0 0 {name=CWN model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 640 80 3 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MD1
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 1 {name=MM1
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 300 0 1 {name=MD2
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 300 0 0 {name=MM2
l=1u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 820 160 0 1 {name=CWB1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 820 210 3 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1220 160 0 0 {name=CWB2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1220 210 3 0 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1620 -300 0 0 {name=RLP
w=0.5e-6
l=150e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/rppd.sym} 2140 -300 0 0 {name=RLN
w=0.5e-6
l=150e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 100 0 1 {name=MN2
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2120 100 0 0 {name=MN1
l=0.5u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1560 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2200 100 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 1680 160 0 0 {name=l20 sig_type=std_logic lab=TN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MTN
l=2u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1640 300 0 0 {name=l21 sig_type=std_logic lab=NB}
C {sg13g2_pr/cap_cpara.sym} 1560 -150 0 1 {name=CWOP model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1560 -100 3 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 -150 0 0 {name=CWON model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2200 -100 3 0 {name=l23 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -300 0 0 {name=MCP
l=0.15u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -300 0 0 {name=MCN
l=0.15u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1880 -300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2060 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
N -100 -520 2140 -520 {lab=VDD}
N -100 480 1720 480 {lab=VSS}
N 20 -160 20 -190 {lab=VDD}
N 20 -40 20 -10 {lab=VSS}
N 20 -190 20 -520 {lab=VDD}
N 20 -10 20 480 {lab=VSS}
N -100 -100 -20 -100 {lab=EN}
N -20 -160 -20 -40 {lab=EN}
N 20 -130 20 -70 {lab=ENB}
N 20 -100 200 -100 {lab=ENB}
N 200 -100 200 -430 {lab=ENB}
N 200 -430 260 -430 {lab=ENB}
N 200 -100 200 20 {lab=ENB}
N 200 20 400 20 {lab=ENB}
N 400 20 400 -40 {lab=ENB}
N 400 -40 420 -40 {lab=ENB}
N 300 -430 300 -460 {lab=VDD}
N 300 -460 300 -520 {lab=VDD}
N 300 -400 300 -360 {lab=RT}
N 300 -300 300 -240 {lab=VR}
N 300 -60 300 -30 {lab=VSS}
N 300 -30 300 480 {lab=VSS}
N 300 -180 300 -90 {lab=NB}
N 260 -60 240 -60 {lab=NB}
N 240 -60 240 -140 {lab=NB}
N 240 -140 300 -140 {lab=NB}
N 300 -140 520 -140 {lab=NB}
N 460 -40 460 -10 {lab=VSS}
N 460 -10 460 480 {lab=VSS}
N 460 -70 460 -140 {lab=NB}
N 580 100 580 130 {lab=VSS}
N 580 130 580 480 {lab=VSS}
N 540 100 520 100 {lab=NB}
N 520 100 520 -140 {lab=NB}
N 480 -430 480 -460 {lab=VDD}
N 480 -460 480 -520 {lab=VDD}
N 440 -430 410 -430 {lab=EN}
N 480 -400 480 -380 {lab=PB}
N 480 -380 740 -380 {lab=PB}
N 580 70 580 -380 {lab=PB}
N 740 -430 740 -460 {lab=VDD}
N 740 -460 740 -520 {lab=VDD}
N 1020 -430 1020 -460 {lab=VDD}
N 1020 -460 1020 -520 {lab=VDD}
N 780 -430 980 -430 {lab=PB}
N 740 -400 740 -380 {lab=PB}
N 740 -380 800 -380 {lab=PB}
N 800 -380 800 -430 {lab=PB}
N 1020 -400 1020 -340 {lab=TP}
N 900 -340 1420 -340 {lab=TP}
N 900 -290 900 -340 {lab=TP}
N 1140 -290 1140 -340 {lab=TP}
N 900 -260 960 -260 {lab=VDD}
N 1140 -260 1080 -260 {lab=VDD}
N 860 -260 840 -260 {lab=INP}
N 840 -260 840 -60 {lab=INP}
N 1180 -260 1200 -260 {lab=INN}
N 1200 -260 1200 -20 {lab=INN}
N 900 -230 900 270 {lab=B1}
N 1140 -230 1140 270 {lab=B2}
N 1420 -290 1420 -340 {lab=TP}
N 1420 -260 1480 -260 {lab=VDD}
N 1380 -260 1340 -260 {lab=VR}
N 1420 -230 1420 480 {lab=VSS}
N 600 -60 2100 -60 {lab=INP}
N 2100 -60 2100 100 {lab=INP}
N 600 -20 1660 -20 {lab=INN}
N 1660 -20 1660 100 {lab=INN}
N 640 -80 640 -60 {lab=INP}
N 640 -140 640 -160 {lab=VSS}
N 640 0 640 -20 {lab=INN}
N 640 60 640 80 {lab=VSS}
N 900 300 900 330 {lab=VSS}
N 900 330 900 480 {lab=VSS}
N 680 300 680 330 {lab=VSS}
N 680 330 680 480 {lab=VSS}
N 1140 300 1140 330 {lab=VSS}
N 1140 330 1140 480 {lab=VSS}
N 1360 300 1360 330 {lab=VSS}
N 1360 330 1360 480 {lab=VSS}
N 720 300 860 300 {lab=B1}
N 860 300 860 240 {lab=B1}
N 860 240 900 240 {lab=B1}
N 1180 300 1320 300 {lab=B2}
N 1180 300 1180 240 {lab=B2}
N 1180 240 1140 240 {lab=B2}
N 820 130 820 110 {lab=B1}
N 820 110 900 110 {lab=B1}
N 820 190 820 210 {lab=VSS}
N 1220 130 1220 110 {lab=B2}
N 1220 110 1140 110 {lab=B2}
N 1220 190 1220 210 {lab=VSS}
N 1620 -330 1620 -520 {lab=VDD}
N 2140 -330 2140 -520 {lab=VDD}
N 1620 100 1560 100 {lab=VSS}
N 2140 100 2200 100 {lab=VSS}
N 1620 -270 1620 70 {lab=OUTP}
N 2140 -270 2140 70 {lab=OUTN}
N 1620 130 1620 160 {lab=TN}
N 1620 160 2140 160 {lab=TN}
N 2140 160 2140 130 {lab=TN}
N 1720 300 1720 330 {lab=VSS}
N 1720 330 1720 480 {lab=VSS}
N 1720 160 1720 270 {lab=TN}
N 1680 300 1640 300 {lab=NB}
N 680 270 680 60 {lab=OUTP}
N 680 60 1620 60 {lab=OUTP}
N 1360 270 1360 230 {lab=OUTN}
N 1360 230 2280 230 {lab=OUTN}
N 2280 230 2280 0 {lab=OUTN}
N 1620 -230 2420 -230 {lab=OUTP}
N 2140 0 2420 0 {lab=OUTN}
N 1560 -180 1560 -200 {lab=OUTP}
N 1560 -200 1620 -200 {lab=OUTP}
N 1560 -120 1560 -100 {lab=VSS}
N 2200 -180 2200 -200 {lab=OUTN}
N 2200 -200 2140 -200 {lab=OUTN}
N 2200 -120 2200 -100 {lab=VSS}
N 1820 -330 1820 -520 {lab=VDD}
N 1820 -270 1820 -230 {lab=OUTP}
N 1820 -300 1880 -300 {lab=VSS}
N 2000 -330 2000 -520 {lab=VDD}
N 2000 -270 2000 -250 {lab=OUTN}
N 2000 -250 2140 -250 {lab=OUTN}
N 2000 -300 2060 -300 {lab=VSS}
N 1960 -300 1960 -60 {lab=INP}
N 1780 -300 1780 -60 {lab=INP}
