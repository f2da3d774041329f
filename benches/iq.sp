iq: quiescent current of the harvester, no RF, no load, rail held at 0.75 V through 1 kohm, PG high
* ---------------------------------------------------------------------------
* iq.sp  harvester quiescent current at 0.75 V, no RF
* ---------------------------------------------------------------------------
.include benches/harness.sp

* ---------------------------------------------------------------- source, harvester
* The RF source is there with no amplitude (its inductor and resistors load the pins); no sensor.
XS    RFP RFN ENV               fk_rfsource pav=1e-6 freq=915e6
VENV  ENV 0                     0
XH    RFP RFN VOUT PG TAPA TAPB 0 fk_harvester

* PG is a latch of the detector's hysteresis, so no .op: the rail ramps 0 -> 0.75 V over 5 us and holds
VS    VS 0    PWL(0 0 5u 0.75 20u 0.75)
RQ    VS VOUT 1k

.control
save v(vout) v(pg) i(vs)
tran 10n 20u 0 50n

* the current taken from the source over 15-20 us (0.3 mV across 1 kohm at 300 nA)
let pgr = v(pg)/v(vout)
meas tran pg_ratio min pgr from=15u to=20u
meas tran iq avg i(vs) from=15u to=20u
meas tran vrail avg v(vout) from=15u to=20u
let iq_all_na = -iq*1e9
echo "vrail_v = $&vrail"
echo "pg_ratio = $&pg_ratio"
if pg_ratio >= 0.8
  echo "iq_na = $&iq_all_na"
else
  echo "no quiescent figure: PG was not high"
end
.endc
.end
