HERD first-stage output conductance
* Run by make x1 from the project root, which writes build/x1/corner.sp for each corner.
.include build/x1/corner.sp
.include circuits/herd_analog.sp
.include circuits/herd_ota.sp
.include circuits/herd_bias.sp
.include circuits/herd_trim_dac.sp
.include circuits/herd_comparator.sp
.include circuits/herd_switches.sp
.option method=gear reltol=1e-4

* supplies and references
VSUP vdd 0 {vdd}
VVOCM vocm_src 0 0.6
RVOCM vocm_src vocm 1k
IBIAS 0 ibias 10u

* zero differential source with a small AC drive
VSRCP srcp 0 dc 0.2 ac 0.5
VSRCN srcn 0 dc 0.2 ac -0.5
RSRCP srcp inp 500
RSRCN srcn inn 500

* device at mid code with the half-LSB cell dumped
XDUT vdd 0 inp inn outp outn vocm ibias 0 0 0 0 0 vdd 0 0 0 comp herd_analog
CLOADP outp 0 2p
CLOADN outn 0 2p

.control
op

* read the devices on X1P
let gds_lower = @n.xdut.xota.xstage1.xmloadp.nsg13_lv_nmos[gds]
let gds_upper = @n.xdut.xota.xstage1.xmcasp.nsg13_lv_nmos[gds]
let gm_upper = @n.xdut.xota.xstage1.xmcasp.nsg13_lv_nmos[gm] + @n.xdut.xota.xstage1.xmcasp.nsg13_lv_nmos[gmb]
let gds_share = @n.xdut.xota.xstage1.xmcmp.nsg13_lv_nmos[gds]
let gds_pair = @n.xdut.xota.xstage1.xminp.nsg13_lv_pmos[gds]
let gm_pair = @n.xdut.xota.xstage1.xminp.nsg13_lv_pmos[gm] + @n.xdut.xota.xstage1.xminp.nsg13_lv_pmos[gmb]
let id_pair = @n.xdut.xota.xstage1.xminp.nsg13_lv_pmos[ids]
let rdeg = (v(xdut.xota.xstage1.tail) - v(xdut.xota.xstage1.sp))/abs(id_pair)

* The lower load device degenerates the upper one, and Rdeg degenerates the pair.
let load_us = 1e6*gds_upper*gds_lower/(gds_lower + gm_upper + gds_upper)
let pair_us = 1e6*gds_pair/(1 + (gm_pair + gds_pair)*rdeg)
let share_us = 1e6*gds_share
let gm1_us = 1e6*@n.xdut.xota.xstage1.xminp.nsg13_lv_pmos[gm]/(1 + (gm_pair + gds_pair)*rdeg)
let x1_v = v(xdut.x1p)

* take the stage gain inside the loop at 10 Hz
ac lin 1 10 10
setplot op1
let stage1 = abs((ac1.v(xdut.x1p) - ac1.v(xdut.x1n))/(ac1.v(xdut.snp) - ac1.v(xdut.snn)))
let stage1_db = db(stage1)
let total_us = gm1_us/stage1

* The DAC and the Miller branch take what the devices above leave.
let rest_us = total_us - load_us - pair_us - share_us

echo "x1_v = $&x1_v"
echo "load_us = $&load_us"
echo "share_us = $&share_us"
echo "pair_us = $&pair_us"
echo "rest_us = $&rest_us"
echo "total_us = $&total_us"
echo "gm1_us = $&gm1_us"
echo "stage1_db = $&stage1_db"
.endc
.end
