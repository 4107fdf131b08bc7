* Area case: a length that cannot be read

.subckt herd_garbled A VSS
XM1 A A VSS VSS sg13_lv_nmos w=2x l=1u ng=1
.ends herd_garbled
