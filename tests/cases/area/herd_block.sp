* Area case: undrawn part

.subckt herd_block A VSS
XC1 A VSS cap_cmim w=10u l=10u
XW1 A VSS cparasitic c=10f
.ends herd_block
