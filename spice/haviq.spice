.subckt haviq vdda vdds vddd vddc vss vin ibias clk en toggle0 toggle1 toggle2 toggle3 toggle4 toggle5 toggle6
+ toggle7 toggle8 toggle9 toggle10 toggle11 toggle12 toggle13

xvtoi vdda vss vin ibias en hold vring_m vring_s vtoi

xcore vring_m vring_s vss hold
+ xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6 core

xwires vss vring_m vring_s
+ xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6 ring_wires

xsamplers vdds vddd vddc vss clk
+ xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6
+ toggle0 toggle1 toggle2 toggle3 toggle4 toggle5 toggle6
+ toggle7 toggle8 toggle9 toggle10 toggle11 toggle12 toggle13 samplers
.ends
