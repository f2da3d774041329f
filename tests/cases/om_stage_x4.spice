** the stage's leaf netlist as xschem writes it (the x4 point), for tests/test_om.tcl
**.subckt fk_rect_stage RFP RFN VL VH GND
XC1 P RFP cap_cmim w=22e-6 l=22e-6 m=1
XC2 PB RFN cap_cmim w=22e-6 l=22e-6 m=1
XMN1 P PB VL VL sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMN2 PB P VL VL sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMP1 P PB VH VH sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XMP2 PB P VH VH sg13_lv_pmos w=32u l=0.13u ng=16 m=1
XD1 VL VH GND isolbox l=12u w=10u
XC3 P GND cparasitic C=4f
**.ends
.end
