HERD system bench with the start-up trim

.include circuits/herd_analog.sp
.include circuits/herd.sp

* supply and bias ramp
vdd vdd 0 pwl(0 0 1u {vdd})
ibias 0 ibias pwl(0 0 1u 10u)

* differential source, 500 Ohm per side at 0.2 V common mode
* It holds cal_level differential while the search runs (zero unless a row sets it), returns to
* zero before the trimmed offset is read, then holds +0.1 V and -0.1 V for 1 us each for the gain.
.param cal_level=0
vsp srcp 0 pwl(0 0.2 3.15u 0.2 3.151u {0.2 + cal_level/2} 25u {0.2 + cal_level/2} 25.001u 0.2
+ 26u 0.2 26.001u 0.25 27u 0.25 27.001u 0.15)
vsn srcn 0 pwl(0 0.2 3.15u 0.2 3.151u {0.2 - cal_level/2} 25u {0.2 - cal_level/2} 25.001u 0.2
+ 26u 0.2 26.001u 0.15 27u 0.15 27.001u 0.25)
rsp srcp inp 500
rsn srcn inn 500

* output common-mode reference
vocm vocm_src 0 {0.6 + 0}
rocm vocm_src vocm 1k

* clock and reset
* RST_N rises between clock edges once the supply and bias have settled.
vclk clk 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vrst rst_n 0 pwl(0 0 3.2u 0 3.201u {vdd})

* device under test and loads
xdut vdd 0 inp inn outp outn vocm ibias clk rst_n done herd
clp outp 0 2p
cln outn 0 2p

.control
save v(vdd) v(outp) v(outn) v(done) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5)
tran 10n 28u
let vdiff = v(outp) - v(outn)

* preset every measure so that a failed one is not read as a number
* An average over a window past a run that stopped early reads 0, so a find at each window's end
* shows that the run got there.
let untrimmed_v = -1e30
let trimmed_v = -1e30
let high_v = -1e30
let low_v = -1e30
let supply_start_v = -1e30
let supply_v = -1e30
let supply_end_v = -1e30
let done_v = -1e30
let t0_v = -1e30
let t1_v = -1e30
let t2_v = -1e30
let t3_v = -1e30
let t4_v = -1e30
let t5_v = -1e30

* offset at mid code before the search
meas tran supply_start_v find v(vdd) at=3.1u
meas tran untrimmed_v avg vdiff from=2.5u to=3.1u

* offset and held code after DONE
meas tran supply_v find v(vdd) at=25.95u
meas tran done_v find v(done) at=25.95u
meas tran trimmed_v avg vdiff from=25.4u to=25.95u
meas tran t0_v find v(xdut.t0) at=25.95u
meas tran t1_v find v(xdut.t1) at=25.95u
meas tran t2_v find v(xdut.t2) at=25.95u
meas tran t3_v find v(xdut.t3) at=25.95u
meas tran t4_v find v(xdut.t4) at=25.95u
meas tran t5_v find v(xdut.t5) at=25.95u

* gain from the two held source levels
meas tran supply_end_v find v(vdd) at=27.95u
meas tran high_v avg vdiff from=26.45u to=26.95u
meas tran low_v avg vdiff from=27.45u to=27.95u

* report the figures
if supply_start_v > -1e29 & untrimmed_v > -1e29
  let offset_untrimmed_mv = untrimmed_v / 4 * 1000
  print offset_untrimmed_mv
else
  echo offset_untrimmed_mv = failed
end
if supply_v > -1e29 & done_v > 0.5 * supply_v & trimmed_v > -1e29
  let offset_trimmed_mv = trimmed_v / 4 * 1000
  print offset_trimmed_mv
else
  echo offset_trimmed_mv = failed
end
if supply_v > -1e29 & done_v > 0.5 * supply_v & t0_v > -1e29 & t1_v > -1e29 & t2_v > -1e29 & t3_v > -1e29 & t4_v > -1e29 & t5_v > -1e29
  let half = 0.5 * supply_v
  let code = (t0_v gt half) + 2 * (t1_v gt half) + 4 * (t2_v gt half) + 8 * (t3_v gt half) + 16 * (t4_v gt half) + 32 * (t5_v gt half)
  print code
else
  echo code = failed
end
if supply_end_v > -1e29 & high_v > -1e29 & low_v > -1e29
  let gain = (high_v - low_v) / 0.2
  print gain
else
  echo gain = failed
end
.endc

.end
