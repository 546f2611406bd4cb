* follower, extracted by Magic
.subckt follower IN OUT SINK VDD VSS
XQ2 OUT SINK TAIL VSS npn13g2 nx=1
XR1 TAIL VSS VSS rppd w=2u l=0.7u b=0
XQ1 VDD IN OUT VSS npn13g2
+ nx=4
C0 OUT VSS 2.1e-15
.ends follower
