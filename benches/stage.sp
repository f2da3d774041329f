stage: the rectifier stage alone at 915 MHz, driven through 50 ohm, its output held above its input rail
* ---------------------------------------------------------------------------
* stage.sp  rectifier stage alone, differential drive, output held
* ---------------------------------------------------------------------------
* The drive is a balanced sine of ADRV differential peak (open circuit) behind 25 ohm a leg. VL and GND are
* the bench's ground; VH is held by VHOLD at VHOLD, a stage of the N = 2 rectifier at a 0.75 V rail. The
* pump capacitors start from the operating point; 100 RF cycles settle them, and the figures are averages
* over the next 200. Printed: istage_ua (current delivered into VH), p_in_uw (power into the stage's pins).
.param vhold=0.375 adrv=0.65 rs=25

* drive
VSP SP 0 sin(0 {adrv/2} 915e6)
VSN SN 0 sin(0 {-adrv/2} 915e6)
RSP SP RFP {rs}
RSN SN RFN {rs}

* stage and held output
XST RFP RFN 0 VH 0 fk_rect_stage
VHOLD VH 0 {vhold}

.control
let per = 1/915e6
let tset = 100*per
let tend = 300*per
let dt = per/50
save i(vhold) v(rfp) v(rfn) i(vsp) i(vsn)
tran $&dt $&tend 0 $&dt
let pin = -(v(rfp)*i(vsp) + v(rfn)*i(vsn))
meas tran ih avg i(vhold) from=$&tset to=$&tend
meas tran pp avg pin from=$&tset to=$&tend
let istage_ua = ih*1e6
let p_in_uw = pp*1e6
echo "istage_ua = $&istage_ua"
echo "p_in_uw = $&p_in_uw"
.endc
.end
