* HERD model fit, differential loop gain

* supplies and references
VSUP vdd 0 {vdd}
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k
IBIAS 0 ibias 10u

* differential source, at zero until the closed-loop run
VSRCP srcp 0 dc 0.2 ac 0
VSRCN srcn 0 dc 0.2 ac 0
RSRCP srcp inp 500
RSRCN srcn inn 500

* blocks joined as in herd_analog, opened at the OTA outputs
XOTA vdd 0 snp snn otap otan vocm vbp cm cm x1p x1n herd_ota
XBIAS vdd 0 ibias vbp herd_bias
XDAC vdd 0 vbp 0 0 0 0 0 vdd 0 x1p x1n herd_trim_dac
XCOMP vdd 0 outp outn 0 comp herd_comparator
XFEEDBACK vdd 0 inp inn outp outn snp snn 0 0 herd_feedback
XWIREOP outp 0 cparasitic c=30f
XWIREON outn 0 cparasitic c=30f
XWIREVBP vbp 0 cparasitic c=20f
XWIRECM cm 0 cparasitic c=5f

* injection points
VINJP outp otap dc 0 ac 0
VINJN outn otan dc 0 ac 0
IINJP 0 outp dc 0 ac 0
IINJN 0 outn dc 0 ac 0

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(otap) v(otan) v(outp) v(outn) v(snp) v(snn) i(vinjp) i(vinjn)

* inject differential voltage, then differential current
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 40 10 1g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 10 1g
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* drive the source with the loop closed
alter @vsrcp[acmag] = 0.5
alter @vsrcn[acmag] = -0.5
ac dec 40 10 1g

* combine the two injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -(ac1.v(otap) - ac1.v(otan))/(ac1.v(outp) - ac1.v(outn))
let idrive = ac2.i(vinjp) - ac2.i(vinjn)
let ti = idrive/(1 - idrive)
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let beta = (ac1.v(snp) - ac1.v(snn))/(ac1.v(outp) - ac1.v(outn))
let loop_re = real(loop_gain)
let loop_im = imag(loop_gain)
let beta_re = real(beta)
let beta_im = imag(beta)

* The forward path from the source to the summing nodes, with the output's share removed
let vod_cl = ac3.v(outp) - ac3.v(outn)
let forward = ac3.v(snp) - ac3.v(snn) - beta*vod_cl
let forward_re = real(forward)
let forward_im = imag(forward)
let closed_re = real(vod_cl)
let closed_im = imag(vod_cl)

* write the loop gain and the feedback factor
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop_re loop_im beta_re beta_im forward_re forward_im closed_re closed_im
echo "loop_done = 1"
.endc

.end
