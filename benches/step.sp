* HERD closed-loop step

.include circuits/herd_analog.sp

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

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(outp) v(outn) i(vsup)
tran 0.5n 5u 0 1n

* measure levels, common mode and supply current
let vdiff = v(outp) - v(outn)
meas tran vlow avg vdiff from=3.9u to=3.99u
meas tran vhigh avg vdiff from=4.9u to=4.99u
meas tran cm_end_p avg v(outp) from=4.9u to=4.99u
meas tran cm_end_n avg v(outn) from=4.9u to=4.99u
meas tran cm_start_p find v(outp) at=3u
meas tran cm_start_n find v(outn) at=3u
meas tran isup avg i(vsup) from=3u to=3.99u

* find the last exit from a 0.1% band of the step
let band = 0.001*abs(vhigh - vlow)
let err = abs(vdiff - vhigh) - band
let tlast = 1e-3
meas tran tlast when err=0 cross=last from=4u
let settle_ns = (tlast - 4u)*1e9

let gain = (vhigh - vlow)/0.2
let vocm_mv = 500*(cm_end_p + cm_end_n)
let idd_ma = -isup*1e3
let startup_vocm_mv = 500*(cm_start_p + cm_start_n)
* keep the waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata step_response.dat vdiff

echo "settle_ns = $&settle_ns"
echo "gain = $&gain"
echo "vocm_mv = $&vocm_mv"
echo "idd_ma = $&idd_ma"
echo "startup_vocm_mv = $&startup_vocm_mv"
.endc

.end
