v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair lvt W=2 L=0.15: the gate the rings are sized for, and the most current at 0.45 V} -60 -230 0 0 0.25 0.25 {}
T {cross pull-ups hvt W=0.63: off while the far node is within 0.6 V of vddd} -60 -200 0 0 0.25 0.25 {}
T {cuts lvt W=0.42 L=0.35: each side is cut one gate after its rise completes, so the falling} -60 -170 0 0 0.25 0.25 {}
T {input nfet never fights a pull-up; their off current, 30 to 200 times that of the input nfet,} -60 -140 0 0 0.25 0.25 {}
T {holds a high node while the ring is stopped} -60 -110 0 0 0.25 0.25 {}
T {a, b inverters at minimum size: they load the slow nodes} 660 -200 0 0 0.25 0.25 {}
T {out = nand(bb, qb) is set when b rises; qb = nand(ab, out) when a rises} 1260 -230 0 0 0.25 0.25 {}
T {out nfets W=1.2 and qb pull-ups W=0.63: the fall has one gate more than the rise,} 1260 -200 0 0 0.25 0.25 {}
T {and the flip-flop takes falling data about 12 ps later than rising data} 1260 -170 0 0 0.25 0.25 {}
T {cut drivers ga = !out, gb = !qb at minimum size} 2460 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 400 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 20 430 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 400 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l5 lab=b}
C {lab_pin.sym} 280 400 0 1 {name=l6 lab=inn}
C {lab_pin.sym} 320 430 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1A L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} -20 0 0 1 {name=l10 lab=b}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=ma}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 0 0 0 {name=MP1B L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 280 0 0 1 {name=l14 lab=a}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=mb}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vddd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MP2A L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=ma}
C {lab_pin.sym} -20 200 0 1 {name=l18 lab=ga}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=a}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vddd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=MP2B L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=mb}
C {lab_pin.sym} 280 200 0 1 {name=l22 lab=gb}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=b}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MIPA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} 680 0 0 1 {name=l26 lab=a}
C {lab_pin.sym} 720 30 0 0 {name=l27 lab=ab}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MINA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l29 lab=ab}
C {lab_pin.sym} 680 200 0 1 {name=l30 lab=a}
C {lab_pin.sym} 720 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 720 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MIPB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l33 lab=vddd}
C {lab_pin.sym} 880 0 0 1 {name=l34 lab=b}
C {lab_pin.sym} 920 30 0 0 {name=l35 lab=bb}
C {lab_pin.sym} 920 0 0 0 {name=l36 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MINB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=bb}
C {lab_pin.sym} 880 200 0 1 {name=l38 lab=b}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MQP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l41 lab=vddd}
C {lab_pin.sym} 1280 0 0 1 {name=l42 lab=bb}
C {lab_pin.sym} 1320 30 0 0 {name=l43 lab=out}
C {lab_pin.sym} 1320 0 0 0 {name=l44 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MQP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l45 lab=vddd}
C {lab_pin.sym} 1480 0 0 1 {name=l46 lab=qb}
C {lab_pin.sym} 1520 30 0 0 {name=l47 lab=out}
C {lab_pin.sym} 1520 0 0 0 {name=l48 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MQN1 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l49 lab=out}
C {lab_pin.sym} 1280 200 0 1 {name=l50 lab=bb}
C {lab_pin.sym} 1320 230 0 0 {name=l51 lab=sq}
C {lab_pin.sym} 1320 200 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MQN2 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l53 lab=sq}
C {lab_pin.sym} 1280 400 0 1 {name=l54 lab=qb}
C {lab_pin.sym} 1320 430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MRP1 L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l57 lab=vddd}
C {lab_pin.sym} 1880 0 0 1 {name=l58 lab=ab}
C {lab_pin.sym} 1920 30 0 0 {name=l59 lab=qb}
C {lab_pin.sym} 1920 0 0 0 {name=l60 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MRP2 L=0.15 W=0.63 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l61 lab=vddd}
C {lab_pin.sym} 2080 0 0 1 {name=l62 lab=out}
C {lab_pin.sym} 2120 30 0 0 {name=l63 lab=qb}
C {lab_pin.sym} 2120 0 0 0 {name=l64 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MRN1 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l65 lab=qb}
C {lab_pin.sym} 1880 200 0 1 {name=l66 lab=ab}
C {lab_pin.sym} 1920 230 0 0 {name=l67 lab=sqb}
C {lab_pin.sym} 1920 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=MRN2 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l69 lab=sqb}
C {lab_pin.sym} 1880 400 0 1 {name=l70 lab=out}
C {lab_pin.sym} 1920 430 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1920 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MCPA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l73 lab=vddd}
C {lab_pin.sym} 2480 0 0 1 {name=l74 lab=out}
C {lab_pin.sym} 2520 30 0 0 {name=l75 lab=ga}
C {lab_pin.sym} 2520 0 0 0 {name=l76 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=MCNA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l77 lab=ga}
C {lab_pin.sym} 2480 200 0 1 {name=l78 lab=out}
C {lab_pin.sym} 2520 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2520 200 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MCPB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l81 lab=vddd}
C {lab_pin.sym} 2680 0 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 2720 30 0 0 {name=l83 lab=gb}
C {lab_pin.sym} 2720 0 0 0 {name=l84 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2700 200 0 0 {name=MCNB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 170 0 0 {name=l85 lab=gb}
C {lab_pin.sym} 2680 200 0 1 {name=l86 lab=qb}
C {lab_pin.sym} 2720 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2720 200 0 0 {name=l88 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} -400 60 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 180 0 0 {name=p4 lab=inn}
C {opin.sym} -400 240 0 0 {name=p5 lab=out}
