* HERD analog core

.include herd_feedback.sp

.subckt herd_analog VDD VSS INP INN OUTP OUTN VOCM IBIAS T0 T1 T2 T3 T4 T5 SHORT FB_OPEN STROBE COMP

* amplifier with its CM loop closed
XOTA VDD VSS SNP SNN OUTP OUTN VOCM VBP CM CM X1P X1N herd_ota
XBIAS VDD VSS IBIAS VBP herd_bias
XDAC VDD VSS VBP T0 T1 T2 T3 T4 T5 SHORT X1P X1N herd_trim_dac
XCOMP VDD VSS OUTP OUTN STROBE COMP herd_comparator
XFEEDBACK VDD VSS INP INN OUTP OUTN SNP SNN SHORT FB_OPEN herd_feedback

* estimated wire loads
XWIREOP OUTP VSS cparasitic c=30f
XWIREON OUTN VSS cparasitic c=30f
XWIREVBP VBP VSS cparasitic c=20f
XWIRECM CM VSS cparasitic c=5f

.ends herd_analog
