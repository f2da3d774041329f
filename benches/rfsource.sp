* ---------------------------------------------------------------------------
* rfsource.sp  balanced 50 ohm 915 MHz source and L-match
* ---------------------------------------------------------------------------
* Bench parts, not the IP. PAV (W) is the power available into a matched load: Vs_peak = sqrt(8 * 50 * PAV)
* open-circuit, differential, split as +-Vs/2 behind 25 ohm in each leg. ENV (0..1, a node the deck drives)
* scales the amplitude, so that arrivals and gaps have real edges. LM and its Q = 30 resistor RLM are split in
* the two legs; the shunt cmim and the rectifier's own input capacitance tune it (benches/match.inc, written by
* `make tune`).
.include match.inc
.subckt fk_rfsource RFP RFN ENV params: pav=31.6e-6 freq=915e6
BSP  SP 0  V = {sqrt(8*50*pav)/2} * v(ENV) * sin(2*3.14159265358979*{freq}*time)
BSN  SN 0  V = {-sqrt(8*50*pav)/2} * v(ENV) * sin(2*3.14159265358979*{freq}*time)
RSP  SP AP 25
RSN  SN AN 25
LMP  AP BP {lm/2}
LMN  AN BN {lm/2}
RLP  BP CP {rlm/2}
RLN  BN CN {rlm/2}

* ammeters into the pins
VIP  CP RFP 0
VIN  CN RFN 0
XCM  CP CN  cap_cmim w={cm_w} l={cm_l}
.ends fk_rfsource
