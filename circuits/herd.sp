* HERD top level with the trim search

.subckt herd VDD VSS INP INN OUTP OUTN VOCM IBIAS CLK RST_N DONE

* analog core
xanalog VDD VSS INP INN OUTP OUTN VOCM IBIAS T0 T1 T2 T3 T4 T5 SHORT FB_OPEN STROBE COMP herd_analog

* sense the clock, reset and comparator
asense [%vd(CLK VSS) %vd(RST_N VSS) %vd(COMP VSS)] [clk_d rst_n_d comp_d] herd_sense
.model herd_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p

* trim search
* Its library is built by logic/build.sh, and signoff writes the project root in place of $ROOT.
asar [clk_d rst_n_d comp_d] [t5_d t4_d t3_d t2_d t1_d t0_d short_d fb_open_d strobe_d done_d] herd_sar
.model herd_sar d_cosim simulation="$ROOT/build/sar/herd_trim_sar_cosim.so" delay=100p

* drive the code and phase lines
adrive [t5_d t4_d t3_d t2_d t1_d t0_d short_d fb_open_d strobe_d done_d]
+ [%vd(T5 VSS) %vd(T4 VSS) %vd(T3 VSS) %vd(T2 VSS) %vd(T1 VSS) %vd(T0 VSS)
+ %vd(SHORT VSS) %vd(FB_OPEN VSS) %vd(STROBE VSS) %vd(DONE VSS)] herd_drive
.model herd_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p

.ends herd
