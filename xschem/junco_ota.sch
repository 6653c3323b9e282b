v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
junco_ota.sch  transconductor with auxiliary pair
--------------------------------------------------------------} 0 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -300 30 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -300 60 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -300 90 0 0 {name=p3 lab=outn}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {devices/opin.sym} -300 150 0 0 {name=p5 lab=cmo}
C {devices/iopin.sym} -300 180 0 0 {name=p6 lab=cmg}
C {devices/ipin.sym} -300 210 0 0 {name=p7 lab=vtail}
C {devices/ipin.sym} -300 240 0 0 {name=p8 lab=vaux}
C {devices/ipin.sym} -300 270 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -300 300 0 0 {name=p10 lab=en}
C {devices/ipin.sym} -300 330 0 0 {name=p11 lab=auxen}
C {devices/iopin.sym} -300 360 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -300 390 0 0 {name=p13 lab=vss}
T {Main pair and tail} 0 -90 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.5 W=180 nf=12 mult=1 ad="'W * 0.29'" pd="'2 * (W + nf * 0.29)'" as="'W * 0.29'" ps="'2 * (W + nf * 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l100 lab=outn}
C {devices/lab_pin.sym} -20 0 0 1 {name=l101 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l102 lab=sa}
C {devices/lab_pin.sym} 20 0 0 0 {name=l103 lab=vss}
T {W/L = 120 puts gm/ID near 18, so VGS and the 2/(gm/ID)
drop of each R half leave the tail 0.1 V at ff; 270 um2;
ad to ps as drawn, 12 units of one finger} -40 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 L=1.5 W=180 nf=12 mult=1 ad="'W * 0.29'" pd="'2 * (W + nf * 0.29)'" as="'W * 0.29'" ps="'2 * (W + nf * 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l104 lab=outp}
C {devices/lab_pin.sym} 500 0 0 1 {name=l105 lab=inn}
C {devices/lab_pin.sym} 540 30 0 0 {name=l106 lab=sb}
C {devices/lab_pin.sym} 540 0 0 0 {name=l107 lab=vss}
T {matched to M1} 480 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3 L=0.5 W=36 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l108 lab=mid}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l109 lab=vtail}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l112 lab=vtail}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l113 lab=vss}
T {0.2 pF on vtail sets the replica loop's dominant pole} 1520 50 0 0 0.2 0.2 {}
T {both tail units merged at mid, so its noise is common mode;
W/L = 72 keeps vtail near 0.79 V for the error amplifier output} 1000 50 0 0 0.2 0.2 {}
T {Degeneration R in two halves} 0 270 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R1A W=2.85 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l116 lab=sa}
C {devices/lab_pin.sym} 0 390 0 0 {name=l117 lab=r1m}
C {devices/lab_pin.sym} -20 360 0 1 {name=l118 lab=vss}
T {R/2 = 1 kohm (325 ohm/sq) as two series segments
for the common centroid, L = 3.12 so that the
second head keeps 980 ohm at tt} -40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 360 0 0 {name=R2A W=2.85 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l119 lab=mid}
C {devices/lab_pin.sym} 520 390 0 0 {name=l120 lab=r2m}
C {devices/lab_pin.sym} 500 360 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 360 0 0 {name=R1B W=2.85 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 330 0 0 {name=l244 lab=r1m}
C {devices/lab_pin.sym} 260 390 0 0 {name=l245 lab=mid}
C {devices/lab_pin.sym} 240 360 0 1 {name=l246 lab=vss}
T {second segment of R1} 220 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 360 0 0 {name=R2B W=2.85 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 330 0 0 {name=l247 lab=r2m}
C {devices/lab_pin.sym} 780 390 0 0 {name=l248 lab=sb}
C {devices/lab_pin.sym} 760 360 0 1 {name=l249 lab=vss}
T {second segment of R2} 740 410 0 0 0.2 0.2 {}
T {R/2 = 1 kohm, common-centroid partner of R1} 480 410 0 0 0.2 0.2 {}
T {Auxiliary pair and tail} 0 630 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M5 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l122 lab=sb}
C {devices/lab_pin.sym} -20 720 0 1 {name=l123 lab=sa}
C {devices/lab_pin.sym} 20 690 0 0 {name=l124 lab=xa}
C {devices/lab_pin.sym} 20 720 0 0 {name=l125 lab=xa}
T {weak inversion, so the tail current sets condition 3.16;
wide and short for a low VSG, which is the aux tail headroom at ss} -40 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=M6 L=0.15 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 750 0 0 {name=l126 lab=sa}
C {devices/lab_pin.sym} 500 720 0 1 {name=l127 lab=sb}
C {devices/lab_pin.sym} 540 690 0 0 {name=l128 lab=xa}
C {devices/lab_pin.sym} 540 720 0 0 {name=l129 lab=xa}
T {cross-coupled partner of M5} 480 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 720 0 0 {name=M7 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 750 0 0 {name=l130 lab=xa}
C {devices/lab_pin.sym} 1020 720 0 1 {name=l131 lab=vaux}
C {devices/lab_pin.sym} 1060 690 0 0 {name=l132 lab=xs}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l133 lab=vdd}
T {half of MAUXD, 19 uA at tt (0.08 of the main tail),
centred on the mismatch spread of N} 1000 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l134 lab=xs}
C {devices/lab_pin.sym} 1540 720 0 1 {name=l135 lab=auxoff}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1580 720 0 0 {name=l137 lab=vdd}
T {switch, drop below 20 mV at 31 uA} 1520 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 720 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 0 {name=l138 lab=auxoff}
C {devices/lab_pin.sym} 2060 720 0 1 {name=l139 lab=auxen}
C {devices/lab_pin.sym} 2100 690 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 2100 720 0 0 {name=l141 lab=vdd}
T {auxen inverter, minimum size} 2040 770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 720 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 690 0 0 {name=l142 lab=auxoff}
C {devices/lab_pin.sym} 2580 720 0 1 {name=l143 lab=auxen}
C {devices/lab_pin.sym} 2620 750 0 0 {name=l144 lab=vss}
C {devices/lab_pin.sym} 2620 720 0 0 {name=l145 lab=vss}
T {auxen inverter, minimum size} 2560 770 0 0 0.2 0.2 {}
T {Loads} 0 990 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1080 0 0 {name=M11 L=1.5 W=120 nf=12 mult=1 ad="'W * 0.29'" pd="'2 * (W + nf * 0.29)'" as="'W * 0.29'" ps="'2 * (W + nf * 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1110 0 0 {name=l146 lab=outp}
C {devices/lab_pin.sym} -20 1080 0 1 {name=l147 lab=cmg}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l149 lab=vdd}
T {W/L = 80 for VSD,sat 0.17 V at ss and lower gm,
L = 1.5 for r_out; ad to ps as drawn, 12 units of one finger} -40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1080 0 0 {name=M12 L=1.5 W=120 nf=12 mult=1 ad="'W * 0.29'" pd="'2 * (W + nf * 0.29)'" as="'W * 0.29'" ps="'2 * (W + nf * 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l150 lab=outn}
C {devices/lab_pin.sym} 500 1080 0 1 {name=l151 lab=cmg}
C {devices/lab_pin.sym} 540 1050 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l153 lab=vdd}
T {matched to M11} 480 1130 0 0 0.2 0.2 {}
T {Common-mode sense and reference dividers} 0 1350 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} 0 1440 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l154 lab=outp}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l155 lab=sns}
C {devices/lab_pin.sym} -20 1440 0 1 {name=l156 lab=vss}
T {200 kohm unit, loads Gm*r_out by 400 kohm} -40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 1440 0 0 {name=R4 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 1410 0 0 {name=l157 lab=outn}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l158 lab=sns}
C {devices/lab_pin.sym} 500 1440 0 1 {name=l159 lab=vss}
T {200 kohm unit} 480 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 1440 0 0 {name=R5 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1040 1410 0 0 {name=l160 lab=sns}
C {devices/lab_pin.sym} 1040 1470 0 0 {name=l161 lab=snsd1}
C {devices/lab_pin.sym} 1020 1440 0 1 {name=l162 lab=vss}
T {two units to snsb set the 0.8 level shift} 1000 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 1440 0 0 {name=R6 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1410 0 0 {name=l163 lab=snsd1}
C {devices/lab_pin.sym} 1560 1470 0 0 {name=l164 lab=snsb}
C {devices/lab_pin.sym} 1540 1440 0 1 {name=l165 lab=vss}
T {200 kohm unit} 1520 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 1440 0 0 {name=R8 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 1410 0 0 {name=l169 lab=vcm}
C {devices/lab_pin.sym} 2600 1470 0 0 {name=l170 lab=ref}
C {devices/lab_pin.sym} 2580 1440 0 1 {name=l171 lab=vss}
T {two units in parallel copy the sense Thevenin} 2560 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3120 1440 0 0 {name=R9 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3120 1410 0 0 {name=l172 lab=vcm}
C {devices/lab_pin.sym} 3120 1470 0 0 {name=l173 lab=ref}
C {devices/lab_pin.sym} 3100 1440 0 1 {name=l174 lab=vss}
T {200 kohm unit} 3080 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3640 1440 0 0 {name=R10 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3640 1410 0 0 {name=l175 lab=ref}
C {devices/lab_pin.sym} 3640 1470 0 0 {name=l176 lab=refd1}
C {devices/lab_pin.sym} 3620 1440 0 1 {name=l177 lab=vss}
T {two units to refb, same ratio as sense} 3600 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4160 1440 0 0 {name=R11 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4160 1410 0 0 {name=l178 lab=refd1}
C {devices/lab_pin.sym} 4160 1470 0 0 {name=l179 lab=refb}
C {devices/lab_pin.sym} 4140 1440 0 1 {name=l180 lab=vss}
T {200 kohm unit} 4120 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5200 1440 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5200 1410 0 0 {name=l184 lab=outp}
C {devices/lab_pin.sym} 5200 1470 0 0 {name=l185 lab=sns}
T {133 fF feed-forward over R3 against the sense pole} 5160 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5720 1440 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 5720 1410 0 0 {name=l186 lab=outn}
C {devices/lab_pin.sym} 5720 1470 0 0 {name=l187 lab=sns}
T {feed-forward over R4} 5680 1490 0 0 0.2 0.2 {}
T {CMFB amplifier} 0 1710 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=M13 L=1 W=24 nf=4 mult=1 ad="'2 * W/nf * 0.29'" pd="'4 * (W/nf + 0.29)'" as="'4 * W/nf * 0.29'" ps="'8 * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l188 lab=cmd}
C {devices/lab_pin.sym} -20 1800 0 1 {name=l189 lab=sns}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l190 lab=cmt}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l191 lab=vss}
T {W = 24 for a small VDS,sat, so cmo reaches 0.33 V at ss;
ad to ps as drawn, 2 units of 2 fingers} -40 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1800 0 0 {name=M14 L=1 W=24 nf=4 mult=1 ad="'2 * W/nf * 0.29'" pd="'4 * (W/nf + 0.29)'" as="'4 * W/nf * 0.29'" ps="'8 * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1770 0 0 {name=l192 lab=cmo}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l193 lab=ref}
C {devices/lab_pin.sym} 540 1830 0 0 {name=l194 lab=cmt}
C {devices/lab_pin.sym} 540 1800 0 0 {name=l195 lab=vss}
T {matched to M13} 480 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=M15 L=1 W=16 nf=2 mult=1 ad="'W * 0.29'" pd="'2 * (W + nf * 0.29)'" as="'W * 0.29'" ps="'2 * (W + nf * 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1830 0 0 {name=l196 lab=cmd}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l197 lab=cmd}
C {devices/lab_pin.sym} 1060 1770 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1060 1800 0 0 {name=l199 lab=vdd}
T {mirror, keeps cmd above cmt at ss;
ad to ps as drawn, 2 units of one finger} 1000 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=M16 L=1 W=16 nf=2 mult=1 ad="'W * 0.29'" pd="'2 * (W + nf * 0.29)'" as="'W * 0.29'" ps="'2 * (W + nf * 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1830 0 0 {name=l200 lab=cmo}
C {devices/lab_pin.sym} 1540 1800 0 1 {name=l201 lab=cmd}
C {devices/lab_pin.sym} 1580 1770 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l203 lab=vdd}
T {matched to M15} 1520 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1800 0 0 {name=M17 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1770 0 0 {name=l204 lab=cmt}
C {devices/lab_pin.sym} 2060 1800 0 1 {name=l205 lab=vbn}
C {devices/lab_pin.sym} 2100 1830 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 2100 1800 0 0 {name=l207 lab=vss}
T {one n unit on vbn, 10 uA, sets the crossover
so that node 3 keeps 61 deg at code 15} 2040 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1800 0 0 {name=C3 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 1770 0 0 {name=l208 lab=outp}
C {devices/lab_pin.sym} 2600 1830 0 0 {name=l209 lab=cmg}
T {Miller, 1.5 pF, splits the load-gate and output poles} 2560 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 1800 0 0 {name=C4 model=cap_mim_m3_1 W=27 L=27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1770 0 0 {name=l210 lab=outn}
C {devices/lab_pin.sym} 3120 1830 0 0 {name=l211 lab=cmg}
T {Miller, matched to C3} 3080 1850 0 0 0.2 0.2 {}
T {Power-down} 0 2070 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2190 0 0 {name=l212 lab=cmg}
C {devices/lab_pin.sym} -20 2160 0 1 {name=l213 lab=en}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 20 2160 0 0 {name=l215 lab=vdd}
T {pulls cmg to vdd, loads off} -40 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2160 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2130 0 0 {name=l216 lab=vcm}
C {devices/lab_pin.sym} 500 2160 0 1 {name=l217 lab=en}
C {devices/lab_pin.sym} 540 2190 0 0 {name=l218 lab=outp}
C {devices/lab_pin.sym} 540 2160 0 0 {name=l219 lab=vdd}
T {holds outp at vcm, so a wake starts at the node level} 480 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 2160 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 2130 0 0 {name=l220 lab=vcm}
C {devices/lab_pin.sym} 1020 2160 0 1 {name=l221 lab=en}
C {devices/lab_pin.sym} 1060 2190 0 0 {name=l222 lab=outn}
C {devices/lab_pin.sym} 1060 2160 0 0 {name=l223 lab=vdd}
T {holds outn at vcm} 1000 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2160 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2130 0 0 {name=l224 lab=snsb}
C {devices/lab_pin.sym} 1540 2160 0 1 {name=l225 lab=en}
C {devices/lab_pin.sym} 1580 2190 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 1580 2160 0 0 {name=l227 lab=vss}
T {opens the sense divider, so vcm and the
held outputs carry no current in power-down} 1520 2210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2160 0 0 {name=M22 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 2130 0 0 {name=l228 lab=refb}
C {devices/lab_pin.sym} 2060 2160 0 1 {name=l229 lab=en}
C {devices/lab_pin.sym} 2100 2190 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2100 2160 0 0 {name=l231 lab=vss}
T {opens the reference divider, matched to M21} 2040 2210 0 0 0.2 0.2 {}
