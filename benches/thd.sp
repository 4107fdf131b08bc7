* HERD distortion at 1 MHz

.include circuits/herd_analog.sp

* supplies and references
VSUP vdd 0 pwl(0 0 1u {vdd})
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k
IBIAS 0 ibias 10u

* differential source, 0.2 Vpp open-circuit from 3 us
VSRCP srcp 0 sin(0.2 0.05 1meg 3u)
VSRCN srcn 0 sin(0.2 -0.05 1meg 3u)
RSRCP srcp inp 500
RSRCN srcn inn 500

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(outp) v(outn)
tran 0.5n 6u 0 1n

* analyse the last full period
set fourgridsize=1000
let vdiff = v(outp) - v(outn)
meas tran vpeak max vdiff from=5u to=6u
meas tran vvalley min vdiff from=5u to=6u
fourier 1meg vdiff
let thd_dbc = 20*log10(thd11/100)
let swing_vpp = vpeak - vvalley
* keep the last period for the datasheet spectrum
set wr_singlescale
set wr_vecnames
wrdata thd_wave.dat vdiff

echo "thd_dbc = $&thd_dbc"
echo "swing_vpp = $&swing_vpp"
.endc

.end
