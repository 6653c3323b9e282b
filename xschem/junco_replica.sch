v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {--------------------------------------------------------------
junco_replica.sch  quarter-scale G_M1*R replica loop
--------------------------------------------------------------} -500 -720 0 0 0.3 0.3 {}
C {devices/ipin.sym} -460 -560 0 0 {name=p1 lab=vcm}
C {devices/opin.sym} -460 -520 0 0 {name=p2 lab=tailo}
C {devices/ipin.sym} -460 -480 0 0 {name=p3 lab=tail}
C {devices/opin.sym} -460 -440 0 0 {name=p4 lab=vaux}
C {devices/opin.sym} -460 -400 0 0 {name=p5 lab=rcmo}
C {devices/ipin.sym} -460 -360 0 0 {name=p6 lab=rcmg}
C {devices/opin.sym} -620 -360 0 0 {name=p12 lab=emirror}
C {devices/ipin.sym} -620 -320 0 0 {name=p13 lab=efollow}
C {devices/opin.sym} -620 -280 0 0 {name=p14 lab=auxd}
C {devices/ipin.sym} -620 -240 0 0 {name=p15 lab=auxf}
C {devices/ipin.sym} -460 -320 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -460 -280 0 0 {name=p8 lab=vbp}
C {devices/ipin.sym} -460 -240 0 0 {name=p9 lab=en}
C {devices/iopin.sym} -460 -200 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -460 -160 0 0 {name=p11 lab=vss}
T {reference voltage} -100 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MREFP W=8 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l14 lab=ecasc}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l15 lab=vdd}
T {p unit, 10 uA} -60 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 -420 0 0 {name=RCASC W=0.69 L=44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 -450 0 1 {name=l16 lab=ecasc}
C {devices/lab_pin.sym} 250 -390 0 1 {name=l17 lab=refp}
C {devices/lab_pin.sym} 230 -420 0 0 {name=l18 lab=vss}
T {21 k, error OTA cascode bias, splits its
headroom between MEA and MECT at ff} 190 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -400 0 0 {name=RTRIMP W=5.73 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l19 lab=refp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l20 lab=cmpp}
C {devices/lab_pin.sym} 0 -400 0 0 {name=l21 lab=vss}
T {trim tap, see note} -40 -355 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -280 0 0 {name=RREFP W=1.41 L=9.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l22 lab=cmpp}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l24 lab=vss}
T {half of V_ref} -40 -235 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -160 0 0 {name=RREFN W=1.41 L=9.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l26 lab=cmpn}
C {devices/lab_pin.sym} 0 -160 0 0 {name=l27 lab=vss}
T {half of V_ref} -40 -115 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 -40 0 0 {name=RTRIMN W=5.73 L=3.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l28 lab=cmpn}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l29 lab=refn}
C {devices/lab_pin.sym} 0 -40 0 0 {name=l30 lab=vss}
T {trim tap, see note} -40 5 0 0 0.2 0.2 {}
T {The replica pair takes refp/refn and the error OTA the taps cmpp/cmpn.
V_ref is 52 mV at tt and the taps sit at 0.901 of it. They cancel the pair's
compression under V_ref, which is largest at ss, and the error OTA's gain
error, which is largest at ff; with taps at 0.947 N read 2.03 to 2.11.} -80 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -30 0 0 {name=MREFN W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l31 lab=refn}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l32 lab=vbn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l34 lab=vss}
T {n unit returns the p unit current,
so vcm carries only the mismatch} -60 15 0 0 0.2 0.2 {}
T {replica pair} 300 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MLOADP W=24 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l36 lab=rcmg}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l37 lab=outp}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l38 lab=vdd}
T {CMFB half of the load, 4.8x MCMD} 340 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MLOADN W=24 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l40 lab=rcmg}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l41 lab=outn}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l42 lab=vdd}
T {CMFB half of the load, 4.8x MCMD} 640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MFFP W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l900 lab=vdd}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l901 lab=vaux}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l902 lab=outp}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l903 lab=vdd}
T {one MAUXD finger, a quarter of the tail} 340 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -350 0 0 {name=MFFN W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -380 0 1 {name=l910 lab=vdd}
C {devices/lab_pin.sym} 680 -350 0 0 {name=l911 lab=vaux}
C {devices/lab_pin.sym} 720 -320 0 1 {name=l912 lab=outn}
C {devices/lab_pin.sym} 720 -350 0 1 {name=l913 lab=vdd}
T {one MAUXD finger, a quarter of the tail} 640 -305 0 0 0.2 0.2 {}
T {MFFP and MFFN copy the replica tail current from vaux, so a tail change
does not move the output common mode. Without them the CM error reached tailo
through the error OTA and the pair, and that loop outweighed the CMFB at DC at ss.} 300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MR1 W=45 L=1.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l43 lab=outn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l44 lab=refp}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l45 lab=source}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l46 lab=vss}
T {1/4 of a main device, same L} 340 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MR2 W=45 L=1.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l48 lab=refn}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l49 lab=source}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l50 lab=vss}
T {1/4 of a main device, same L} 640 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=MTAIL W=9 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 1 {name=l51 lab=tailsrc}
C {devices/lab_pin.sym} 530 0 0 0 {name=l52 lab=tail}
C {devices/lab_pin.sym} 570 30 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 570 0 0 1 {name=l54 lab=vss}
T {1/4 of the main tail} 490 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -200 0 0 {name=MAUXS W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -230 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l56 lab=enb}
C {devices/lab_pin.sym} 870 -170 0 1 {name=l57 lab=auxs}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l58 lab=vdd}
T {1/4 of the main aux switch} 790 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MAUXI W=2 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 1 {name=l59 lab=auxs}
C {devices/lab_pin.sym} 830 0 0 0 {name=l60 lab=vaux}
C {devices/lab_pin.sym} 870 30 0 1 {name=l61 lab=auxx}
C {devices/lab_pin.sym} 870 0 0 1 {name=l62 lab=vdd}
T {1/4 of the main aux tail} 790 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 200 0 0 {name=MAUXP W=20 L=0.15 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 170 0 1 {name=l63 lab=auxx}
C {devices/lab_pin.sym} 830 200 0 0 {name=l64 lab=source}
C {devices/lab_pin.sym} 870 230 0 1 {name=l65 lab=source}
C {devices/lab_pin.sym} 870 200 0 1 {name=l66 lab=auxx}
T {1/4 of the aux pair at balance,
so MAUXI sees the main VSD} 790 245 0 0 0.2 0.2 {}
T {load 2R} 1000 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -500 0 0 {name=RL1 W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -530 0 1 {name=l67 lab=outp}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l68 lab=loada}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l69 lab=vss}
T {main R half, 1 k} 1040 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -350 0 0 {name=RL2 W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -380 0 1 {name=l70 lab=loada}
C {devices/lab_pin.sym} 1100 -320 0 1 {name=l71 lab=sense}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l72 lab=vss}
T {main R half, 1 k} 1040 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RL3 W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l73 lab=sense}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l74 lab=loadb}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l75 lab=vss}
T {main R half, 1 k} 1040 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -50 0 0 {name=RL4 W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l76 lab=loadb}
C {devices/lab_pin.sym} 1100 -20 0 1 {name=l77 lab=outn}
C {devices/lab_pin.sym} 1080 -50 0 0 {name=l78 lab=vss}
T {main R half, 1 k} 1040 -5 0 0 0.2 0.2 {}
T {The 2R midpoint is the CM sense, so the
sense adds no differential load.} 1040 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 -500 0 0 {name=C_wire_outp value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 1350 -530 0 1 {name=l79 lab=outp}
C {devices/lab_pin.sym} 1350 -470 0 1 {name=l80 lab=vss}
T {100 um at 0.1 fF/um} 1290 -455 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 -350 0 0 {name=C_wire_outn value=10f m=1 device="wire load"}
C {devices/lab_pin.sym} 1350 -380 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 1350 -320 0 1 {name=l82 lab=vss}
T {100 um at 0.1 fF/um} 1290 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -200 0 0 {name=CCMP W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -230 0 1 {name=l83 lab=sense}
C {devices/lab_pin.sym} 1350 -170 0 1 {name=l84 lab=vss}
T {CM loop dominant pole, 5 pF} 1290 -155 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 -50 0 0 {name=CCMN W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -80 0 1 {name=l85 lab=sense}
C {devices/lab_pin.sym} 1350 -20 0 1 {name=l86 lab=vss}
T {CM loop dominant pole, 5 pF} 1290 -5 0 0 0.2 0.2 {}
T {The CM capacitors sit on the 2R midpoint, which the differential
signal does not move. On outp and outn they put a pole near 13 MHz
into the G_M1*R loop, which cost it 14 deg at ss.} 1290 40 0 0 0.2 0.2 {}
T {replica CMFB} 1600 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -500 0 0 {name=MCMD W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l88 lab=rcmo}
C {devices/lab_pin.sym} 1720 -470 0 1 {name=l89 lab=cmdrain}
C {devices/lab_pin.sym} 1720 -500 0 1 {name=l90 lab=vdd}
T {loads copy it 9.6x} 1640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -500 0 0 {name=MCMF W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l92 lab=cmdrain}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l93 lab=rcmo}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l94 lab=vss}
T {follower lifts cmdrain by one VGS} 1940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MCMS W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 1 {name=l95 lab=rcmo}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l96 lab=vbn}
C {devices/lab_pin.sym} 2020 -220 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 2020 -250 0 1 {name=l98 lab=vss}
T {n unit, follower bias} 1940 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=MCM1 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l99 lab=cmdrain}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l100 lab=vcm}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l101 lab=cmtail}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l102 lab=vss}
T {n unit size, sets the CM loop crossover} 1640 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -250 0 0 {name=MCM2 W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l104 lab=sense}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l105 lab=cmtail}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l106 lab=vss}
T {matches MCM1} 2240 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 -50 0 0 {name=CCMD W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -80 0 1 {name=l107 lab=cmdrain}
C {devices/lab_pin.sym} 2300 -20 0 1 {name=l108 lab=vss}
T {1 pF, steadies the follower loop} 2240 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -50 0 0 {name=MCMT W=1.125 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -80 0 1 {name=l109 lab=cmtaild}
C {devices/lab_pin.sym} 1980 -50 0 0 {name=l110 lab=tail}
C {devices/lab_pin.sym} 2020 -20 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2020 -50 0 1 {name=l112 lab=vss}
T {1/8 of the replica tail, so the loads
reach the pair current at ss} 1940 -5 0 0 0.2 0.2 {}
T {The pfet loads need VSG near 1.25 V at ss, which leaves rcmo below
the pair sources. The follower keeps MCM1 saturated at every corner.
MCMT runs from tail, not vbn, so the loads can always carry the tail current.
A fixed CMFB tail lets a fast vtail rise pull both outputs to vss, where V_R
is lost and the G_M1*R loop latches with vtail at the rail.} 1640 40 0 0 0.2 0.2 {}
T {error OTA} 2500 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -500 0 0 {name=MEMD W=16 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -530 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l114 lab=egate}
C {devices/lab_pin.sym} 2620 -470 0 1 {name=l115 lab=emirror}
C {devices/lab_pin.sym} 2620 -500 0 1 {name=l116 lab=vdd}
T {long L, its VSD differs from MEMO} 2540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -500 0 0 {name=MEMF W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -530 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2880 -500 0 0 {name=l118 lab=efollow}
C {devices/lab_pin.sym} 2920 -470 0 1 {name=l119 lab=egate}
C {devices/lab_pin.sym} 2920 -500 0 1 {name=l120 lab=vss}
T {follower lifts emirror by one VGS} 2840 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -500 0 0 {name=MEMS W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -530 0 1 {name=l121 lab=egate}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=l122 lab=vbn}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=l124 lab=vss}
T {n unit, moves the egate pole up} 3140 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -500 0 0 {name=MEMO W=16 L=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -530 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 3480 -500 0 0 {name=l126 lab=egate}
C {devices/lab_pin.sym} 3520 -470 0 1 {name=l127 lab=tailo}
C {devices/lab_pin.sym} 3520 -500 0 1 {name=l128 lab=vdd}
T {long L, its VSD differs from MEMD} 3440 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -250 0 0 {name=MEA1 W=25 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -280 0 1 {name=l129 lab=edrt}
C {devices/lab_pin.sym} 2580 -250 0 0 {name=l130 lab=outp}
C {devices/lab_pin.sym} 2620 -220 0 1 {name=l131 lab=etaila}
C {devices/lab_pin.sym} 2620 -250 0 1 {name=l132 lab=vss}
T {100 um2 for offset, L=4 for gm} 2540 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -250 0 0 {name=MEA2 W=25 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2920 -280 0 1 {name=l133 lab=edrm}
C {devices/lab_pin.sym} 2880 -250 0 0 {name=l134 lab=outn}
C {devices/lab_pin.sym} 2920 -220 0 1 {name=l135 lab=etaila}
C {devices/lab_pin.sym} 2920 -250 0 1 {name=l136 lab=vss}
T {100 um2 for offset, L=4 for gm} 2840 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -250 0 0 {name=MEB1 W=25 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -280 0 1 {name=l137 lab=edrm}
C {devices/lab_pin.sym} 3180 -250 0 0 {name=l138 lab=cmpp}
C {devices/lab_pin.sym} 3220 -220 0 1 {name=l139 lab=etailb}
C {devices/lab_pin.sym} 3220 -250 0 1 {name=l140 lab=vss}
T {100 um2 for offset, L=4 for gm} 3140 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -250 0 0 {name=MEB2 W=25 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -280 0 1 {name=l141 lab=edrt}
C {devices/lab_pin.sym} 3480 -250 0 0 {name=l142 lab=cmpn}
C {devices/lab_pin.sym} 3520 -220 0 1 {name=l143 lab=etailb}
C {devices/lab_pin.sym} 3520 -250 0 1 {name=l144 lab=vss}
T {100 um2 for offset, L=4 for gm} 3440 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -250 0 0 {name=MECT W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -280 0 1 {name=l145 lab=tailo}
C {devices/lab_pin.sym} 3780 -250 0 0 {name=l146 lab=ecasc}
C {devices/lab_pin.sym} 3820 -220 0 1 {name=l147 lab=edrt}
C {devices/lab_pin.sym} 3820 -250 0 1 {name=l148 lab=vss}
T {cascode, equal input VDS} 3740 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -250 0 0 {name=MECM W=10 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 -280 0 1 {name=l149 lab=emirror}
C {devices/lab_pin.sym} 4080 -250 0 0 {name=l150 lab=ecasc}
C {devices/lab_pin.sym} 4120 -220 0 1 {name=l151 lab=edrm}
C {devices/lab_pin.sym} 4120 -250 0 1 {name=l152 lab=vss}
T {cascode, equal input VDS} 4040 -205 0 0 0.2 0.2 {}
T {Both cascodes share ecasc, so all four inputs see the same VDS.
Without them the tailo and emirror levels differ by 0.5 V and
the OTA locks V_R about 7% above V_ref.} 3740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 -250 0 0 {name=REM W=0.69 L=25 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4400 -280 0 1 {name=l225 lab=emirror}
C {devices/lab_pin.sym} 4400 -220 0 1 {name=l226 lab=emr}
C {devices/lab_pin.sym} 4380 -250 0 0 {name=l227 lab=vss}
T {12 k, zero of the mirror loop,
gm(MEMD)*REM below 0.75} 4340 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 -100 0 0 {name=CEM W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 -130 0 1 {name=l153 lab=emr}
C {devices/lab_pin.sym} 4400 -70 0 1 {name=l154 lab=vss}
T {0.8 pF, mirror loop crossover} 4340 -55 0 0 0.2 0.2 {}
T {The pfet diode and its follower form a local loop with a high-Z drain.
Without CEM and CCMD it relaxes at about 17 MHz and the replica never locks.
A larger CEM steadies that loop but slows the mirror, which costs the G_M1*R
loop its margin at ss. REM adds a zero instead, so CEM can stay small.
The loop is broken out as emirror and efollow, joined at the top level.} 3740 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -50 0 0 {name=META W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 -80 0 1 {name=l155 lab=etaila}
C {devices/lab_pin.sym} 2730 -50 0 0 {name=l156 lab=vbn}
C {devices/lab_pin.sym} 2770 -20 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2770 -50 0 1 {name=l158 lab=vss}
T {n unit} 2690 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3350 -50 0 0 {name=METB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3370 -80 0 1 {name=l159 lab=etailb}
C {devices/lab_pin.sym} 3330 -50 0 0 {name=l160 lab=vbn}
C {devices/lab_pin.sym} 3370 -20 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 3370 -50 0 1 {name=l162 lab=vss}
T {n unit} 3290 -5 0 0 0.2 0.2 {}
T {One pair takes V_R and the other V_ref, so a CM error at the replica
outputs cannot steer both pairs and latch the loop.} 2540 40 0 0 0.2 0.2 {}
C {devices/capa.sym} 4100 -500 0 0 {name=C_wire_tailo value=20f m=1 device="wire load"}
C {devices/lab_pin.sym} 4100 -530 0 1 {name=l163 lab=tailo}
C {devices/lab_pin.sym} 4100 -470 0 1 {name=l164 lab=vss}
T {200 um at 0.1 fF/um} 4040 -455 0 0 0.2 0.2 {}
T {aux mirror} 3900 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -500 0 0 {name=MAUXD W=16 L=1 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -530 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 3980 -500 0 0 {name=l166 lab=vaux}
C {devices/lab_pin.sym} 4020 -470 0 1 {name=l167 lab=auxd}
C {devices/lab_pin.sym} 4020 -500 0 1 {name=l168 lab=vdd}
T {two aux units, 4x the main aux tail} 3940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -500 0 0 {name=MAUXF W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -530 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 4280 -500 0 0 {name=l170 lab=auxf}
C {devices/lab_pin.sym} 4320 -470 0 1 {name=l171 lab=vaux}
C {devices/lab_pin.sym} 4320 -500 0 1 {name=l172 lab=vss}
T {follower, drops MAUXD VSD
to near the main aux tail VSD} 4240 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -300 0 0 {name=MAUXB W=4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4320 -330 0 1 {name=l173 lab=vaux}
C {devices/lab_pin.sym} 4280 -300 0 0 {name=l174 lab=vbn}
C {devices/lab_pin.sym} 4320 -270 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 4320 -300 0 1 {name=l176 lab=vss}
T {n unit, follower bias} 4240 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 -500 0 0 {name=CAUXD W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 -530 0 1 {name=l177 lab=auxr}
C {devices/lab_pin.sym} 4600 -470 0 1 {name=l178 lab=vdd}
T {1 pF, dominant pole
of the follower loop} 4540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4480 -300 0 0 {name=RAUXD W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4480 -330 0 1 {name=l228 lab=auxd}
C {devices/lab_pin.sym} 4480 -270 0 1 {name=l229 lab=auxr}
C {devices/lab_pin.sym} 4460 -300 0 0 {name=l230 lab=vss}
T {2.4 k, zero under the
follower loop crossover} 4420 -255 0 0 0.2 0.2 {}
T {MAUXF drives the gates of MAUXD and of every aux tail, so its pole sits
near 30 MHz. With CAUXD alone the loop crossed near 85 MHz with 30 deg.
RAUXD puts a zero under the crossover. The loop is broken out as auxd and
auxf, joined at the top level.} 4420 -800 0 0 0.2 0.2 {}
C {devices/capa.sym} 4600 -300 0 0 {name=C_wire_auxd value=5f m=1 device="wire load"}
C {devices/lab_pin.sym} 4600 -330 0 1 {name=l179 lab=auxd}
C {devices/lab_pin.sym} 4600 -270 0 1 {name=l180 lab=vss}
T {50 um at 0.1 fF/um} 4540 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -250 0 0 {name=MAUXC W=90 L=1.5 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -280 0 1 {name=l181 lab=auxd}
C {devices/lab_pin.sym} 3980 -250 0 0 {name=l182 lab=vcm}
C {devices/lab_pin.sym} 4020 -220 0 1 {name=l183 lab=auxcs}
C {devices/lab_pin.sym} 4020 -250 0 1 {name=l184 lab=vss}
T {half a main device, with RAUXA/B
holds auxc near the main mid level} 3940 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -50 0 0 {name=MAUXT W=6.45 L=0.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -80 0 1 {name=l185 lab=auxc}
C {devices/lab_pin.sym} 3980 -50 0 0 {name=l186 lab=tail}
C {devices/lab_pin.sym} 4020 -20 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 4020 -50 0 1 {name=l188 lab=vss}
T {0.18 of the main tail sets the aux current} 3940 -5 0 0 0.2 0.2 {}
T {The main aux tail runs with VSD near 0.3 V at ss, so a plain diode on vaux
(VSD = VSG, about 1.4 V) left vaux at 0.23 V and MAUXT near triode. The follower
takes vaux from below auxd, and MAUXC with RAUXA/B sets the MAUXT drain near the
main tail's mid level. MAUXT has three fingers because a single finger carries
up to 7% less than a finger of the main tail at ss in the kit model.} 3940 60 0 0 0.2 0.2 {}
T {power-down} 4600 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -500 0 0 {name=MINVP W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -530 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 4680 -500 0 0 {name=l190 lab=en}
C {devices/lab_pin.sym} 4720 -470 0 1 {name=l191 lab=enb}
C {devices/lab_pin.sym} 4720 -500 0 1 {name=l192 lab=vdd}
T {enable inverter} 4640 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -300 0 0 {name=MINVN W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4720 -330 0 1 {name=l193 lab=enb}
C {devices/lab_pin.sym} 4680 -300 0 0 {name=l194 lab=en}
C {devices/lab_pin.sym} 4720 -270 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 4720 -300 0 1 {name=l196 lab=vss}
T {enable inverter} 4640 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -300 0 0 {name=MPDT W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -330 0 1 {name=l197 lab=tailo}
C {devices/lab_pin.sym} 4980 -300 0 0 {name=l198 lab=enb}
C {devices/lab_pin.sym} 5020 -270 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 5020 -300 0 1 {name=l200 lab=vss}
T {tailo to vss} 4940 -255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5000 -500 0 0 {name=MPUA W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5020 -530 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 4980 -500 0 0 {name=l202 lab=en}
C {devices/lab_pin.sym} 5020 -470 0 1 {name=l203 lab=vaux}
C {devices/lab_pin.sym} 5020 -500 0 1 {name=l204 lab=vdd}
T {weak pull-up} 4940 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -500 0 0 {name=MPUG W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 -530 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 5280 -500 0 0 {name=l206 lab=en}
C {devices/lab_pin.sym} 5320 -470 0 1 {name=l207 lab=rcmg}
C {devices/lab_pin.sym} 5320 -500 0 1 {name=l208 lab=vdd}
T {weak pull-up} 5240 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -500 0 0 {name=MPUP W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5620 -530 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 5580 -500 0 0 {name=l210 lab=en}
C {devices/lab_pin.sym} 5620 -470 0 1 {name=l211 lab=outp}
C {devices/lab_pin.sym} 5620 -500 0 1 {name=l212 lab=vdd}
T {weak pull-up} 5540 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5900 -500 0 0 {name=MPUN W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5920 -530 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 5880 -500 0 0 {name=l214 lab=en}
C {devices/lab_pin.sym} 5920 -470 0 1 {name=l215 lab=outn}
C {devices/lab_pin.sym} 5920 -500 0 1 {name=l216 lab=vdd}
T {weak pull-up} 5840 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -500 0 0 {name=MPUE W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6220 -530 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 6180 -500 0 0 {name=l218 lab=en}
C {devices/lab_pin.sym} 6220 -470 0 1 {name=l219 lab=egate}
C {devices/lab_pin.sym} 6220 -500 0 1 {name=l220 lab=vdd}
T {weak pull-up} 6140 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -500 0 0 {name=MPUD W=0.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6520 -530 0 1 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 6480 -500 0 0 {name=l222 lab=en}
C {devices/lab_pin.sym} 6520 -470 0 1 {name=l223 lab=auxd}
C {devices/lab_pin.sym} 6520 -500 0 1 {name=l224 lab=vdd}
T {weak pull-up} 6440 -455 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 350 0 0 {name=RSRCA W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 320 0 1 {name=l920 lab=source}
C {devices/lab_pin.sym} 600 380 0 1 {name=l921 lab=srcmid}
C {devices/lab_pin.sym} 580 350 0 0 {name=l922 lab=vss}
T {main R half, copies the drop to mid} 540 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 500 0 0 {name=RSRCB W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 470 0 1 {name=l923 lab=srcmid}
C {devices/lab_pin.sym} 600 530 0 1 {name=l924 lab=tailsrc}
C {devices/lab_pin.sym} 580 500 0 0 {name=l925 lab=vss}
T {main R half} 540 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4450 -50 0 0 {name=RAUXA W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4450 -80 0 1 {name=l926 lab=auxcs}
C {devices/lab_pin.sym} 4450 -20 0 1 {name=l927 lab=auxcmid}
C {devices/lab_pin.sym} 4430 -50 0 0 {name=l928 lab=vss}
T {main R half, copies the drop to mid} 4390 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4450 100 0 0 {name=RAUXB W=2.85 L=7.52 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4450 70 0 1 {name=l929 lab=auxcmid}
C {devices/lab_pin.sym} 4450 130 0 1 {name=l930 lab=auxc}
C {devices/lab_pin.sym} 4430 100 0 0 {name=l931 lab=vss}
T {main R half} 4390 145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2150 100 0 0 {name=RCMT W=0.69 L=33.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2150 70 0 1 {name=l932 lab=cmtail}
C {devices/lab_pin.sym} 2150 130 0 1 {name=l933 lab=cmtaild}
C {devices/lab_pin.sym} 2130 100 0 0 {name=l934 lab=vss}
T {16 k, bounds MCMT as RSRCA/B bound MTAIL} 2090 145 0 0 0.2 0.2 {}
T {RSRCA/B copy the main cell's drop from sa to mid, so MTAIL sees the
main tail's VDS. They also bound the replica current when vtail is high,
so RCMT bounds MCMT in proportion. Without RCMT the CMFB tail outgrew the
pair at high vtail, lifted the output CM out of the error OTA's input
range, and the loop latched with vtail at the rail (ff, vcm 1.14 V).} 540 620 0 0 0.2 0.2 {}
