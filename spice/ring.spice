.subckt ring vring vss hold x0 x1 x2 x3 x4 x5 x6 y0 y1 y2 y3 y4 y5 y6
* stage 0 closes the loop from stage 6, no crossover
xstage0 vring vss x6 y6 x0 y0 ring_stage
xstage1 vring vss x0 y0 x1 y1 ring_stage
xstage2 vring vss x1 y1 x2 y2 ring_stage
xstage3 vring vss x2 y2 x3 y3 ring_stage
xstage4 vring vss x3 y3 x4 y4 ring_stage
xstage5 vring vss x4 y4 x5 y5 ring_stage
xstage6 vring vss x5 y5 x6 y6 ring_stage

* wide lvt pull-down: holds x0 near vss against stage 0's pfet up to 100 uA, hold gate at vdda
xhold x0 hold vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends
