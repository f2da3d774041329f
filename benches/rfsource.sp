* fk_rfsource: the benches' balanced 50 ohm 915 MHz source and lumped L-match (bench parts, not the IP).
* Available power PAV (W) into a matched load: Vs_peak = sqrt(8 * 50 * PAV) open-circuit, differential, split as
* +-Vs/2 behind 25 ohm in each leg. ENV (0..1, a node the deck drives) scales the amplitude, so that RF
* arrival and RF gaps have real edges. The series inductor LM (split in the two legs) carries its Q = 30 as a
* series resistor RLM; the shunt cap_cmim across the pins (CM_W x CM_L) and the rectifier's own input
* capacitance tune it. LM, RLM, CM_W and CM_L come from benches/match.inc, which `make tune` writes.
* PIN: the power that leaves the source into the network; P_PINS is the power that reaches the IP's pins.
.include match.inc
.subckt fk_rfsource RFP RFN ENV params: pav=31.6e-6 freq=915e6
BSP SP 0 V = {sqrt(8*50*pav)/2} * v(ENV) * sin(2*3.14159265358979*{freq}*time)
BSN SN 0 V = {-sqrt(8*50*pav)/2} * v(ENV) * sin(2*3.14159265358979*{freq}*time)
RSP SP AP 25
RSN SN AN 25
LMP AP BP {lm/2}
LMN AN BN {lm/2}
RLP BP CP {rlm/2}
RLN BN CN {rlm/2}
* ammeters into the pins (0 V)
VIP CP RFP 0
VIN CN RFN 0
XCM CP CN cap_cmim w={cm_w} l={cm_l}
.ends fk_rfsource
