* HERD closed-loop step

.include circuits/herd_analog.sp

* supply ramp and late bias
VSUP vdd 0 pwl(0 0 20u {vdd})
IBIAS 0 ibias pwl(0 0 23u 0 23.5u 10u)

* output common-mode reference
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k

* Hold both outputs at VDD through the ramp, and release them as the bias starts at 23 us.
* This is the power-up state in which a starved tail can keep both outputs high. The switch
* must be off before the bias arrives, since a switch that fought the biased drivers would
* have to be ten times wider and would load the outputs with 0.15 pF.
VHOLD hold 0 pwl(0 0 23u 0 23.001u {vdd})
XHOLDP outp hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u
XHOLDN outn hold vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u

* differential source, zero until 26 us, -0.1 V, then +0.1 V from 27 us
VSRCP srcp 0 pwl(0 0.2 26u 0.2 26.001u 0.15 27u 0.15 27.001u 0.25)
VSRCN srcn 0 pwl(0 0.2 26u 0.2 26.001u 0.25 27u 0.25 27.001u 0.15)
RSRCP srcp inp 500
RSRCN srcn inn 500

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

* Force a time point every 1 ns from the step to the end, and let the ramp take long steps.
* The undershoot sits close to the 0.1% band, so a coarser step there moves settle_ns by 15 ns.
VGRID grid 0 pwl(0 0 1n 1 r=0 td=27u)
RGRID grid 0 1k

.control
save v(outp) v(outn) i(vsup)
tran 1n 28u 0 20n

* measure the start-up common mode 2 us after the release
let vcm = (v(outp) + v(outn))/2
meas tran cm_startup find vcm at=25u

* measure each source level
let vdiff = v(outp) - v(outn)
meas tran cm_zero avg vcm from=25.5u to=25.99u
meas tran isup avg i(vsup) from=25.5u to=25.99u
meas tran vlow avg vdiff from=26.9u to=26.99u
meas tran cm_low avg vcm from=26.9u to=26.99u
meas tran vhigh avg vdiff from=27.9u to=27.99u
meas tran cm_high avg vcm from=27.9u to=27.99u

* find the last exit from a 0.1% band of the step
let band = 0.001*abs(vhigh - vlow)
let err = abs(vdiff - vhigh) - band
let tlast = 1e-3
meas tran tlast when err=0 cross=last from=27u
let settle_ns = (tlast - 27u)*1e9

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
