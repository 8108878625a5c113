* Magic-generated npn13g2 (nx 1), as the schematic would have it
.subckt mg_npn C B E SUB
Q1 C B E SUB npn13G2 le=0.9u we=0.07u Nx=1 m=1
.ends mg_npn
