* fourteen samplers in time order behind one clock buffer
.subckt samplers vdds vddd vddc vss clk xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6
+ toggle0 toggle1 toggle2 toggle3 toggle4 toggle5 toggle6
+ toggle7 toggle8 toggle9 toggle10 toggle11 toggle12 toggle13

* one clkbuf_8 drives all 28 flip-flops on a single net, with no branch skew. A first
* flip-flop that a data edge leaves near its capture boundary must resolve, and its
* toggle settle, before the logic's deadline; a sharp clock edge and a short latency
* give it the time. At ss_cold a clkbuf_2 (0.83 ns slew, 610 ps latency) let 315 ppm
* of edges reach the logic late and a clkbuf_4 about 95 ppm; the clkbuf_8 (0.20 ns,
* 270 ps) lets 41 ppm, for 49 uW more than the clkbuf_2 at tt, 30 uW of it in the buffer
xclock clk vss vss vddc vddc ck sky130_fd_sc_hd__clkbuf_8

* clock wire, 300 um along the row of samplers at 0.1 fF per um
cck ck vss 30f

* master stage k gives toggle 2k and slave stage k toggle 2k+1
xmaster0 vdds vddd vss ck xm0 ym0 toggle0 sampler
xslave0 vdds vddd vss ck xs0 ys0 toggle1 sampler
xmaster1 vdds vddd vss ck xm1 ym1 toggle2 sampler
xslave1 vdds vddd vss ck xs1 ys1 toggle3 sampler
xmaster2 vdds vddd vss ck xm2 ym2 toggle4 sampler
xslave2 vdds vddd vss ck xs2 ys2 toggle5 sampler
xmaster3 vdds vddd vss ck xm3 ym3 toggle6 sampler
xslave3 vdds vddd vss ck xs3 ys3 toggle7 sampler
xmaster4 vdds vddd vss ck xm4 ym4 toggle8 sampler
xslave4 vdds vddd vss ck xs4 ys4 toggle9 sampler
xmaster5 vdds vddd vss ck xm5 ym5 toggle10 sampler
xslave5 vdds vddd vss ck xs5 ys5 toggle11 sampler
xmaster6 vdds vddd vss ck xm6 ym6 toggle12 sampler
xslave6 vdds vddd vss ck xs6 ys6 toggle13 sampler
.ends
