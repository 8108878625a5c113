* TEST CASE (tests/cases: written by the project for its tests; not a build output).
* base_feed: a three-unit driver in the shape of Magic's flat extraction (kobias
* node names '<net>.<t|n|h><k>'), with a base network whose two-point resistances
* tests/test_base_feed.py computes from the series/parallel formulas:
*   a ring t0 -2- n0 -4- n1 -4- n2 -20- t0 (30 ohm round), and a 10 ohm branch from
*   each ring node n0, n1, n2 to the unit bases h0, h1, h2; two dangling branches
*   (t1 to R4, t2 to C1) that carry nothing with every other node floating.
* The units' x positions (header lines, as pex_attach writes them) run opposite to
* the node numbers: h2 leftmost.
*   npn13G2 at (30.00, 3.89) um b: base.h0 -> base.n0 10 ohm (branch)
*   npn13G2 at (20.00, 3.89) um b: base.h1 -> base.n1 10 ohm (branch)
*   npn13G2 at (10.00, 3.89) um b: base.h2 -> base.n2 10 ohm (branch)
.option rshunt=1e12
.subckt driver_t rfin rfout vcc vcas vbias vss
* bias cell: T2 follower, R3 from its emitter e2 to e3, RB from e3 to vss, RFB from e3
* to the base line (the output: base.t0), R4, C1 (base to e2)
X0 vcc.h0 va.h0 e2.h0 vss npn13G2 we=0.07u le=0.9u Nx=2
X1 e2.t0 e3.t0 vss rppd l=0.56u w=32u m=1 b=0 postsim=1
X2 rfin base.t1 vss rppd l=3u w=1u m=1 b=0 postsim=1
X3 e3.t1 vss.t0 vss rppd l=8.985u w=2u m=1 b=0 postsim=1
X4 base.t2 e2.t1 cap_cmim l=10u w=10u m=1
X6 e3.t2 base.t0 vss rppd l=9.46u w=0.5u m=1 b=0 postsim=1
X5 vbias va.t0 vss rppd l=3.555u w=1u m=1 b=0 postsim=1
* units: Q1 with its ballast RE to vss
X10 col0 base.h0 emit0 vss npn13G2 we=0.07u le=0.9u Nx=2
X11 emit0 vss.t1 vss rppd l=0.6u w=6u m=1 b=0
X12 col1 base.h1 emit1 vss npn13G2 we=0.07u le=0.9u Nx=2
X13 emit1 vss.t2 vss rppd l=0.6u w=6u m=1 b=0
X14 col2 base.h2 emit2 vss npn13G2 we=0.07u le=0.9u Nx=2
X15 emit2 vss.t3 vss rppd l=0.6u w=6u m=1 b=0
* end dummy: base on vss
X20 dcol vss.h0 demit vss npn13G2 we=0.07u le=0.9u Nx=2
X21 demit vss.t4 vss rppd l=0.6u w=6u m=1 b=0
* the base network (parasitic R)
R0 base.t0 base.n0 2
R1 base.n0 base.n1 4
R2 base.n1 base.n2 4
R3 base.n2 base.t0 20
R4 base.n0 base.h0 10
R5 base.n1 base.h1 10
R6 base.n2 base.h2 10
R7 base.n2 base.t1 1
R8 base.n0 base.t2 1
* other nets' networks (not the base's)
R10 e2.h0 e2.t0 0.5
R11 e2.t0 e2.t1 0.25
R12 vss.t0 vss 0.1
R13 vss.t1 vss 0.1
R14 vss.t2 vss 0.1
R15 vss.t3 vss 0.1
R16 vss.t4 vss 0.1
R17 vss.h0 vss 0.1
R18 va.h0 va.t0 3
R19 e3.t0 e3.t1 0.2
R20 e3.t1 e3.t2 0.2
C0 base.n1 vss 12f
C1 base.h0 col0 3f
.ends driver_t
