* HERD overdrive recovery

.include circuits/herd_analog.sp

* supply ramp over 1 us, bias and VOCM present from the start
VSUP vdd 0 pwl(0 0 1u {vdd})
IBIAS 0 ibias 10u
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k

* differential source: zero, +0.3 V (three times full scale) from 2 us, -0.1 V from 5 us
VSRCP srcp 0 pwl(0 0.2 2u 0.2 2.001u 0.35 5u 0.35 5.001u 0.15)
VSRCN srcn 0 pwl(0 0.2 2u 0.2 2.001u 0.05 5u 0.05 5.001u 0.25)
RSRCP srcp inp 500
RSRCN srcn inn 500

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

* Force a time point every 2 ns from the end of the overdrive. Without it the ringing near the band
* moves od_settle_ns by 20 ns, and 2 ns points read within 0.1 ns of 0.25 ns steps at half the
* cost of 1 ns points.
VGRID grid 0 pwl(0 0 2n 1 r=0 td=5u)
RGRID grid 0 1k

.control
save v(outp) v(outn)
tran 1n 7u 0 20n
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2

* preset every reading so that a failed one is not read as a number
* An average over a window past a run that stopped early reads 0, so a find at the end of the
* last window shows that the run got there.
let end_v = -1e30
let cm_during = -1e30
let v_final = -1e30
let cm_final = -1e30
let cm_max = -1e30
let cm_min = -1e30
meas tran end_v find vcm at=6.99u
meas tran cm_during avg vcm from=4.5u to=4.99u
meas tran v_final avg vdiff from=6.8u to=6.99u
meas tran cm_final avg vcm from=6.8u to=6.99u
meas tran cm_max max vcm from=5u to=7u
meas tran cm_min min vcm from=5u to=7u

* find the last exit of the differential output from 0.1% of full scale around its final level
* A response that never settles is reported as 1 ms, far beyond the run.
let band = 0.001*2*abs(v_final)
let v_err = abs(vdiff - v_final) - band
let v_tlast = 1
meas tran v_tlast when v_err=0 cross=last from=5u
let od_settle_ns = 1e6
if v_tlast < 6.8u
  let od_settle_ns = (v_tlast - 5u)*1e9
end

* find the last exit of the common mode from 15 mV around its final value
* A common mode that never leaves the window has no crossing and has settled at once.
let cm_err = abs(vcm - cm_final) - 0.015
let cm_err_max = 1
meas tran cm_err_max max cm_err from=5u to=7u
let cm_tlast = 1
meas tran cm_tlast when cm_err=0 cross=last from=5u
let od_cm_settle_ns = 1e6
if cm_tlast < 6.8u
  let od_cm_settle_ns = (cm_tlast - 5u)*1e9
end
if cm_err_max < 0
  let od_cm_settle_ns = 0
end

* take the largest deviation of the common mode from 600 mV after the overdrive
let od_cm_dev_mv = 1000*(cm_max - 0.6)
if 0.6 - cm_min > cm_max - 0.6
  let od_cm_dev_mv = 1000*(0.6 - cm_min)
end
let od_cm_during_mv = 1000*cm_during

* report the figures
if end_v > -1e29 & cm_during > -1e29 & v_final > -1e29 & cm_final > -1e29 & cm_max > -1e29 & cm_min > -1e29
  echo "od_settle_ns = $&od_settle_ns"
  echo "od_cm_dev_mv = $&od_cm_dev_mv"
  echo "od_cm_settle_ns = $&od_cm_settle_ns"
  echo "od_cm_during_mv = $&od_cm_during_mv"
else
  echo od_settle_ns = failed
  echo od_cm_dev_mv = failed
  echo od_cm_settle_ns = failed
  echo od_cm_during_mv = failed
end
.endc

.end
