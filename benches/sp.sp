* sp: two-port S-parameters of the block with the ideal choke and ideal DC
* blocks (bench elements), 50 ohm ports.
.include %{frame}
CBI p1 rfin 1
CBO p2 out 1
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
sp lin %{npts} %{fstart} %{fstop}
wrdata %{out} S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
