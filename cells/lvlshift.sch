v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair lvt W=2 L=0.15: the load the rings are sized for} -60 740 0 0 0.25 0.25 {}
T {pull-ups hvt W=0.42 L=0.5: weak, so a node rises only once its own input has} -60 -190 0 0 0.25 0.25 {}
T {nearly turned off and is not pulled back after its cut opens} -60 -160 0 0 0.25 0.25 {}
T {cuts lvt W=0.42 L=0.35, set by m: the node that must fall next floats, so the} -60 -130 0 0 0.25 0.25 {}
T {input nfet never fights a pull-up and low ring supplies still switch} -60 -100 0 0 0.25 0.25 {}
T {keeper: off lvt pfet W=2 as a leakage source through minimum hvt switches;} -480 530 0 0 0.25 0.25 {}
T {it restores a drooping high node when hot and is negligible when cold} -480 560 0 0 0.25 0.25 {}
T {bb from a copy of the a half of the output gate,} 760 -130 0 0 0.25 0.25 {}
T {so a and b see the same load and threshold} 760 -100 0 0 0.25 0.25 {}
T {m = nor(a, mb), mb = nor(b, m) at minimum size:} 1260 -130 0 0 0.25 0.25 {}
T {m is high once b has risen, low once a has risen} 1260 -100 0 0 0.25 0.25 {}
T {out = !(bb (a + m)) falls as b falls and rises as a falls;} 2360 -190 0 0 0.25 0.25 {}
T {the fall takes one gate more, so MON3 is W=1.5 to match rise and fall} 2360 -160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MNA L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l1 lab=a}
C {lab_pin.sym} -20 600 0 1 {name=l2 lab=inp}
C {lab_pin.sym} 20 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MNB L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l5 lab=b}
C {lab_pin.sym} 280 600 0 1 {name=l6 lab=inn}
C {lab_pin.sym} 320 630 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 200 0 0 {name=MPA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vddd}
C {lab_pin.sym} -20 200 0 1 {name=l10 lab=b}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=xa}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 200 0 0 {name=MPB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=vddd}
C {lab_pin.sym} 280 200 0 1 {name=l14 lab=a}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=xb}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vddd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MCA L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=xa}
C {lab_pin.sym} -20 400 0 1 {name=l18 lab=mb}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=a}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vddd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 400 0 0 {name=MCB L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=xb}
C {lab_pin.sym} 280 400 0 1 {name=l22 lab=m}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=b}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=vddd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 200 0 0 {name=MKL L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 170 0 0 {name=l25 lab=vddd}
C {lab_pin.sym} -420 200 0 1 {name=l26 lab=vddd}
C {lab_pin.sym} -380 230 0 0 {name=l27 lab=k}
C {lab_pin.sym} -380 200 0 0 {name=l28 lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 400 0 0 {name=MKA L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -380 370 0 0 {name=l29 lab=k}
C {lab_pin.sym} -420 400 0 1 {name=l30 lab=out}
C {lab_pin.sym} -380 430 0 0 {name=l31 lab=a}
C {lab_pin.sym} -380 400 0 0 {name=l32 lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -200 400 0 0 {name=MKB L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l33 lab=k}
C {lab_pin.sym} -220 400 0 1 {name=l34 lab=bb}
C {lab_pin.sym} -180 430 0 0 {name=l35 lab=b}
C {lab_pin.sym} -180 400 0 0 {name=l36 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MIP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l37 lab=vddd}
C {lab_pin.sym} 780 0 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 820 30 0 0 {name=l39 lab=ib}
C {lab_pin.sym} 820 0 0 0 {name=l40 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MIP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l41 lab=ib}
C {lab_pin.sym} 780 200 0 1 {name=l42 lab=b}
C {lab_pin.sym} 820 230 0 0 {name=l43 lab=bb}
C {lab_pin.sym} 820 200 0 0 {name=l44 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MIN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l45 lab=bb}
C {lab_pin.sym} 780 400 0 1 {name=l46 lab=vddd}
C {lab_pin.sym} 820 430 0 0 {name=l47 lab=nb}
C {lab_pin.sym} 820 400 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MIN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l49 lab=nb}
C {lab_pin.sym} 780 600 0 1 {name=l50 lab=b}
C {lab_pin.sym} 820 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MLP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l53 lab=vddd}
C {lab_pin.sym} 1280 0 0 1 {name=l54 lab=a}
C {lab_pin.sym} 1320 30 0 0 {name=l55 lab=lm}
C {lab_pin.sym} 1320 0 0 0 {name=l56 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MLP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l57 lab=lm}
C {lab_pin.sym} 1280 200 0 1 {name=l58 lab=mb}
C {lab_pin.sym} 1320 230 0 0 {name=l59 lab=m}
C {lab_pin.sym} 1320 200 0 0 {name=l60 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MLN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 370 0 0 {name=l61 lab=m}
C {lab_pin.sym} 1280 400 0 1 {name=l62 lab=a}
C {lab_pin.sym} 1320 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MLN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l65 lab=m}
C {lab_pin.sym} 1480 400 0 1 {name=l66 lab=mb}
C {lab_pin.sym} 1520 430 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MMP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l69 lab=vddd}
C {lab_pin.sym} 1780 0 0 1 {name=l70 lab=b}
C {lab_pin.sym} 1820 30 0 0 {name=l71 lab=lmb}
C {lab_pin.sym} 1820 0 0 0 {name=l72 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MMP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l73 lab=lmb}
C {lab_pin.sym} 1780 200 0 1 {name=l74 lab=m}
C {lab_pin.sym} 1820 230 0 0 {name=l75 lab=mb}
C {lab_pin.sym} 1820 200 0 0 {name=l76 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MMN1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l77 lab=mb}
C {lab_pin.sym} 1780 400 0 1 {name=l78 lab=b}
C {lab_pin.sym} 1820 430 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MMN2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l81 lab=mb}
C {lab_pin.sym} 1980 400 0 1 {name=l82 lab=m}
C {lab_pin.sym} 2020 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2020 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MOP1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l85 lab=vddd}
C {lab_pin.sym} 2380 0 0 1 {name=l86 lab=bb}
C {lab_pin.sym} 2420 30 0 0 {name=l87 lab=out}
C {lab_pin.sym} 2420 0 0 0 {name=l88 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MOP2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l89 lab=vddd}
C {lab_pin.sym} 2580 0 0 1 {name=l90 lab=m}
C {lab_pin.sym} 2620 30 0 0 {name=l91 lab=lo}
C {lab_pin.sym} 2620 0 0 0 {name=l92 lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 200 0 0 {name=MOP3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l93 lab=lo}
C {lab_pin.sym} 2580 200 0 1 {name=l94 lab=a}
C {lab_pin.sym} 2620 230 0 0 {name=l95 lab=out}
C {lab_pin.sym} 2620 200 0 0 {name=l96 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MON1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l97 lab=out}
C {lab_pin.sym} 2380 400 0 1 {name=l98 lab=bb}
C {lab_pin.sym} 2420 430 0 0 {name=l99 lab=so}
C {lab_pin.sym} 2420 400 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MON2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=l101 lab=so}
C {lab_pin.sym} 2380 600 0 1 {name=l102 lab=a}
C {lab_pin.sym} 2420 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2420 600 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=MON3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l105 lab=so}
C {lab_pin.sym} 2580 600 0 1 {name=l106 lab=m}
C {lab_pin.sym} 2620 630 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l108 lab=vss}
C {iopin.sym} -800 0 0 0 {name=p1 lab=vddd}
C {iopin.sym} -800 60 0 0 {name=p2 lab=vss}
C {ipin.sym} -800 120 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 180 0 0 {name=p4 lab=inn}
C {opin.sym} -800 240 0 0 {name=p5 lab=out}
T {wire loads at 0.1 fF per um, estimated length beside each; a and b halves alike} -460 880 0 0 0.25 0.25 {}
C {capa.sym} -400 1000 0 0 {name=Cw_a m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 970 0 0 {name=lw_a lab=a}
C {lab_pin.sym} -400 1030 0 0 {name=lw_a_vss lab=vss}
T {12 um} -380 990 0 0 0.2 0.2 {}
C {capa.sym} -140 1000 0 0 {name=Cw_b m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -140 970 0 0 {name=lw_b lab=b}
C {lab_pin.sym} -140 1030 0 0 {name=lw_b_vss lab=vss}
T {12 um} -120 990 0 0 0.2 0.2 {}
C {capa.sym} 120 1000 0 0 {name=Cw_xa m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 970 0 0 {name=lw_xa lab=xa}
C {lab_pin.sym} 120 1030 0 0 {name=lw_xa_vss lab=vss}
T {1.5 um} 140 990 0 0 0.2 0.2 {}
C {capa.sym} 380 1000 0 0 {name=Cw_xb m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 380 970 0 0 {name=lw_xb lab=xb}
C {lab_pin.sym} 380 1030 0 0 {name=lw_xb_vss lab=vss}
T {1.5 um} 400 990 0 0 0.2 0.2 {}
C {capa.sym} 640 1000 0 0 {name=Cw_m m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 970 0 0 {name=lw_m lab=m}
C {lab_pin.sym} 640 1030 0 0 {name=lw_m_vss lab=vss}
T {8 um} 660 990 0 0 0.2 0.2 {}
C {capa.sym} 900 1000 0 0 {name=Cw_mb m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 970 0 0 {name=lw_mb lab=mb}
C {lab_pin.sym} 900 1030 0 0 {name=lw_mb_vss lab=vss}
T {8 um} 920 990 0 0 0.2 0.2 {}
C {capa.sym} 1160 1000 0 0 {name=Cw_lm m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1160 970 0 0 {name=lw_lm lab=lm}
C {lab_pin.sym} 1160 1030 0 0 {name=lw_lm_vss lab=vss}
T {1 um} 1180 990 0 0 0.2 0.2 {}
C {capa.sym} 1420 1000 0 0 {name=Cw_lmb m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1420 970 0 0 {name=lw_lmb lab=lmb}
C {lab_pin.sym} 1420 1030 0 0 {name=lw_lmb_vss lab=vss}
T {1 um} 1440 990 0 0 0.2 0.2 {}
C {capa.sym} -400 1260 0 0 {name=Cw_k m=1 value=0.4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 1230 0 0 {name=lw_k lab=k}
C {lab_pin.sym} -400 1290 0 0 {name=lw_k_vss lab=vss}
T {4 um} -380 1250 0 0 0.2 0.2 {}
C {capa.sym} -140 1260 0 0 {name=Cw_bb m=1 value=0.6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -140 1230 0 0 {name=lw_bb lab=bb}
C {lab_pin.sym} -140 1290 0 0 {name=lw_bb_vss lab=vss}
T {6 um} -120 1250 0 0 0.2 0.2 {}
C {capa.sym} 120 1260 0 0 {name=Cw_ib m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 1230 0 0 {name=lw_ib lab=ib}
C {lab_pin.sym} 120 1290 0 0 {name=lw_ib_vss lab=vss}
T {1 um} 140 1250 0 0 0.2 0.2 {}
C {capa.sym} 380 1260 0 0 {name=Cw_nb m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 380 1230 0 0 {name=lw_nb lab=nb}
C {lab_pin.sym} 380 1290 0 0 {name=lw_nb_vss lab=vss}
T {1 um} 400 1250 0 0 0.2 0.2 {}
C {capa.sym} 640 1260 0 0 {name=Cw_lo m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 640 1230 0 0 {name=lw_lo lab=lo}
C {lab_pin.sym} 640 1290 0 0 {name=lw_lo_vss lab=vss}
T {1 um} 660 1250 0 0 0.2 0.2 {}
C {capa.sym} 900 1260 0 0 {name=Cw_so m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1230 0 0 {name=lw_so lab=so}
C {lab_pin.sym} 900 1290 0 0 {name=lw_so_vss lab=vss}
T {2 um} 920 1250 0 0 0.2 0.2 {}
