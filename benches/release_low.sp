* HERD release of outputs held at ground

.include circuits/herd_analog.sp

* supply ramp and late bias
VSUP vdd 0 pwl(0 0 20u {vdd})
IBIAS 0 ibias pwl(0 0 23u 0 23.5u 10u)

* output common-mode reference
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k

* Hold both outputs at ground through the ramp, then release them at 23 us as the bias starts.
VHOLD hold 0 pwl(0 0 1u {vdd} 23u {vdd} 23.001u 0)
XHOLDP outp hold 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u
XHOLDN outn hold 0 0 sg13_lv_nmos w=20u l=0.13u ng=4 as=4.25p ad=3.4p ps=27.4u pd=21.36u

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
tran 10n 25.2u 0 10n

* read the output common mode 2 us after the release
let vcm = (v(outp) + v(outn))/2
let cm_read = -1
meas tran cm_read find vcm at=25u
meas tran cm_end find vcm at=25.2u
if cm_end > -1e29
  let release_low_vocm_mv = 1000*cm_read
  echo "release_low_vocm_mv = $&release_low_vocm_mv"
else
  echo release_low_vocm_mv = failed
end
.endc

.end
