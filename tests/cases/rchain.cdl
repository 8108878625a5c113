* rchain: two rppd in series, the schematic of tests/samples.py rchain()
.subckt rchain A B SUB
R1 A M SUB rppd w=0.5u l=2u m=1
R2 M B SUB rppd w=0.5u l=2u m=1
.ends rchain
