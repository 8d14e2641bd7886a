.subckt ring_wires vss vring_m vring_s xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6
* core pins to level shifters, about 40 um of metal 2 at 0.1 fF/um each, outside
* the drawn core
cwxm0 xm0 vss 4f
cwxm1 xm1 vss 4f
cwxm2 xm2 vss 4f
cwxm3 xm3 vss 4f
cwxm4 xm4 vss 4f
cwxm5 xm5 vss 4f
cwxm6 xm6 vss 4f
cwym0 ym0 vss 4f
cwym1 ym1 vss 4f
cwym2 ym2 vss 4f
cwym3 ym3 vss 4f
cwym4 ym4 vss 4f
cwym5 ym5 vss 4f
cwym6 ym6 vss 4f
cwxs0 xs0 vss 4f
cwxs1 xs1 vss 4f
cwxs2 xs2 vss 4f
cwxs3 xs3 vss 4f
cwxs4 xs4 vss 4f
cwxs5 xs5 vss 4f
cwxs6 xs6 vss 4f
cwys0 ys0 vss 4f
cwys1 ys1 vss 4f
cwys2 ys2 vss 4f
cwys3 ys3 vss 4f
cwys4 ys4 vss 4f
cwys5 ys5 vss 4f
cwys6 ys6 vss 4f
* ring supplies from the V-to-I converter, about 200 um each
cwvring_m vring_m vss 20f
cwvring_s vring_s vss 20f
.ends
