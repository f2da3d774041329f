bank_choice: the storage bank's candidates, leakage at a 0.75 V rail for 15,000 um2 of gate each
* ---------------------------------------------------------------------------
* bank_choice.sp  gate leakage of the bank's candidate devices
* ---------------------------------------------------------------------------
* Each candidate is in inversion on a rail of its own, 30 x 500 um2 (m= on a kit device; the printed current is
* what the 30 copies draw). 15,000 um2 is about 100 pF of 2.2 nm oxide.

* lv PMOS: gate at GND; source, drain and n-well at the rail
XP VP 0 VP VP sg13_lv_pmos w=50u l=10u ng=5 m=30
VP VP 0 0.75

* lv NMOS and hv NMOS: gate at the rail; source, drain and bulk at GND
XN 0 VN 0 0 sg13_lv_nmos w=50u l=10u ng=5 m=30
VN VN 0 0.75
XH 0 VH 0 0 sg13_hv_nmos w=50u l=10u ng=5 m=30
VH VH 0 0.75

.control
op
let leak_lvp_na = -i(vp)*1e9
let leak_lvn_na = -i(vn)*1e9
let leak_hvn_na = -i(vh)*1e9
print leak_lvp_na leak_lvn_na leak_hvn_na
.endc
.end
