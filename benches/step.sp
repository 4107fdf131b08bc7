* HERD closed-loop step

.include circuits/herd_analog.sp

* supply ramp and late bias
VSUP vdd 0 pwl(0 0 20u {vdd})
IBIAS 0 ibias pwl(0 0 23u 0 23.5u 10u)

* output common-mode reference
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k

* Hold both outputs at VDD through the ramp and the bias start, then release them at 25 us.
* This is the power-up state in which a starved tail can keep both outputs high.
VHOLD hold 0 pwl(0 0 25u 0 25.001u {vdd})
XHOLDP outp hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u
XHOLDN outn hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u

* differential source, zero until 28 us, -0.1 V, then +0.1 V from 29 us
VSRCP srcp 0 pwl(0 0.2 28u 0.2 28.001u 0.15 29u 0.15 29.001u 0.25)
VSRCN srcn 0 pwl(0 0.2 28u 0.2 28.001u 0.25 29u 0.25 29.001u 0.15)
RSRCP srcp inp 500
RSRCN srcn inn 500

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(outp) v(outn) i(vsup)
tran 0.5n 30u 0 1n

* measure the start-up common mode 2 us after the release
let vcm = (v(outp) + v(outn))/2
meas tran cm_startup find vcm at=27u

* measure each source level
let vdiff = v(outp) - v(outn)
meas tran cm_zero avg vcm from=27.5u to=27.99u
meas tran isup avg i(vsup) from=27.5u to=27.99u
meas tran vlow avg vdiff from=28.9u to=28.99u
meas tran cm_low avg vcm from=28.9u to=28.99u
meas tran vhigh avg vdiff from=29.9u to=29.99u
meas tran cm_high avg vcm from=29.9u to=29.99u

* find the last exit from a 0.1% band of the step
let band = 0.001*abs(vhigh - vlow)
let err = abs(vdiff - vhigh) - band
let tlast = 1e-3
meas tran tlast when err=0 cross=last from=29u
let settle_ns = (tlast - 29u)*1e9

* take the common-mode reading farthest from 600 mV
let levels = vector(3)
let levels[0] = cm_zero
let levels[1] = cm_low
let levels[2] = cm_high
let cm_worst = vecmax(levels)
if 0.6 - vecmin(levels) > vecmax(levels) - 0.6
  let cm_worst = vecmin(levels)
end

let gain = (vhigh - vlow)/0.2
let vocm_mv = 1000*cm_worst
let idd_ma = -isup*1e3
let startup_vocm_mv = 1000*cm_startup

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
