* hbt_cell: npn13G2 Nx=2 with an rppd emitter ballast (tests/samples.py hbt_cell())
.subckt hbt_cell C B GND
Q1 C B E GND npn13G2 le=0.9u we=0.07u Nx=2 m=1
R1 E GND GND rppd w=0.5u l=2u m=1
.ends hbt_cell
