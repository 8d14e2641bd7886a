* one ring stage: level shifter, two flip-flops and the toggle xor
.subckt sampler vdds vddd vss clk inp inn toggle
xshift vdds vss inp inn phase lvlshift
xnow clk phase vss vss vddd vddd now sky130_fd_sc_hd__dfxtp_1
xlast clk now vss vss vddd vddd last sky130_fd_sc_hd__dfxtp_1
xtoggle now last vss vss vddd vddd toggle sky130_fd_sc_hd__xor2_1

* wire loads at 0.1 fF per um: 10 um from the shifter, 15 um from the first flip-flop
* to the second and the xor, 10 um each for last and the local clock
cphase phase vss 1f
cnow now vss 1.5f
clast last vss 1f
cclk clk vss 1f
.ends
