pairscan_tiny: a known two-level netlist for the terminal-pair scan's tests (read, never simulated)
* Its nodes are made, with the same names, by voltage sources in pairscan_src.sp.
* xt.x1.xm1: d = a, g = xt.int, s = xt.x1.n, b = 0.  xt.xm2: d = xt.int, g = a, s = b, b = b.
.subckt pairscan_leaf d g s b params: wn=1u
XM1 d g n b sg13_lv_nmos w={wn}
+ l=0.13u ng=1 m=1
R1 n s 1k
XC1 g s cap_cmim w=5e-6 l=5e-6
.ends pairscan_leaf
.subckt pairscan_mid p q vss
X1 p int q vss pairscan_leaf wn = 2u
XM2 int p q
* a comment between a line and its continuation
+ q sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends pairscan_mid
XT a b 0 pairscan_mid
VA a 0 0
.end
