* follower, as a schematic
.subckt follower IN OUT SINK VDD VSS
XQ1 VDD IN OUT VSS npn13G2 Nx=4 selft={selft} $ follower
XQ2 OUT SINK TAIL VSS npn13G2 Nx=1 selft={selft} $ sink
XR1 TAIL VSS VSS rppd w=2u l=0.7u b=0
.ends follower
