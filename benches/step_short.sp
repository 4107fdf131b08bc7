* HERD short closed-loop step for mismatch seeds

.include circuits/herd_analog.sp

* supply ramp over 1 us, bias and VOCM present from the start
VSUP vdd 0 pwl(0 0 1u {vdd})
IBIAS 0 ibias 10u
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k

* Keep the step bench's start-up switches, held off, so that the outputs carry the same load and
* each seed draws the same mismatch as in the step bench.
XHOLDP outp vdd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u
XHOLDN outn vdd vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u

* differential source, zero until 3.5 us, -0.1 V, then +0.1 V from 4.5 us
VSRCP srcp 0 pwl(0 0.2 3.5u 0.2 3.501u 0.15 4.5u 0.15 4.501u 0.25)
VSRCN srcn 0 pwl(0 0.2 3.5u 0.2 3.501u 0.25 4.5u 0.25 4.501u 0.15)
RSRCP srcp inp 500
RSRCN srcn inn 500

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(outp) v(outn)
tran 1n 5.5u 0 20n
let vdiff = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2

* preset every reading so that a failed one is not read as a number
* An average over a window past a run that stopped early reads 0, so a find at the end of the
* last window shows that the run got there.
let end_v = -1e30
let cm_zero = -1e30
let vlow = -1e30
let cm_low = -1e30
let vhigh = -1e30
let cm_high = -1e30
meas tran end_v find vcm at=5.49u

* measure each source level
meas tran cm_zero avg vcm from=3u to=3.49u
meas tran vlow avg vdiff from=4.4u to=4.49u
meas tran cm_low avg vcm from=4.4u to=4.49u
meas tran vhigh avg vdiff from=5.4u to=5.49u
meas tran cm_high avg vcm from=5.4u to=5.49u

* take the common-mode reading farthest from 600 mV
let levels = vector(3)
let levels[0] = cm_zero
let levels[1] = cm_low
let levels[2] = cm_high
let cm_worst = vecmax(levels)
if 0.6 - vecmin(levels) > vecmax(levels) - 0.6
  let cm_worst = vecmin(levels)
end

* report the figures
if end_v > -1e29 & cm_zero > -1e29 & vlow > -1e29 & cm_low > -1e29 & vhigh > -1e29 & cm_high > -1e29
  let gain = (vhigh - vlow)/0.2
  let vocm_mv = 1000*cm_worst
  echo "gain = $&gain"
  echo "vocm_mv = $&vocm_mv"
else
  echo gain = failed
  echo vocm_mv = failed
end
.endc

.end
