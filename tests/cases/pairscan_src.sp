pairscan_src: the nodes of pairscan_tiny.sp made by voltage sources (bench parts), for the scan's tests
* Piecewise-linear, so every difference peaks at a breakpoint, which the transient lands on exactly.
*   t (us)        0   1     2     3
*   a             0   0.6  -0.1   0
*   b             0   0.1   0.55  0
*   xt.int        0   b+ki1 b+ki2 0
*   xt.x1.n       0   b-0.02 ... 0
* pairscan_v1.raw: ki1 = -0.2, ki2 = -0.3; pairscan_v2.raw: ki1 = 0.45, ki2 = -0.55;
* pairscan_part.raw: v1 without xt.x1.n.
.param ki1=-0.2 ki2=-0.3
.subckt pairscan_srcleaf s
VN n s pwl(0 0 1u -0.02 2u -0.02 3u 0)
.ends pairscan_srcleaf
.subckt pairscan_srcmid p q
VINT int q pwl(0 0 1u {ki1} 2u {ki2} 3u 0)
X1 q pairscan_srcleaf
.ends pairscan_srcmid
XT a b pairscan_srcmid
VA a 0 pwl(0 0 1u 0.6 2u -0.1 3u 0)
VB b 0 pwl(0 0 1u 0.1 2u 0.55 3u 0)
.control
tran 50n 3u
write pairscan_v1.raw
write pairscan_part.raw v(a) v(b) v(xt.int)
alterparam ki1=0.45
alterparam ki2=-0.55
reset
tran 50n 3u
write pairscan_v2.raw
quit 0
.endc
.end
