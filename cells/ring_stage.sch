v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 20 -130 0 0 {name=p1 lab=vring}
C {iopin.sym} 20 130 0 0 {name=p2 lab=vss}
C {ipin.sym} -20 -100 0 0 {name=p3 lab=inp}
C {ipin.sym} 280 -100 0 0 {name=p4 lab=inn}
C {opin.sym} 20 -70 0 0 {name=p5 lab=outp}
C {opin.sym} 320 -70 0 0 {name=p6 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 L=0.5 W=2.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M2 L=0.5 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=vring}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=vring}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=outp}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=M3 L=0.5 W=2.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M4 L=0.5 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=vring}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=outn}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=vring}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M5 L=0.5 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6 L=0.5 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=vring}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=outp}
C {lab_pin.sym} 620 -70 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 620 -100 0 0 {name=l20 lab=vring}
C {lab_pin.sym} 620 70 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 620 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=M7 L=0.5 W=1.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M8 L=0.5 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l25 lab=vring}
C {lab_pin.sym} 880 -100 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 920 -70 0 0 {name=l27 lab=outp}
C {lab_pin.sym} 920 -100 0 0 {name=l28 lab=vring}
C {lab_pin.sym} 920 70 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 880 100 0 0 {name=l30 lab=outn}
C {lab_pin.sym} 920 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 100 0 0 {name=l32 lab=vss}
T {main, outp = not inp} -60 170 0 0 0.25 0.25 {}
T {main, outn = not inn} 240 170 0 0 0.25 0.25 {}
T {aux latch, outn = not outp} 540 170 0 0 0.25 0.25 {}
T {aux latch, outp = not outn} 840 170 0 0 0.25 0.25 {}
T {

main pfet lvt 2.8/0.5: lvt keeps the ring supply near 1.1 V at 80 uA (mirror headroom);
the width sets 131 MHz at 80 uA, tt
main nfet std 1.4/0.5: half the pfet width; std vt gave the widest ss_cold span for the tt full scale
aux 1.4/0.7: half the main widths, holds outp and outn apart without slowing the edge
L=0.5 everywhere for matching of the interpolated edge} -60 170 0 0 0.25 0.25 {}
