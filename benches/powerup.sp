* HERD power-up with a fast supply ramp

.include circuits/herd_analog.sp

* supply ramp over 1 us, bias and VOCM present from the start
VSUP vdd 0 pwl(0 0 1u {vdd})
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k
IBIAS 0 ibias 10u

* both sources at the input common mode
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
tran 2n 3.2u 0 10n

* read the output common mode 2 us after the ramp
let vcm = (v(outp) + v(outn))/2
let cm_read = -1
meas tran cm_read find vcm at=3u
meas tran cm_end find vcm at=3.2u
if cm_end > -1e29
  let powerup_vocm_mv = 1000*cm_read
  echo "powerup_vocm_mv = $&powerup_vocm_mv"
else
  echo powerup_vocm_mv = failed
end
.endc

.end
