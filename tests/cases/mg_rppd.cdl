* Magic-generated rppd (w 0.5 l 2), as the schematic would have it
.subckt mg_rppd R1 R2 B
R1 R1 R2 B rppd w=0.5u l=2u m=1
.ends mg_rppd
