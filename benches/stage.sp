stage: the rectifier stage alone at 915 MHz, driven through 50 ohm, its output held above its input rail
* ---------------------------------------------------------------------------
* stage.sp  rectifier stage alone, differential drive, output held
* ---------------------------------------------------------------------------
.param vhold=0.375 adrv=0.65 rs=25

* balanced drive: ADRV differential peak, open circuit, behind 25 ohm a leg
VSP SP 0 sin(0 {adrv/2} 915e6)
VSN SN 0 sin(0 {-adrv/2} 915e6)
RSP SP RFP {rs}
RSN SN RFN {rs}

* stage, VL and GND on the bench's ground; VH held at half the 0.75 V rail (a stage of the N = 2 rectifier)
XST RFP RFN 0 VH 0 fk_rect_stage
VHOLD VH 0 {vhold}

* pumps start from the operating point: 100 RF cycles settle them, 200 more are averaged
.control
let per = 1/915e6
let tset = 100*per
let tend = 300*per
let dt = per/50
save i(vhold) v(rfp) v(rfn) i(vsp) i(vsn)
tran $&dt $&tend 0 $&dt

* current delivered into VH, power into the pins
let pin = -(v(rfp)*i(vsp) + v(rfn)*i(vsn))
meas tran ih avg i(vhold) from=$&tset to=$&tend
meas tran pp avg pin from=$&tset to=$&tend
let istage_ua = ih*1e6
let p_in_uw = pp*1e6
echo "istage_ua = $&istage_ua"
echo "p_in_uw = $&p_in_uw"
.endc
.end
