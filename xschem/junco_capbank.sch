v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================} 0 -420 0 0 0.3 0.3 {}
T {junco_capbank.sch   4-bit binary MIM bank, switched to vss} 0 -390 0 0 0.3 0.3 {}
T {============================================================} 0 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=p}
C {devices/iopin.sym} 0 30 0 0 {name=p2 lab=n}
C {devices/ipin.sym} 0 60 0 0 {name=p3 lab=code3}
C {devices/ipin.sym} 0 90 0 0 {name=p4 lab=code2}
C {devices/ipin.sym} 0 120 0 0 {name=p5 lab=code1}
C {devices/ipin.sym} 0 150 0 0 {name=p6 lab=code0}
C {devices/iopin.sym} 0 180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 0 210 0 0 {name=p8 lab=vss}
C {devices/param.sym} 0 -300 0 0 {name=s1 value=defaults format="**** begin user architecture code
+ side=12.95 nfix=11 ngnd=0 wsw=3 wpad=6
**** end user architecture code"}
T {Instance parameters. side: MIM unit side (um), nfix: floating fixed units,} 0 -260 0 0 0.2 0.2 {}
T {ngnd: grounded unit pairs, wsw: switch width per unit (um),} 0 -240 0 0 0.2 0.2 {}
T {wpad: extra switch width per unit that keeps the off plate load binary (um).} 0 -220 0 0 0.2 0.2 {}
T {Defaults only. tools/capbank.tcl writes the sizes of each of the} 0 -200 0 0 0.2 0.2 {}
T {three banks in their place (junco_capbank1 to junco_capbank3).} 0 -180 0 0 0.2 0.2 {}
T {Fixed part} 300 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CF1 model=cap_mim_m3_1 W=side L=side MF='nfix-floor(nfix/2)' spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=p}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=CF2 model=cap_mim_m3_1 W=side L=side MF='floor(nfix/2)' spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l3 lab=n}
C {devices/lab_pin.sym} 460 30 0 0 {name=l4 lab=p}
T {Floating halves with swapped plates,} 300 60 0 0 0.2 0.2 {}
T {so p and n carry equal bottom plate} 300 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 0 0 {name=CG1 model=cap_mim_m3_1 W=side L=side MF=ngnd spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 lab=p}
C {devices/lab_pin.sym} 620 30 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CG2 model=cap_mim_m3_1 W=side L=side MF=ngnd spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l7 lab=n}
C {devices/lab_pin.sym} 780 30 0 0 {name=l8 lab=vss}
T {Grounded pairs trim C0 by one step,} 620 60 0 0 0.2 0.2 {}
T {since a floating unit is two steps} 620 80 0 0 0.2 0.2 {}
T {Group 0, 1 unit per side} 0 180 0 0 0.3 0.3 {}
T {Unit MIM, side sets the step} 300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CP0_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l9 lab=p}
C {devices/lab_pin.sym} 300 330 0 0 {name=l10 lab=inner_p0}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MSP0 L=0.15 W=wsw nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l11 lab=inner_p0}
C {devices/lab_pin.sym} 480 300 0 0 {name=l12 lab=code0}
C {devices/lab_pin.sym} 520 330 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l14 lab=vss}
T {Unit switch, RC well above 1 GHz} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MHP0 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l15 lab=inner_p0}
C {devices/lab_pin.sym} 780 300 0 0 {name=l16 lab=inner_p0}
C {devices/lab_pin.sym} 820 330 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l18 lab=vss}
T {Weak diode hold, clamps the off plate} 860 240 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 860 260 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 860 280 0 0 0.2 0.2 {}
T {Unit MIM, side sets the step} 300 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 500 0 0 {name=CN0_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l19 lab=n}
C {devices/lab_pin.sym} 300 530 0 0 {name=l20 lab=inner_n0}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MSN0 L=0.15 W=wsw nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l21 lab=inner_n0}
C {devices/lab_pin.sym} 480 500 0 0 {name=l22 lab=code0}
C {devices/lab_pin.sym} 520 530 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 500 0 0 {name=l24 lab=vss}
T {Unit switch, RC well above 1 GHz} 560 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MHN0 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l25 lab=inner_n0}
C {devices/lab_pin.sym} 780 500 0 0 {name=l26 lab=inner_n0}
C {devices/lab_pin.sym} 820 530 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 820 500 0 0 {name=l28 lab=vss}
T {Weak diode hold, clamps the off plate} 860 440 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 860 460 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 860 480 0 0 0.2 0.2 {}
T {Group 1, 2 units per side} 0 600 0 0 0.3 0.3 {}
T {Unit MIM, side sets the step} 300 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 720 0 0 {name=CP1_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 690 0 0 {name=l29 lab=p}
C {devices/lab_pin.sym} 300 750 0 0 {name=l30 lab=inner_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 720 0 0 {name=CP1_1 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 690 0 0 {name=l31 lab=p}
C {devices/lab_pin.sym} 420 750 0 0 {name=l32 lab=inner_p1}
C {sky130_fd_pr/nfet_01v8.sym} 620 720 0 0 {name=MSP1 L=0.15 W='wsw*2+wpad*1' nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 690 0 0 {name=l33 lab=inner_p1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l34 lab=code1}
C {devices/lab_pin.sym} 640 750 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 640 720 0 0 {name=l36 lab=vss}
T {2 x wsw plus 1 x wpad, so the} 680 660 0 0 0.2 0.2 {}
T {off plate load stays binary with the hold} 680 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 720 0 0 {name=MHP1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 690 0 0 {name=l37 lab=inner_p1}
C {devices/lab_pin.sym} 900 720 0 0 {name=l38 lab=inner_p1}
C {devices/lab_pin.sym} 940 750 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 940 720 0 0 {name=l40 lab=vss}
T {Weak diode hold, clamps the off plate} 980 660 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 980 680 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 980 700 0 0 0.2 0.2 {}
T {Unit MIM, side sets the step} 300 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 920 0 0 {name=CN1_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 890 0 0 {name=l41 lab=n}
C {devices/lab_pin.sym} 300 950 0 0 {name=l42 lab=inner_n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 920 0 0 {name=CN1_1 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 890 0 0 {name=l43 lab=n}
C {devices/lab_pin.sym} 420 950 0 0 {name=l44 lab=inner_n1}
C {sky130_fd_pr/nfet_01v8.sym} 620 920 0 0 {name=MSN1 L=0.15 W='wsw*2+wpad*1' nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 890 0 0 {name=l45 lab=inner_n1}
C {devices/lab_pin.sym} 600 920 0 0 {name=l46 lab=code1}
C {devices/lab_pin.sym} 640 950 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 640 920 0 0 {name=l48 lab=vss}
T {2 x wsw plus 1 x wpad, so the} 680 860 0 0 0.2 0.2 {}
T {off plate load stays binary with the hold} 680 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 920 0 0 {name=MHN1 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 890 0 0 {name=l49 lab=inner_n1}
C {devices/lab_pin.sym} 900 920 0 0 {name=l50 lab=inner_n1}
C {devices/lab_pin.sym} 940 950 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 940 920 0 0 {name=l52 lab=vss}
T {Weak diode hold, clamps the off plate} 980 860 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 980 880 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 980 900 0 0 0.2 0.2 {}
T {Group 2, 4 units per side} 0 1020 0 0 0.3 0.3 {}
T {Unit MIM, side sets the step} 300 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1140 0 0 {name=CP2_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1110 0 0 {name=l53 lab=p}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l54 lab=inner_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1140 0 0 {name=CP2_1 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1110 0 0 {name=l55 lab=p}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l56 lab=inner_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1140 0 0 {name=CP2_2 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1110 0 0 {name=l57 lab=p}
C {devices/lab_pin.sym} 540 1170 0 0 {name=l58 lab=inner_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1140 0 0 {name=CP2_3 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1110 0 0 {name=l59 lab=p}
C {devices/lab_pin.sym} 660 1170 0 0 {name=l60 lab=inner_p2}
C {sky130_fd_pr/nfet_01v8.sym} 860 1140 0 0 {name=MSP2 L=0.15 W='wsw*4+wpad*3' nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1110 0 0 {name=l61 lab=inner_p2}
C {devices/lab_pin.sym} 840 1140 0 0 {name=l62 lab=code2}
C {devices/lab_pin.sym} 880 1170 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 880 1140 0 0 {name=l64 lab=vss}
T {4 x wsw plus 3 x wpad, so the} 920 1080 0 0 0.2 0.2 {}
T {off plate load stays binary with the hold} 920 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1140 0 0 {name=MHP2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1110 0 0 {name=l65 lab=inner_p2}
C {devices/lab_pin.sym} 1140 1140 0 0 {name=l66 lab=inner_p2}
C {devices/lab_pin.sym} 1180 1170 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1180 1140 0 0 {name=l68 lab=vss}
T {Weak diode hold, clamps the off plate} 1220 1080 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 1220 1100 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 1220 1120 0 0 0.2 0.2 {}
T {Unit MIM, side sets the step} 300 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1340 0 0 {name=CN2_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1310 0 0 {name=l69 lab=n}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l70 lab=inner_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1340 0 0 {name=CN2_1 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l71 lab=n}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l72 lab=inner_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1340 0 0 {name=CN2_2 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1310 0 0 {name=l73 lab=n}
C {devices/lab_pin.sym} 540 1370 0 0 {name=l74 lab=inner_n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1340 0 0 {name=CN2_3 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1310 0 0 {name=l75 lab=n}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l76 lab=inner_n2}
C {sky130_fd_pr/nfet_01v8.sym} 860 1340 0 0 {name=MSN2 L=0.15 W='wsw*4+wpad*3' nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1310 0 0 {name=l77 lab=inner_n2}
C {devices/lab_pin.sym} 840 1340 0 0 {name=l78 lab=code2}
C {devices/lab_pin.sym} 880 1370 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 880 1340 0 0 {name=l80 lab=vss}
T {4 x wsw plus 3 x wpad, so the} 920 1280 0 0 0.2 0.2 {}
T {off plate load stays binary with the hold} 920 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1340 0 0 {name=MHN2 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1310 0 0 {name=l81 lab=inner_n2}
C {devices/lab_pin.sym} 1140 1340 0 0 {name=l82 lab=inner_n2}
C {devices/lab_pin.sym} 1180 1370 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1180 1340 0 0 {name=l84 lab=vss}
T {Weak diode hold, clamps the off plate} 1220 1280 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 1220 1300 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 1220 1320 0 0 0.2 0.2 {}
T {Group 3, 8 units per side} 0 1440 0 0 0.3 0.3 {}
T {Unit MIM, side sets the step} 300 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1560 0 0 {name=CP3_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1530 0 0 {name=l85 lab=p}
C {devices/lab_pin.sym} 300 1590 0 0 {name=l86 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1560 0 0 {name=CP3_1 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l87 lab=p}
C {devices/lab_pin.sym} 420 1590 0 0 {name=l88 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1560 0 0 {name=CP3_2 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1530 0 0 {name=l89 lab=p}
C {devices/lab_pin.sym} 540 1590 0 0 {name=l90 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1560 0 0 {name=CP3_3 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1530 0 0 {name=l91 lab=p}
C {devices/lab_pin.sym} 660 1590 0 0 {name=l92 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1560 0 0 {name=CP3_4 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1530 0 0 {name=l93 lab=p}
C {devices/lab_pin.sym} 780 1590 0 0 {name=l94 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1560 0 0 {name=CP3_5 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l95 lab=p}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l96 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1560 0 0 {name=CP3_6 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l97 lab=p}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l98 lab=inner_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1560 0 0 {name=CP3_7 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1530 0 0 {name=l99 lab=p}
C {devices/lab_pin.sym} 1140 1590 0 0 {name=l100 lab=inner_p3}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1560 0 0 {name=MSP3 L=0.15 W='wsw*8+wpad*7' nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1530 0 0 {name=l101 lab=inner_p3}
C {devices/lab_pin.sym} 1320 1560 0 0 {name=l102 lab=code3}
C {devices/lab_pin.sym} 1360 1590 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1360 1560 0 0 {name=l104 lab=vss}
T {8 x wsw plus 7 x wpad, so the} 1400 1500 0 0 0.2 0.2 {}
T {off plate load stays binary with the hold} 1400 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1560 0 0 {name=MHP3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1530 0 0 {name=l105 lab=inner_p3}
C {devices/lab_pin.sym} 1620 1560 0 0 {name=l106 lab=inner_p3}
C {devices/lab_pin.sym} 1660 1590 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l108 lab=vss}
T {Weak diode hold, clamps the off plate} 1700 1500 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 1700 1520 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 1700 1540 0 0 0.2 0.2 {}
T {Unit MIM, side sets the step} 300 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1760 0 0 {name=CN3_0 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l109 lab=n}
C {devices/lab_pin.sym} 300 1790 0 0 {name=l110 lab=inner_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1760 0 0 {name=CN3_1 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1730 0 0 {name=l111 lab=n}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l112 lab=inner_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1760 0 0 {name=CN3_2 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1730 0 0 {name=l113 lab=n}
C {devices/lab_pin.sym} 540 1790 0 0 {name=l114 lab=inner_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 1760 0 0 {name=CN3_3 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 660 1730 0 0 {name=l115 lab=n}
C {devices/lab_pin.sym} 660 1790 0 0 {name=l116 lab=inner_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 1760 0 0 {name=CN3_4 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 1730 0 0 {name=l117 lab=n}
C {devices/lab_pin.sym} 780 1790 0 0 {name=l118 lab=inner_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1760 0 0 {name=CN3_5 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l119 lab=n}
C {devices/lab_pin.sym} 900 1790 0 0 {name=l120 lab=inner_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 1760 0 0 {name=CN3_6 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1730 0 0 {name=l121 lab=n}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l122 lab=inner_n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1760 0 0 {name=CN3_7 model=cap_mim_m3_1 W=side L=side MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1730 0 0 {name=l123 lab=n}
C {devices/lab_pin.sym} 1140 1790 0 0 {name=l124 lab=inner_n3}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1760 0 0 {name=MSN3 L=0.15 W='wsw*8+wpad*7' nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1730 0 0 {name=l125 lab=inner_n3}
C {devices/lab_pin.sym} 1320 1760 0 0 {name=l126 lab=code3}
C {devices/lab_pin.sym} 1360 1790 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1360 1760 0 0 {name=l128 lab=vss}
T {8 x wsw plus 7 x wpad, so the} 1400 1700 0 0 0.2 0.2 {}
T {off plate load stays binary with the hold} 1400 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1760 0 0 {name=MHN3 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1730 0 0 {name=l129 lab=inner_n3}
C {devices/lab_pin.sym} 1620 1760 0 0 {name=l130 lab=inner_n3}
C {devices/lab_pin.sym} 1660 1790 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l132 lab=vss}
T {Weak diode hold, clamps the off plate} 1700 1700 0 0 0.2 0.2 {}
T {within a threshold of vss. A gate at vdd} 1700 1720 0 0 0.2 0.2 {}
T {would load the plate with 5 uS and 30 fF.} 1700 1740 0 0 0.2 0.2 {}
