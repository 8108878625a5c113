* TEST CASE (tests/cases: written by the project for its tests; not a build output).
* base_feed: three units fed from RFB (X6, from e3 below R3) through a common 1 ohm
* and one branch each;
* branches 8.01, 9, 9.99 ohm: R = 9.01, 10, 10.99 ohm, mean 10, worst |R - mean|/mean
* 0.099: just inside 10 %.
.subckt driver_t rfin rfout vcc vcas vbias vss
X0 vcc va e2.h0 vss npn13G2 we=0.07u le=0.9u Nx=2
X1 e2.t0 e3 vss rppd l=0.56u w=32u m=1 b=0 postsim=1
X2 rfin base.t1 vss rppd l=3u w=1u m=1 b=0 postsim=1
X3 e3 vss vss rppd l=8.985u w=2u m=1 b=0 postsim=1
X6 e3 base.t0 vss rppd l=9.46u w=0.5u m=1 b=0 postsim=1
X5 vbias va vss rppd l=3.555u w=1u m=1 b=0
X10 col0 base.h0 emit0 vss npn13G2 we=0.07u le=0.9u Nx=2
X11 emit0 vss vss rppd l=0.6u w=6u m=1 b=0
X12 col1 base.h1 emit1 vss npn13G2 we=0.07u le=0.9u Nx=2
X13 emit1 vss vss rppd l=0.6u w=6u m=1 b=0
X14 col2 base.h2 emit2 vss npn13G2 we=0.07u le=0.9u Nx=2
X15 emit2 vss vss rppd l=0.6u w=6u m=1 b=0
X20 dcol vss demit vss npn13G2 we=0.07u le=0.9u Nx=2
X21 demit vss vss rppd l=0.6u w=6u m=1 b=0
R10 e2.h0 e2.t0 0.5
R0 base.t0 base.n0 1
R1 base.n0 base.t1 3
R4 base.n0 base.h0 8.01
R5 base.n0 base.h1 9
R6 base.n0 base.h2 9.99
.ends driver_t
