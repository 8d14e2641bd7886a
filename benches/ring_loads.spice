* the level shifter on every ring stage, each into its first flip-flop's data pin; the
* flip-flops themselves (clocked, and 70 % of a ring bench's run time) are simulated in
* the converter bench and in the model bench's capture run, and here stand as the data
* pin's 1.7 fF (the kit's Liberty, sky130_fd_sc_hd__dfxtp_1, pin D) and the wire
.subckt ring_loads vddd vss xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
+ xs0 xs1 xs2 xs3 xs4 xs5 xs6 ys0 ys1 ys2 ys3 ys4 ys5 ys6
+ lm0 lm1 lm2 lm3 lm4 lm5 lm6 ls0 ls1 ls2 ls3 ls4 ls5 ls6
xlm0 vddd vss xm0 ym0 lm0 lvlshift
xlm1 vddd vss xm1 ym1 lm1 lvlshift
xlm2 vddd vss xm2 ym2 lm2 lvlshift
xlm3 vddd vss xm3 ym3 lm3 lvlshift
xlm4 vddd vss xm4 ym4 lm4 lvlshift
xlm5 vddd vss xm5 ym5 lm5 lvlshift
xlm6 vddd vss xm6 ym6 lm6 lvlshift
xls0 vddd vss xs0 ys0 ls0 lvlshift
xls1 vddd vss xs1 ys1 ls1 lvlshift
xls2 vddd vss xs2 ys2 ls2 lvlshift
xls3 vddd vss xs3 ys3 ls3 lvlshift
xls4 vddd vss xs4 ys4 ls4 lvlshift
xls5 vddd vss xs5 ys5 ls5 lvlshift
xls6 vddd vss xs6 ys6 ls6 lvlshift
* shifter to flip-flop wire, 10 um at 0.1 fF per um, as in the sampler, and the data pin
cdlm0 lm0 vss 2.7f
cdlm1 lm1 vss 2.7f
cdlm2 lm2 vss 2.7f
cdlm3 lm3 vss 2.7f
cdlm4 lm4 vss 2.7f
cdlm5 lm5 vss 2.7f
cdlm6 lm6 vss 2.7f
cdls0 ls0 vss 2.7f
cdls1 ls1 vss 2.7f
cdls2 ls2 vss 2.7f
cdls3 ls3 vss 2.7f
cdls4 ls4 vss 2.7f
cdls5 ls5 vss 2.7f
cdls6 ls6 vss 2.7f
.ends
