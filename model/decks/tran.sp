* HERD model fit, closed-loop transient

* supply ramp with the bias present
VSUP vdd 0 pwl(0 0 1u {vdd})
IBIAS 0 ibias pwl(0 0 1u 10u)

* output common-mode reference
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k

* source: zero, +0.15 V from 7.5 us, -0.15 V from 8 us, -0.1 V from 8.5 us, +0.1 V from 9.5 us
VSRCP srcp 0 pwl(0 0.2 7.5u 0.2 7.501u 0.275 8u 0.275 8.001u 0.125 8.5u 0.125 8.501u 0.15 9.5u 0.15 9.501u 0.25)
VSRCN srcn 0 pwl(0 0.2 7.5u 0.2 7.501u 0.125 8u 0.125 8.001u 0.275 8.5u 0.275 8.501u 0.25 9.5u 0.25 9.501u 0.15)
RSRCP srcp inp 500
RSRCN srcn inn 500

* inputs shorted from 3 us to 7.5 us, codes 32, 0, 1, 2, 4, 8, 16, 63 for 0.5 us each from 3.5 us
VSHORT short 0 pwl(0 0 3u 0 3.001u {vdd} 7.5u {vdd} 7.501u 0)
VT0 t0 0 pwl(0 0 4.5u 0 4.501u {vdd} 5u {vdd} 5.001u 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
VT1 t1 0 pwl(0 0 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
VT2 t2 0 pwl(0 0 5.5u 0 5.501u {vdd} 6u {vdd} 6.001u 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
VT3 t3 0 pwl(0 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0 7u 0 7.001u {vdd} 7.5u {vdd} 7.501u 0)
VT4 t4 0 pwl(0 0 6.5u 0 6.501u {vdd} 7.5u {vdd} 7.501u 0)
VT5 t5 0 pwl(0 {vdd} 4u {vdd} 4.001u 0 7u 0 7.001u {vdd})

* device in its own network, feedback closed
XDUT vdd 0 inp inn outp outn vocm ibias t0 t1 t2 t3 t4 t5 short 0 0 comp herd_analog

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

* Force a time point every 1 ns over the last step, as the step bench does.
VGRID grid 0 pwl(0 0 1n 1 r=0 td=9.5u)
RGRID grid 0 1k

.control
save v(outp) v(outn) v(xdut.snp) v(xdut.snn) i(vsup)
tran 1n 10.5u 0 20n

* write the outputs, the summing nodes and the supply current
let vod = v(outp) - v(outn)
let vcm = (v(outp) + v(outn))/2
let vsum = v(xdut.snp) - v(xdut.snn)
let idd = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata tran.dat vod vcm vsum idd
echo "tran_done = 1"
.endc

.end
