* arlet-duplex lumped passives: hybrid transformer and inductors

* Q of the windings and of the other inductors at q_frequency, shared with the model
.param winding_coupling = 0.75 winding_q = 12 inductor_q = 15 q_frequency = 28e9

* Inductor with its Q, R in series
.subckt inductor A B l=200p
.param r_series = {2*3.14159265*q_frequency*l/inductor_q}
L1 A 1 {l}
R1 1 B {r_series}
.ends inductor

* Hybrid transformer, four half-windings
* Coupling and Q hold for the full windings. The halves of one winding couple
* with k, so a primary half couples to a secondary half with k (1 + k) / 2, and
* each half carries (1 + k) w L / Q of series resistance.
.subckt hybrid ANT BAL TX RXP RXN CT lp=215p ls=460p
.param k_cross = {winding_coupling*(1 + winding_coupling)/2}
.param r_primary = {(1 + winding_coupling)*2*3.14159265*q_frequency*lp/winding_q}
.param r_secondary = {(1 + winding_coupling)*2*3.14159265*q_frequency*ls/winding_q}
Lp1 ANT p1 {lp}
Rp1 p1 TX {r_primary}
Lp2 TX p2 {lp}
Rp2 p2 BAL {r_primary}
Ls1 RXP s1 {ls}
Rs1 s1 CT {r_secondary}
Ls2 CT s2 {ls}
Rs2 s2 RXN {r_secondary}
K1 Lp1 Lp2 {winding_coupling}
K2 Ls1 Ls2 {winding_coupling}
K3 Lp1 Ls1 {k_cross}
K4 Lp1 Ls2 {k_cross}
K5 Lp2 Ls1 {k_cross}
K6 Lp2 Ls2 {k_cross}
.ends hybrid
