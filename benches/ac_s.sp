* ac_s: S-parameters again, from two .ac runs with a 1 V source behind 50 ohm at
* one port and 50 ohm at the other (another analysis than sp.sp's port sources):
* S(k,k) = 2 V(pk) - 1, S(j,k) = 2 V(pj) for the driven port k.
.include %{frame}
E1 e1 0 vsrc1 0 1
VSRC1 vsrc1 0 dc 0 ac %{a1}
E2 e2 0 vsrc2 0 1
VSRC2 vsrc2 0 dc 0 ac %{a2}
R1 e1 p1 50
R2 e2 p2 50
CBI p1 rfin 1
CBO p2 out 1
.control
set num_threads=1
ac lin %{npts} %{fstart} %{fstop}
wrdata %{out} v(p1) v(p2)
.endc
.end
