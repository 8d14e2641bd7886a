v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -40 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 0 0 0 {name=p2 lab=xm0}
C {iopin.sym} -400 40 0 0 {name=p3 lab=xm1}
C {iopin.sym} -400 80 0 0 {name=p4 lab=xm2}
C {iopin.sym} -400 120 0 0 {name=p5 lab=xm3}
C {iopin.sym} -400 160 0 0 {name=p6 lab=xm4}
C {iopin.sym} -400 200 0 0 {name=p7 lab=xm5}
C {iopin.sym} -400 240 0 0 {name=p8 lab=xm6}
C {iopin.sym} -400 300 0 0 {name=p9 lab=ym0}
C {iopin.sym} -400 340 0 0 {name=p10 lab=ym1}
C {iopin.sym} -400 380 0 0 {name=p11 lab=ym2}
C {iopin.sym} -400 420 0 0 {name=p12 lab=ym3}
C {iopin.sym} -400 460 0 0 {name=p13 lab=ym4}
C {iopin.sym} -400 500 0 0 {name=p14 lab=ym5}
C {iopin.sym} -400 540 0 0 {name=p15 lab=ym6}
C {iopin.sym} -400 600 0 0 {name=p16 lab=xs0}
C {iopin.sym} -400 640 0 0 {name=p17 lab=xs1}
C {iopin.sym} -400 680 0 0 {name=p18 lab=xs2}
C {iopin.sym} -400 720 0 0 {name=p19 lab=xs3}
C {iopin.sym} -400 760 0 0 {name=p20 lab=xs4}
C {iopin.sym} -400 800 0 0 {name=p21 lab=xs5}
C {iopin.sym} -400 840 0 0 {name=p22 lab=xs6}
C {iopin.sym} -400 900 0 0 {name=p23 lab=ys0}
C {iopin.sym} -400 940 0 0 {name=p24 lab=ys1}
C {iopin.sym} -400 980 0 0 {name=p25 lab=ys2}
C {iopin.sym} -400 1020 0 0 {name=p26 lab=ys3}
C {iopin.sym} -400 1060 0 0 {name=p27 lab=ys4}
C {iopin.sym} -400 1100 0 0 {name=p28 lab=ys5}
C {iopin.sym} -400 1140 0 0 {name=p29 lab=ys6}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=xm0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=xs0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R2
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 170 0 0 {name=l4 lab=ym1}
C {lab_pin.sym} 0 230 0 0 {name=l5 lab=xs0}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R3
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l7 lab=ym0}
C {lab_pin.sym} 200 30 0 0 {name=l8 lab=ys0}
C {lab_pin.sym} 180 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R4
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 170 0 0 {name=l10 lab=xm1}
C {lab_pin.sym} 200 230 0 0 {name=l11 lab=ys0}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R5
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=xm1}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=xs1}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R6
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 170 0 0 {name=l16 lab=ym2}
C {lab_pin.sym} 400 230 0 0 {name=l17 lab=xs1}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R7
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l19 lab=ym1}
C {lab_pin.sym} 600 30 0 0 {name=l20 lab=ys1}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R8
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 170 0 0 {name=l22 lab=xm2}
C {lab_pin.sym} 600 230 0 0 {name=l23 lab=ys1}
C {lab_pin.sym} 580 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R9
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l25 lab=xm2}
C {lab_pin.sym} 800 30 0 0 {name=l26 lab=xs2}
C {lab_pin.sym} 780 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 200 0 0 {name=R10
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 170 0 0 {name=l28 lab=ym3}
C {lab_pin.sym} 800 230 0 0 {name=l29 lab=xs2}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R11
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l31 lab=ym2}
C {lab_pin.sym} 1000 30 0 0 {name=l32 lab=ys2}
C {lab_pin.sym} 980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R12
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 170 0 0 {name=l34 lab=xm3}
C {lab_pin.sym} 1000 230 0 0 {name=l35 lab=ys2}
C {lab_pin.sym} 980 200 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R13
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l37 lab=xm3}
C {lab_pin.sym} 1200 30 0 0 {name=l38 lab=xs3}
C {lab_pin.sym} 1180 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R14
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 170 0 0 {name=l40 lab=ym4}
C {lab_pin.sym} 1200 230 0 0 {name=l41 lab=xs3}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=R15
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l43 lab=ym3}
C {lab_pin.sym} 1400 30 0 0 {name=l44 lab=ys3}
C {lab_pin.sym} 1380 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 200 0 0 {name=R16
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l46 lab=xm4}
C {lab_pin.sym} 1400 230 0 0 {name=l47 lab=ys3}
C {lab_pin.sym} 1380 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R17
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l49 lab=xm4}
C {lab_pin.sym} 1600 30 0 0 {name=l50 lab=xs4}
C {lab_pin.sym} 1580 0 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R18
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 170 0 0 {name=l52 lab=ym5}
C {lab_pin.sym} 1600 230 0 0 {name=l53 lab=xs4}
C {lab_pin.sym} 1580 200 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R19
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l55 lab=ym4}
C {lab_pin.sym} 1800 30 0 0 {name=l56 lab=ys4}
C {lab_pin.sym} 1780 0 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=R20
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 170 0 0 {name=l58 lab=xm5}
C {lab_pin.sym} 1800 230 0 0 {name=l59 lab=ys4}
C {lab_pin.sym} 1780 200 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R21
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l61 lab=xm5}
C {lab_pin.sym} 2000 30 0 0 {name=l62 lab=xs5}
C {lab_pin.sym} 1980 0 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=R22
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 170 0 0 {name=l64 lab=ym6}
C {lab_pin.sym} 2000 230 0 0 {name=l65 lab=xs5}
C {lab_pin.sym} 1980 200 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 0 0 0 {name=R23
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 -30 0 0 {name=l67 lab=ym5}
C {lab_pin.sym} 2200 30 0 0 {name=l68 lab=ys5}
C {lab_pin.sym} 2180 0 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R24
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2200 170 0 0 {name=l70 lab=xm6}
C {lab_pin.sym} 2200 230 0 0 {name=l71 lab=ys5}
C {lab_pin.sym} 2180 200 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R25
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l73 lab=xm6}
C {lab_pin.sym} 2400 30 0 0 {name=l74 lab=xs6}
C {lab_pin.sym} 2380 0 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=R26
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2400 170 0 0 {name=l76 lab=ym0}
C {lab_pin.sym} 2400 230 0 0 {name=l77 lab=xs6}
C {lab_pin.sym} 2380 200 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=R27
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l79 lab=ym6}
C {lab_pin.sym} 2600 30 0 0 {name=l80 lab=ys6}
C {lab_pin.sym} 2580 0 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 200 0 0 {name=R28
W=0.69
L=20
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 2600 170 0 0 {name=l82 lab=xm0}
C {lab_pin.sym} 2600 230 0 0 {name=l83 lab=ys6}
C {lab_pin.sym} 2580 200 0 0 {name=l84 lab=vss}
T {res_high_po 0.69 x 20 um, about 10 kohm: low against the stage drive, so each slave node} 0 320 0 0 0.3 0.3 {}
T {follows the mean of its two master nodes and device mismatch barely moves the slave edge} 0 360 0 0 0.3 0.3 {}
T {5 kohm compressed the swing at 13 uA; 100 kohm cost 30 % of the frequency at 80 uA in poly capacitance} 0 400 0 0 0.3 0.3 {}
T {M sits at the midpoint in both halves of a string; body to vss} 0 440 0 0 0.3 0.3 {}
