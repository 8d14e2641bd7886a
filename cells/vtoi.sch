v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdda}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -520 0 0 {name=p3 lab=vin}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=ibias}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=en}
C {opin.sym} -600 -400 0 0 {name=p6 lab=hold}
C {opin.sym} -600 -360 0 0 {name=p7 lab=iring_m}
C {opin.sym} -600 -320 0 0 {name=p8 lab=iring_s}
T {reference, always biased} -200 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=Rref1 W=0.35 L=355.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -530 0 1 {name=l1 lab=vdda}
C {lab_pin.sym} 0 -470 0 1 {name=l2 lab=ref_knee}
C {lab_pin.sym} -20 -500 0 0 {name=l3 lab=vss}
T {900 in all, about 2 uA: knee reference at 0.605 vdda} 70 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rref2 W=0.35 L=217 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 1 {name=l4 lab=ref_knee}
C {lab_pin.sym} 0 -370 0 1 {name=l5 lab=vref}
C {lab_pin.sym} -20 -400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=Rref3 W=0.35 L=327.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l7 lab=vref}
C {lab_pin.sym} 0 -170 0 1 {name=l8 lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l9 lab=vss}
T {vref = 0.364 vdda: enough current in Min at 0.7 V to keep its 1/gm off the bottom step} 70 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cref W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l10 lab=vref}
C {lab_pin.sym} 0 30 0 1 {name=l11 lab=vss}
T {0.8 pF, keeps the replica gate quiet} 70 -25 0 0 0.2 0.2 {}
T {threshold replica at eighth scale, always biased} 700 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -800 0 0 {name=Rrd W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -830 0 1 {name=l12 lab=vdda}
C {lab_pin.sym} 800 -770 0 1 {name=l13 lab=rep_u}
C {lab_pin.sym} 780 -800 0 0 {name=l14 lab=vss}
T {80k: Mrd is one eighth of Minj} 870 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -700 0 0 {name=Mrd L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -730 0 1 {name=l15 lab=rep_u}
C {lab_pin.sym} 800 -670 0 1 {name=l16 lab=rep_d}
C {lab_pin.sym} 760 -700 0 0 {name=l17 lab=rep_d}
C {lab_pin.sym} 800 -700 0 1 {name=l18 lab=vdda}
T {W=4 L=2: rep_d at 0.47 V at ff_hot (8 uA) keeps Mrep saturated} 850 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -500 0 0 {name=Mrep L=0.5 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 800 -530 0 1 {name=l19 lab=rep_d}
C {lab_pin.sym} 760 -500 0 0 {name=l20 lab=vref}
C {lab_pin.sym} 800 -470 0 1 {name=l21 lab=rep_s}
C {lab_pin.sym} 800 -500 0 1 {name=l22 lab=vss}
T {one finger of Min} 850 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -400 0 0 {name=Rrep1 W=1.41 L=22.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -430 0 1 {name=l23 lab=rep_s}
C {lab_pin.sym} 800 -370 0 1 {name=l24 lab=rep_1}
C {lab_pin.sym} 780 -400 0 0 {name=l25 lab=vss}
T {four 22.5 um units, about 8 Rs: sets the injection against vref} 870 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 -300 0 0 {name=Rrep2 W=1.41 L=22.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -330 0 1 {name=l26 lab=rep_1}
C {lab_pin.sym} 800 -270 0 1 {name=l27 lab=rep_2}
C {lab_pin.sym} 780 -300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -200 0 0 {name=Rrep3 W=1.41 L=22.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 1 {name=l29 lab=rep_2}
C {lab_pin.sym} 800 -170 0 1 {name=l30 lab=rep_3}
C {lab_pin.sym} 780 -200 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -100 0 0 {name=Rrep4 W=1.41 L=22.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -130 0 1 {name=l32 lab=rep_3}
C {lab_pin.sym} 800 -70 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l34 lab=vss}
T {replica current, filtered, into the input source} 1500 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -700 0 0 {name=Rf W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -730 0 1 {name=l35 lab=rep_d}
C {lab_pin.sym} 1600 -670 0 1 {name=l36 lab=inj_g}
C {lab_pin.sym} 1580 -700 0 0 {name=l37 lab=vss}
T {2.4M with 11.6 pF: tau 25 to 28 us, corner below 6.5 kHz} 1670 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -500 0 0 {name=Cf1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -530 0 1 {name=l38 lab=vdda}
C {lab_pin.sym} 1600 -470 0 1 {name=l39 lab=vdda}
C {lab_pin.sym} 1560 -500 0 0 {name=l40 lab=inj_g}
C {lab_pin.sym} 1600 -500 0 1 {name=l41 lab=vdda}
T {MOS cap 2.9 pF} 1650 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -500 0 0 {name=Cf2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l42 lab=vdda}
C {lab_pin.sym} 1820 -470 0 1 {name=l43 lab=vdda}
C {lab_pin.sym} 1780 -500 0 0 {name=l44 lab=inj_g}
C {lab_pin.sym} 1820 -500 0 1 {name=l45 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -500 0 0 {name=Cf3 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 -530 0 1 {name=l46 lab=vdda}
C {lab_pin.sym} 2040 -470 0 1 {name=l47 lab=vdda}
C {lab_pin.sym} 2000 -500 0 0 {name=l48 lab=inj_g}
C {lab_pin.sym} 2040 -500 0 1 {name=l49 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 -500 0 0 {name=Cf4 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 -530 0 1 {name=l50 lab=vdda}
C {lab_pin.sym} 2260 -470 0 1 {name=l51 lab=vdda}
C {lab_pin.sym} 2220 -500 0 0 {name=l52 lab=inj_g}
C {lab_pin.sym} 2260 -500 0 1 {name=l53 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 1600 -300 0 0 {name=Rinj1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -330 0 1 {name=l54 lab=vdda}
C {lab_pin.sym} 1600 -270 0 1 {name=l55 lab=inj_u}
C {lab_pin.sym} 1580 -300 0 0 {name=l56 lab=vss}
T {four 40k units, Rrd / 8 in all} 1670 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 -300 0 0 {name=Rinj2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -330 0 1 {name=l57 lab=vdda}
C {lab_pin.sym} 1820 -270 0 1 {name=l58 lab=inj_u}
C {lab_pin.sym} 1800 -300 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 -300 0 0 {name=Rinj3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 -330 0 1 {name=l60 lab=vdda}
C {lab_pin.sym} 2040 -270 0 1 {name=l61 lab=inj_u}
C {lab_pin.sym} 2020 -300 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2260 -300 0 0 {name=Rinj4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2260 -330 0 1 {name=l63 lab=vdda}
C {lab_pin.sym} 2260 -270 0 1 {name=l64 lab=inj_u}
C {lab_pin.sym} 2240 -300 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1580 -150 0 0 {name=Minj L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1600 -180 0 1 {name=l66 lab=inj_u}
C {lab_pin.sym} 1600 -120 0 1 {name=l67 lab=source_in}
C {lab_pin.sym} 1560 -150 0 0 {name=l68 lab=inj_g}
C {lab_pin.sym} 1600 -150 0 1 {name=l69 lab=vdda}
T {eight Mrd units, degenerated: over 1 V of headroom at source_in} 1650 -175 0 0 0.2 0.2 {}
T {input branch} 2500 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -700 0 0 {name=Men L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 -730 0 1 {name=l70 lab=mgate}
C {lab_pin.sym} 2560 -700 0 0 {name=l71 lab=en}
C {lab_pin.sym} 2600 -670 0 1 {name=l72 lab=drain_in}
C {lab_pin.sym} 2600 -700 0 1 {name=l73 lab=vss}
T {switch in the drain keeps Minj saturated while en is low: 4 mV drop at 180 uA} 2650 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 -500 0 0 {name=Min L=0.5 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2600 -530 0 1 {name=l74 lab=drain_in}
C {lab_pin.sym} 2560 -500 0 0 {name=l75 lab=vin}
C {lab_pin.sym} 2600 -470 0 1 {name=l76 lab=source_in}
C {lab_pin.sym} 2600 -500 0 1 {name=l77 lab=vss}
T {W=40 L=0.5 nf=8: source follows vin with gain 0.52 to 0.72 (body effect)} 2650 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2600 -350 0 0 {name=Rs W=1.41 L=11 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -380 0 1 {name=l78 lab=source_in}
C {lab_pin.sym} 2600 -320 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2580 -350 0 0 {name=l80 lab=vss}
T {2.8k at tt: 75 uA per ring at vin 1.1 V, knee pair included} 2670 -375 0 0 0.2 0.2 {}
T {mirror, each output 0.60 of the diode} 3400 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -700 0 0 {name=Md L=3 W=44 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3500 -730 0 1 {name=l81 lab=vdda}
C {lab_pin.sym} 3500 -670 0 1 {name=l82 lab=mgate}
C {lab_pin.sym} 3460 -700 0 0 {name=l83 lab=mgate}
C {lab_pin.sym} 3500 -700 0 1 {name=l84 lab=vdda}
T {L=3 for flicker, W=44 keeps Min saturated at ss_cold_1v71_reslow} 3550 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -500 0 0 {name=Mom L=3 W=26.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3500 -530 0 1 {name=l85 lab=vdda}
C {lab_pin.sym} 3500 -470 0 1 {name=l86 lab=iring_m}
C {lab_pin.sym} 3460 -500 0 0 {name=l87 lab=mgate}
C {lab_pin.sym} 3500 -500 0 1 {name=l88 lab=vdda}
T {ratio 0.60 to the diode: 71 MHz span at ff_hot} 3550 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -300 0 0 {name=Mos L=3 W=26.5 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3500 -330 0 1 {name=l89 lab=vdda}
C {lab_pin.sym} 3500 -270 0 1 {name=l90 lab=iring_s}
C {lab_pin.sym} 3460 -300 0 0 {name=l91 lab=mgate}
C {lab_pin.sym} 3500 -300 0 1 {name=l92 lab=vdda}
T {ratio 0.60 to the diode: 71 MHz span at ff_hot} 3550 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3480 -100 0 0 {name=Moff L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 1 {name=l93 lab=vdda}
C {lab_pin.sym} 3500 -70 0 1 {name=l94 lab=mgate}
C {lab_pin.sym} 3460 -100 0 0 {name=l95 lab=en}
C {lab_pin.sym} 3500 -100 0 1 {name=l96 lab=vdda}
T {shuts the mirror while en is low} 3550 -125 0 0 0.2 0.2 {}
T {clamp: excess above 200 uA diode current is taken back from each ring} 4300 -940 0 0 0.2 0.2 {}
T {feed-forward, costs no headroom and adds no noise below the clamp} 4300 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4380 -700 0 0 {name=Mcopy L=3 W=0.69 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4400 -730 0 1 {name=l97 lab=vdda}
C {lab_pin.sym} 4400 -670 0 1 {name=l98 lab=clamp}
C {lab_pin.sym} 4360 -700 0 0 {name=l99 lab=mgate}
C {lab_pin.sym} 4400 -700 0 1 {name=l100 lab=vdda}
T {a quarter diode finger, 1/64 of the diode} 4450 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -500 0 0 {name=Mcref L=4 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 -530 0 1 {name=l101 lab=clamp}
C {lab_pin.sym} 4360 -500 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 4400 -470 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 4400 -500 0 1 {name=l104 lab=vss}
T {3.125 uA = 200 uA / 64} 4450 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -300 0 0 {name=Mcd L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 -330 0 1 {name=l105 lab=clamp}
C {lab_pin.sym} 4360 -300 0 0 {name=l106 lab=clamp}
C {lab_pin.sym} 4400 -270 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 4400 -300 0 1 {name=l108 lab=vss}
T {carries the excess / 64} 4450 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 -100 0 0 {name=Mcm L=1 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 -130 0 1 {name=l109 lab=iring_m}
C {lab_pin.sym} 4360 -100 0 0 {name=l110 lab=clamp}
C {lab_pin.sym} 4400 -70 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4400 -100 0 1 {name=l112 lab=vss}
T {32x Mcd: half the excess} 4450 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4380 100 0 0 {name=Mcs L=1 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4400 70 0 1 {name=l113 lab=iring_s}
C {lab_pin.sym} 4360 100 0 0 {name=l114 lab=clamp}
C {lab_pin.sym} 4400 130 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 4400 100 0 1 {name=l116 lab=vss}
T {32x Mcd: half the excess} 4450 75 0 0 0.2 0.2 {}
T {bias and ring floor, never switched} 5200 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -700 0 0 {name=Mbias L=4 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 -730 0 1 {name=l117 lab=ibias}
C {lab_pin.sym} 5260 -700 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 5300 -670 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 5300 -700 0 1 {name=l120 lab=vss}
T {four 2.5 uA units} 5350 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -500 0 0 {name=Mfref L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5300 -530 0 1 {name=l121 lab=floor_d}
C {lab_pin.sym} 5260 -500 0 0 {name=l122 lab=ibias}
C {lab_pin.sym} 5300 -470 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 5300 -500 0 1 {name=l124 lab=vss}
T {2.5 uA} 5350 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 -300 0 0 {name=Mfd L=8 W=5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5300 -330 0 1 {name=l125 lab=vdda}
C {lab_pin.sym} 5300 -270 0 1 {name=l126 lab=floor_d}
C {lab_pin.sym} 5260 -300 0 0 {name=l127 lab=floor_d}
C {lab_pin.sym} 5300 -300 0 1 {name=l128 lab=vdda}
T {five 0.5 uA units, L=8 keeps floor gm low} 5350 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5300 -100 0 0 {name=Rff W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5300 -130 0 1 {name=l129 lab=floor_d}
C {lab_pin.sym} 5300 -70 0 1 {name=l130 lab=floor_g}
C {lab_pin.sym} 5280 -100 0 0 {name=l131 lab=vss}
T {500k with Cff: 100 kHz, removes bias chain noise} 5370 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 100 0 0 {name=Cff L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5300 70 0 1 {name=l132 lab=vdda}
C {lab_pin.sym} 5300 130 0 1 {name=l133 lab=vdda}
C {lab_pin.sym} 5260 100 0 0 {name=l134 lab=floor_g}
C {lab_pin.sym} 5300 100 0 1 {name=l135 lab=vdda}
T {MOS cap 3 pF} 5350 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 300 0 0 {name=Mfm L=8 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5300 270 0 1 {name=l136 lab=vdda}
C {lab_pin.sym} 5300 330 0 1 {name=l137 lab=iring_m}
C {lab_pin.sym} 5260 300 0 0 {name=l138 lab=floor_g}
C {lab_pin.sym} 5300 300 0 1 {name=l139 lab=vdda}
T {2 uA floor, four Mfd units} 5350 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 500 0 0 {name=Mfs L=8 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5300 470 0 1 {name=l140 lab=vdda}
C {lab_pin.sym} 5300 530 0 1 {name=l141 lab=iring_s}
C {lab_pin.sym} 5260 500 0 0 {name=l142 lab=floor_g}
C {lab_pin.sym} 5300 500 0 1 {name=l143 lab=vdda}
T {2 uA floor, four Mfd units} 5350 475 0 0 0.2 0.2 {}
T {knee pair: adds current from about 0.95 V up, against the compression of the rings} 7000 -940 0 0 0.2 0.2 {}
T {knee set by the ladder, threshold cancelled in the pair, tail follows the replica} 7000 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8120 -800 0 0 {name=Rk W=0.35 L=2400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8120 -830 0 1 {name=l144 lab=ref_knee}
C {lab_pin.sym} 8120 -770 0 1 {name=l145 lab=knee_g}
C {lab_pin.sym} 8100 -800 0 0 {name=l146 lab=vss}
T {2.4M with Ck1 to Ck4 as Rf: keeps ladder noise out of the pair} 8190 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8100 -650 0 0 {name=Ck1 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8120 -680 0 1 {name=l147 lab=vdda}
C {lab_pin.sym} 8120 -620 0 1 {name=l148 lab=vdda}
C {lab_pin.sym} 8080 -650 0 0 {name=l149 lab=knee_g}
C {lab_pin.sym} 8120 -650 0 1 {name=l150 lab=vdda}
T {MOS cap 2.9 pF} 8170 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8320 -650 0 0 {name=Ck2 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8340 -680 0 1 {name=l151 lab=vdda}
C {lab_pin.sym} 8340 -620 0 1 {name=l152 lab=vdda}
C {lab_pin.sym} 8300 -650 0 0 {name=l153 lab=knee_g}
C {lab_pin.sym} 8340 -650 0 1 {name=l154 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8540 -650 0 0 {name=Ck3 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8560 -680 0 1 {name=l155 lab=vdda}
C {lab_pin.sym} 8560 -620 0 1 {name=l156 lab=vdda}
C {lab_pin.sym} 8520 -650 0 0 {name=l157 lab=knee_g}
C {lab_pin.sym} 8560 -650 0 1 {name=l158 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8760 -650 0 0 {name=Ck4 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 8780 -680 0 1 {name=l159 lab=vdda}
C {lab_pin.sym} 8780 -620 0 1 {name=l160 lab=vdda}
C {lab_pin.sym} 8740 -650 0 0 {name=l161 lab=knee_g}
C {lab_pin.sym} 8780 -650 0 1 {name=l162 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7080 -800 0 0 {name=Menk L=0.15 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7100 -830 0 1 {name=l163 lab=mgate}
C {lab_pin.sym} 7060 -800 0 0 {name=l164 lab=en}
C {lab_pin.sym} 7100 -770 0 1 {name=l165 lab=knee_d}
C {lab_pin.sym} 7100 -800 0 1 {name=l166 lab=vss}
T {own switch: a shared drain with Min leaks tail current into Rs while en is low} 7150 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7080 -500 0 0 {name=Mka L=0.5 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7100 -530 0 1 {name=l167 lab=knee_d}
C {lab_pin.sym} 7060 -500 0 0 {name=l168 lab=vin}
C {lab_pin.sym} 7100 -470 0 1 {name=l169 lab=knee_a}
C {lab_pin.sym} 7100 -500 0 1 {name=l170 lab=vss}
T {W=12 L=0.5 regular Vt: knee_a stays low enough to keep Mka saturated at ss_cold_1v71_reslow} 7150 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8100 -350 0 0 {name=Mkb L=0.5 W=12 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8120 -380 0 1 {name=l171 lab=vdda}
C {lab_pin.sym} 8080 -350 0 0 {name=l172 lab=knee_g}
C {lab_pin.sym} 8120 -320 0 1 {name=l173 lab=knee_b}
C {lab_pin.sym} 8120 -350 0 1 {name=l174 lab=vss}
T {matches Mka} 8170 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7100 -350 0 0 {name=Rka W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7100 -380 0 1 {name=l175 lab=knee_a}
C {lab_pin.sym} 7100 -320 0 1 {name=l176 lab=knee_t}
C {lab_pin.sym} 7080 -350 0 0 {name=l177 lab=vss}
T {1.2k each: slope of the added current} 7170 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 8120 -200 0 0 {name=Rkb W=1.41 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 8120 -230 0 1 {name=l178 lab=knee_b}
C {lab_pin.sym} 8120 -170 0 1 {name=l179 lab=knee_t}
C {lab_pin.sym} 8100 -200 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7080 -200 0 0 {name=Mkt L=4 W=4.4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7100 -230 0 1 {name=l181 lab=knee_t}
C {lab_pin.sym} 7060 -200 0 0 {name=l182 lab=tail_f}
C {lab_pin.sym} 7100 -170 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 7100 -200 0 1 {name=l184 lab=vss}
T {4.4x Mtd: tail 18 uA at tt, bend for the drawn core} 7150 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 9120 -500 0 0 {name=Rtu W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 9120 -530 0 1 {name=l185 lab=vdda}
C {lab_pin.sym} 9120 -470 0 1 {name=l186 lab=tail_u}
C {lab_pin.sym} 9100 -500 0 0 {name=l187 lab=vss}
T {80k, as Rrd} 9190 -525 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 9100 -350 0 0 {name=Mtu L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 9120 -380 0 1 {name=l188 lab=tail_u}
C {lab_pin.sym} 9120 -320 0 1 {name=l189 lab=tail_g}
C {lab_pin.sym} 9080 -350 0 0 {name=l190 lab=inj_g}
C {lab_pin.sym} 9120 -350 0 1 {name=l191 lab=vdda}
T {copy of Mrd: tail follows the replica, so the knee adds less where thresholds are high} 9170 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 -200 0 0 {name=Mtd L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9120 -230 0 1 {name=l192 lab=tail_g}
C {lab_pin.sym} 9080 -200 0 0 {name=l193 lab=tail_g}
C {lab_pin.sym} 9120 -170 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 9120 -200 0 1 {name=l195 lab=vss}
T {reference of Mkt, 1 to 4.4} 9170 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 9120 -50 0 0 {name=Rtf W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 9120 -80 0 1 {name=l196 lab=tail_g}
C {lab_pin.sym} 9120 -20 0 1 {name=l197 lab=tail_f}
C {lab_pin.sym} 9100 -50 0 0 {name=l198 lab=vss}
T {500k with Ctf: about 100 kHz, keeps tail noise out of the pair} 9190 -75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9100 100 0 0 {name=Ctf L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 9120 70 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 9080 100 0 0 {name=l200 lab=tail_f}
C {lab_pin.sym} 9120 130 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 9120 100 0 1 {name=l202 lab=vss}
T {MOS cap 3 pF} 9170 75 0 0 0.2 0.2 {}
T {hold = not en} 6100 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6180 -700 0 0 {name=Mhp L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6200 -730 0 1 {name=l203 lab=vdda}
C {lab_pin.sym} 6200 -670 0 1 {name=l204 lab=hold}
C {lab_pin.sym} 6160 -700 0 0 {name=l205 lab=en}
C {lab_pin.sym} 6200 -700 0 1 {name=l206 lab=vdda}
T {drives two 1 um ring gates} 6250 -725 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6180 -500 0 0 {name=Mhn L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6200 -530 0 1 {name=l207 lab=hold}
C {lab_pin.sym} 6160 -500 0 0 {name=l208 lab=en}
C {lab_pin.sym} 6200 -470 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 6200 -500 0 1 {name=l210 lab=vss}
T {minimum inverter} 6250 -525 0 0 0.2 0.2 {}
T {wire loads at 0.1 fF per um, estimated length beside each} -60 1280 0 0 0.25 0.25 {}
C {capa.sym} 0 1400 0 0 {name=Cw_ref_knee m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=lw_ref_knee lab=ref_knee}
C {lab_pin.sym} 0 1430 0 0 {name=lw_ref_knee_vss lab=vss}
T {20 um} 20 1390 0 0 0.2 0.2 {}
C {capa.sym} 260 1400 0 0 {name=Cw_vref m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1370 0 0 {name=lw_vref lab=vref}
C {lab_pin.sym} 260 1430 0 0 {name=lw_vref_vss lab=vss}
T {30 um} 280 1390 0 0 0.2 0.2 {}
C {capa.sym} 520 1400 0 0 {name=Cw_rep_u m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1370 0 0 {name=lw_rep_u lab=rep_u}
C {lab_pin.sym} 520 1430 0 0 {name=lw_rep_u_vss lab=vss}
T {3 um} 540 1390 0 0 0.2 0.2 {}
C {capa.sym} 780 1400 0 0 {name=Cw_rep_d m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1370 0 0 {name=lw_rep_d lab=rep_d}
C {lab_pin.sym} 780 1430 0 0 {name=lw_rep_d_vss lab=vss}
T {10 um} 800 1390 0 0 0.2 0.2 {}
C {capa.sym} 1040 1400 0 0 {name=Cw_rep_s m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1370 0 0 {name=lw_rep_s lab=rep_s}
C {lab_pin.sym} 1040 1430 0 0 {name=lw_rep_s_vss lab=vss}
T {5 um} 1060 1390 0 0 0.2 0.2 {}
C {capa.sym} 1300 1400 0 0 {name=Cw_rep_1 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1370 0 0 {name=lw_rep_1 lab=rep_1}
C {lab_pin.sym} 1300 1430 0 0 {name=lw_rep_1_vss lab=vss}
T {3 um} 1320 1390 0 0 0.2 0.2 {}
C {capa.sym} 1560 1400 0 0 {name=Cw_rep_2 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1370 0 0 {name=lw_rep_2 lab=rep_2}
C {lab_pin.sym} 1560 1430 0 0 {name=lw_rep_2_vss lab=vss}
T {3 um} 1580 1390 0 0 0.2 0.2 {}
C {capa.sym} 1820 1400 0 0 {name=Cw_rep_3 m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1370 0 0 {name=lw_rep_3 lab=rep_3}
C {lab_pin.sym} 1820 1430 0 0 {name=lw_rep_3_vss lab=vss}
T {3 um} 1840 1390 0 0 0.2 0.2 {}
C {capa.sym} 0 1660 0 0 {name=Cw_inj_g m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1630 0 0 {name=lw_inj_g lab=inj_g}
C {lab_pin.sym} 0 1690 0 0 {name=lw_inj_g_vss lab=vss}
T {100 um} 20 1650 0 0 0.2 0.2 {}
C {capa.sym} 260 1660 0 0 {name=Cw_inj_u m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1630 0 0 {name=lw_inj_u lab=inj_u}
C {lab_pin.sym} 260 1690 0 0 {name=lw_inj_u_vss lab=vss}
T {10 um} 280 1650 0 0 0.2 0.2 {}
C {capa.sym} 520 1660 0 0 {name=Cw_source_in m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1630 0 0 {name=lw_source_in lab=source_in}
C {lab_pin.sym} 520 1690 0 0 {name=lw_source_in_vss lab=vss}
T {20 um} 540 1650 0 0 0.2 0.2 {}
C {capa.sym} 780 1660 0 0 {name=Cw_drain_in m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1630 0 0 {name=lw_drain_in lab=drain_in}
C {lab_pin.sym} 780 1690 0 0 {name=lw_drain_in_vss lab=vss}
T {8 um} 800 1650 0 0 0.2 0.2 {}
C {capa.sym} 1040 1660 0 0 {name=Cw_mgate m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1630 0 0 {name=lw_mgate lab=mgate}
C {lab_pin.sym} 1040 1690 0 0 {name=lw_mgate_vss lab=vss}
T {80 um} 1060 1650 0 0 0.2 0.2 {}
C {capa.sym} 1300 1660 0 0 {name=Cw_clamp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1630 0 0 {name=lw_clamp lab=clamp}
C {lab_pin.sym} 1300 1690 0 0 {name=lw_clamp_vss lab=vss}
T {30 um} 1320 1650 0 0 0.2 0.2 {}
C {capa.sym} 1560 1660 0 0 {name=Cw_floor_d m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1630 0 0 {name=lw_floor_d lab=floor_d}
C {lab_pin.sym} 1560 1690 0 0 {name=lw_floor_d_vss lab=vss}
T {10 um} 1580 1650 0 0 0.2 0.2 {}
C {capa.sym} 1820 1660 0 0 {name=Cw_floor_g m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1630 0 0 {name=lw_floor_g lab=floor_g}
C {lab_pin.sym} 1820 1690 0 0 {name=lw_floor_g_vss lab=vss}
T {40 um} 1840 1650 0 0 0.2 0.2 {}
C {capa.sym} 0 1920 0 0 {name=Cw_knee_g m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1890 0 0 {name=lw_knee_g lab=knee_g}
C {lab_pin.sym} 0 1950 0 0 {name=lw_knee_g_vss lab=vss}
T {100 um} 20 1910 0 0 0.2 0.2 {}
C {capa.sym} 260 1920 0 0 {name=Cw_knee_d m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 1890 0 0 {name=lw_knee_d lab=knee_d}
C {lab_pin.sym} 260 1950 0 0 {name=lw_knee_d_vss lab=vss}
T {5 um} 280 1910 0 0 0.2 0.2 {}
C {capa.sym} 520 1920 0 0 {name=Cw_knee_a m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 520 1890 0 0 {name=lw_knee_a lab=knee_a}
C {lab_pin.sym} 520 1950 0 0 {name=lw_knee_a_vss lab=vss}
T {5 um} 540 1910 0 0 0.2 0.2 {}
C {capa.sym} 780 1920 0 0 {name=Cw_knee_b m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 780 1890 0 0 {name=lw_knee_b lab=knee_b}
C {lab_pin.sym} 780 1950 0 0 {name=lw_knee_b_vss lab=vss}
T {5 um} 800 1910 0 0 0.2 0.2 {}
C {capa.sym} 1040 1920 0 0 {name=Cw_knee_t m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1040 1890 0 0 {name=lw_knee_t lab=knee_t}
C {lab_pin.sym} 1040 1950 0 0 {name=lw_knee_t_vss lab=vss}
T {10 um} 1060 1910 0 0 0.2 0.2 {}
C {capa.sym} 1300 1920 0 0 {name=Cw_tail_u m=1 value=0.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1890 0 0 {name=lw_tail_u lab=tail_u}
C {lab_pin.sym} 1300 1950 0 0 {name=lw_tail_u_vss lab=vss}
T {3 um} 1320 1910 0 0 0.2 0.2 {}
C {capa.sym} 1560 1920 0 0 {name=Cw_tail_g m=1 value=0.8f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1890 0 0 {name=lw_tail_g lab=tail_g}
C {lab_pin.sym} 1560 1950 0 0 {name=lw_tail_g_vss lab=vss}
T {8 um} 1580 1910 0 0 0.2 0.2 {}
C {capa.sym} 1820 1920 0 0 {name=Cw_tail_f m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1820 1890 0 0 {name=lw_tail_f lab=tail_f}
C {lab_pin.sym} 1820 1950 0 0 {name=lw_tail_f_vss lab=vss}
T {30 um} 1840 1910 0 0 0.2 0.2 {}
