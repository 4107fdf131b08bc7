* HERD input-referred noise

.include circuits/herd_analog.sp

* KLU gives wrong noise results, so the Sparse solver is used here
.option sparse

* supplies and references
VSUP vdd 0 {vdd}
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k
IBIAS 0 ibias 10u

* differential source between the open-circuit nodes
* The 500 Ohm source resistors are noiseless, so that en is the driver's own noise.
VSRCN srcn 0 0.2
VSRCD srcp srcn dc 0 ac 1
RSRCP srcp inp 500 noisy=0
RSRCN srcn inn 500 noisy=0

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
noise v(outp,outn) vsrcd lin 1 1meg 1meg
setplot noise1
let en_nv = inoise_spectrum*1e9
let gain_1mhz = onoise_spectrum/inoise_spectrum
echo "en_nv = $&en_nv"
echo "gain_1mhz = $&gain_1mhz"
.endc

.end
