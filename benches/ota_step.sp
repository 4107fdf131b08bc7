* HERD OTA core step

.include circuits/herd_analog.sp
.include circuits/herd_bias.sp
.include circuits/herd_trim_dac.sp
.include circuits/herd_comparator.sp
.include circuits/herd_switches.sp

* supplies and references
VSUP vdd 0 pwl(0 0 1u {vdd})
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k
IBIAS 0 ibias 10u

* differential source, 0.2 V open-circuit step at 4 us
VSRCP srcp 0 pwl(0 0.15 4u 0.15 4.001u 0.25)
VSRCN srcn 0 pwl(0 0.25 4u 0.25 4.001u 0.15)
RSRCP srcp inp 500
RSRCN srcn inn 500

* core at mid code in its own feedback network, bias and trim DAC
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(outp) v(outn)
tran 0.5n 5u 0 1n

* measure the levels before and after the step
let vdiff = v(outp) - v(outn)
meas tran vlow avg vdiff from=3.9u to=3.99u
meas tran vhigh avg vdiff from=4.9u to=4.99u

* find the last exit from a 0.1% band of the step
let band = 0.001*abs(vhigh - vlow)
let err = abs(vdiff - vhigh) - band
meas tran tlast when err=0 cross=last from=4u
let settle_ns = (tlast - 4u)*1e9
let step_v = vhigh - vlow

echo "settle_ns = $&settle_ns"
echo "step_v = $&step_v"
.endc

.end
