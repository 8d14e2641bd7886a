* the level shifter on every ring stage, each into its clocked first flip-flop;
* the second flip-flop is left out and stands as its data pin and wire
.subckt ring_loads vddd vss clk xm0 xm1 xm2 xm3 xm4 xm5 xm6 ym0 ym1 ym2 ym3 ym4 ym5 ym6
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
xflm0 clk lm0 vss vss vddd vddd qlm0 sky130_fd_sc_hd__dfxtp_1
xflm1 clk lm1 vss vss vddd vddd qlm1 sky130_fd_sc_hd__dfxtp_1
xflm2 clk lm2 vss vss vddd vddd qlm2 sky130_fd_sc_hd__dfxtp_1
xflm3 clk lm3 vss vss vddd vddd qlm3 sky130_fd_sc_hd__dfxtp_1
xflm4 clk lm4 vss vss vddd vddd qlm4 sky130_fd_sc_hd__dfxtp_1
xflm5 clk lm5 vss vss vddd vddd qlm5 sky130_fd_sc_hd__dfxtp_1
xflm6 clk lm6 vss vss vddd vddd qlm6 sky130_fd_sc_hd__dfxtp_1
xfls0 clk ls0 vss vss vddd vddd qls0 sky130_fd_sc_hd__dfxtp_1
xfls1 clk ls1 vss vss vddd vddd qls1 sky130_fd_sc_hd__dfxtp_1
xfls2 clk ls2 vss vss vddd vddd qls2 sky130_fd_sc_hd__dfxtp_1
xfls3 clk ls3 vss vss vddd vddd qls3 sky130_fd_sc_hd__dfxtp_1
xfls4 clk ls4 vss vss vddd vddd qls4 sky130_fd_sc_hd__dfxtp_1
xfls5 clk ls5 vss vss vddd vddd qls5 sky130_fd_sc_hd__dfxtp_1
xfls6 clk ls6 vss vss vddd vddd qls6 sky130_fd_sc_hd__dfxtp_1
* second flip-flop's data pin, 1.8 fF, and 5 fF of wire
cqlm0 qlm0 vss 7f
cqlm1 qlm1 vss 7f
cqlm2 qlm2 vss 7f
cqlm3 qlm3 vss 7f
cqlm4 qlm4 vss 7f
cqlm5 qlm5 vss 7f
cqlm6 qlm6 vss 7f
cqls0 qls0 vss 7f
cqls1 qls1 vss 7f
cqls2 qls2 vss 7f
cqls3 qls3 vss 7f
cqls4 qls4 vss 7f
cqls5 qls5 vss 7f
cqls6 qls6 vss 7f
* shifter to flip-flop wire, 10 um at 0.1 fF per um, as in the sampler
cwlm0 lm0 vss 1f
cwlm1 lm1 vss 1f
cwlm2 lm2 vss 1f
cwlm3 lm3 vss 1f
cwlm4 lm4 vss 1f
cwlm5 lm5 vss 1f
cwlm6 lm6 vss 1f
cwls0 ls0 vss 1f
cwls1 ls1 vss 1f
cwls2 ls2 vss 1f
cwls3 ls3 vss 1f
cwls4 ls4 vss 1f
cwls5 ls5 vss 1f
cwls6 ls6 vss 1f
.ends
