rfcost: the whole harvester for 60 RF cycles at -15 dBm, 4 uA: the cost of one RF cycle
* ---------------------------------------------------------------------------
* rfcost.sp  cost of 60 RF cycles of the harvester
* ---------------------------------------------------------------------------
* A recorded run with no row: its transient time, divided by 60, is the s per RF cycle of doc/ci-time.md
* (scripts/rfcost.tcl). The rail is held at 0.75 V, as in the sens bench, so that every run does the same work.
.include benches/harness.sp

* ---------------------------------------------------------------- source, harvester, load
XS    RFP RFN ENV               fk_rfsource pav=31.623e-6 freq=915e6
VENV  ENV 0                     1
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester
XL    VOUT PG 0                 fk_sensor iload=4e-6 sw=0
VHOLD VOUT 0                    0.75

.control
let per = 1/915e6
let tend = 60*per
let dt = per/50
save v(vout) i(vhold)
tran $&dt $&tend 0 $&dt
meas tran inet avg i(vhold) from=$&per to=$&tend
let inet_ua = inet*1e6
echo "inet_ua = $&inet_ua"
* the solver's own CPU seconds for the transient, for doc/ci-time.md
rusage trantime
.endc
.end
