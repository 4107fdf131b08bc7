* HERD loop gain by double injection

.include circuits/herd_analog.sp

* supplies and references
VSUP vdd 0 {vdd}
VVOCM vocm_src 0 {0.6 + 0}
RVOCM vocm_src vocm 1k
IBIAS 0 ibias 10u

* differential source at zero, common mode scm
* The source common mode sets the summing nodes where a gain's network would put them: 0.27 V
* gives the 0.333 V of gain 2 and 0.155 V the 0.244 V of gain 8.
.param scm = 0.2
VSRCP srcp 0 {scm}
VSRCN srcn 0 {scm}
RSRCP srcp inp 500
RSRCN srcn inn 500

* blocks joined as in herd_analog, opened at the OTA outputs and between CMO and CMG
XOTA vdd 0 snp snn otap otan vocm vbp cmo cmg x1p x1n herd_ota
XBIAS vdd 0 ibias vbp herd_bias
XDAC vdd 0 vbp 0 0 0 0 0 vdd 0 x1p x1n herd_trim_dac
XCOMP vdd 0 outp outn 0 comp herd_comparator
XFEEDBACK vdd 0 inp inn outp outn snp snn 0 0 herd_feedback
XWIREOP outp 0 cparasitic c=30f
XWIREON outn 0 cparasitic c=30f
XWIREVBP vbp 0 cparasitic c=20f
XWIRECM cmg 0 cparasitic c=5f

* injection points
VINJP outp otap dc 0 ac 0
VINJN outn otan dc 0 ac 0
IINJP 0 outp dc 0 ac 0
IINJN 0 outn dc 0 ac 0
VINJC cmg cmo dc 0 ac 0
IINJC 0 cmg dc 0 ac 0

* sampling loads
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
save v(otap) v(otan) v(outp) v(outn) v(snp) v(snn) v(cmo) v(cmg) i(vinjp) i(vinjn) i(vinjc)

* inject differential voltage, then differential current
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = -0.5
ac dec 40 1 10g
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = -0.5
ac dec 40 1 10g
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* inject common-mode voltage, then common-mode current
alter @vinjc[acmag] = 1
ac dec 40 1 10g
alter @vinjc[acmag] = 0
alter @iinjc[acmag] = 1
ac dec 40 1 10g

* combine the two injections of each loop, T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv_dm = -(ac1.v(otap) - ac1.v(otan))/(ac1.v(outp) - ac1.v(outn))
let idrive_dm = ac2.i(vinjp) - ac2.i(vinjn)
let ti_dm = idrive_dm/(1 - idrive_dm)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -ac3.v(cmo)/ac3.v(cmg)
let idrive_cm = ac4.i(vinjc)
let ti_cm = idrive_cm/(1 - idrive_cm)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

* The series source moves the OTA's load, so the loaded open-loop gain is the
* return ratio divided by the feedback factor from OUTP, OUTN to the summing nodes.
let beta_dm = (ac1.v(snp) - ac1.v(snn))/(ac1.v(outp) - ac1.v(outn))
let a_ota = t_dm/beta_dm

let mag_dm = db(t_dm)
let mag_cm = db(t_cm)
let ph_dm = 180/pi*cph(t_dm)
let ph_cm = 180/pi*cph(t_cm)
let a0_ota = db(a_ota)
let fc_dm = 0
let fc_cm = 0
meas ac fc_dm when mag_dm=0 fall=1
meas ac fc_cm when mag_cm=0 fall=1
meas ac phase_dm find ph_dm at=fc_dm
meas ac phase_cm find ph_cm at=fc_cm
meas ac a0_low find a0_ota at=10
meas ac t0_low find mag_dm at=10
* Read the CM loop gain at 10 Hz with its sign, because a negative value there means a
* right-half-plane pole in the broken loop and the margin at the crossover certifies nothing.
let t_cm_re = real(t_cm)
meas ac t_cm_low find t_cm_re at=10
let t_cm_10hz = t_cm_low
let a0_db = a0_low
let t0_dm_db = t0_low
let pm_dm_deg = 180 + phase_dm
let pm_cm_deg = 180 + phase_cm
let fc_dm_mhz = fc_dm/1e6
let fc_cm_mhz = fc_cm/1e6
* keep the loop gains for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata loop_gain.dat mag_dm ph_dm mag_cm ph_cm

echo "pm_dm_deg = $&pm_dm_deg"
echo "pm_cm_deg = $&pm_cm_deg"
echo "a0_db = $&a0_db"
echo "fc_dm_mhz = $&fc_dm_mhz"
echo "fc_cm_mhz = $&fc_cm_mhz"
echo "t0_dm_db = $&t0_dm_db"
echo "t_cm_10hz = $&t_cm_10hz"
.endc

.end
