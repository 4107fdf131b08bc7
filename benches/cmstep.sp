* HERD output common-mode step

.include circuits/herd_analog.sp

* supplies and bias
VSUP vdd 0 pwl(0 0 1u {vdd})
IBIAS 0 ibias 10u

* output common-mode reference with a 10 mV step at 6 us
VVOCM vocm_mid 0 {0.6 + 0}
VCMSTEP vocm_src vocm_mid pwl(0 0 6u 0 6.001u 10m)
RVOCM vocm_src vocm 1k

* differential source at zero
VSRCP srcp 0 0.2
VSRCN srcn 0 0.2
RSRCP srcp inp 500
RSRCN srcn inn 500

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(outp) v(outn)
tran 1n 16u 0 20n

* measure the output common mode before the step, at the end and at its peak
let vcm = (v(outp) + v(outn))/2
meas tran cm_before avg vcm from=5.5u to=5.99u
meas tran cm_after avg vcm from=15.5u to=15.99u
meas tran cm_peak max vcm from=6u to=16u
let cm_step = cm_after - cm_before

* find the last exit from a 1% band of the step
* A response that never stays inside the band, or leaves it in the final window, rings on.
* Its settling time is then reported as 1 ms, far beyond the run, never as a time inside it.
let band = 0.01*abs(cm_step)
let cm_err = abs(vcm - cm_after) - band
let cm_tlast = 1
meas tran cm_tlast when cm_err=0 cross=last from=6u
let cm_settle_ns = 1e6
if cm_tlast < 15.5u
  let cm_settle_ns = (cm_tlast - 6u)*1e9
end

* take the overshoot against the size of the output step, so that an inverted or
* runaway response reads as a large overshoot
let cm_overshoot_pct = 100*(cm_peak - cm_after)/abs(cm_step)
let cm_step_mv = 1000*cm_step

echo "cm_overshoot_pct = $&cm_overshoot_pct"
echo "cm_settle_ns = $&cm_settle_ns"
echo "cm_step_mv = $&cm_step_mv"
.endc

.end
