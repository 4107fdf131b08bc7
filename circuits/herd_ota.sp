* HERD amplifier core

.include herd_stage1.sp
.include herd_stage2.sp
.include herd_cmfb.sp

.subckt herd_ota VDD VSS INP INN OUTP OUTN VOCM VBP CMO CMG X1P X1N

* stages and CM loop
XSTAGE1 VDD VSS INP INN X1P X1N VBP CMG VBN VBC herd_stage1
XSTAGE2 VDD VSS X1P X1N OUTP OUTN VBP herd_stage2
XCMFB VDD VSS OUTP OUTN VOCM VBN CMO VBC herd_cmfb

.ends herd_ota
