** schematic of the kpex_pair.spice case
.subckt pair a b out vss
XM1 out a vss vss sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1
XR1 a mid vss rppd w=1e-6 l=2e-6 m=1 b=0
XR2 mid b vss rppd w=1e-6 l=2e-6 m=1 b=0
.ends
