* Area case: no device

.subckt herd_empty A VSS
XW1 A VSS cparasitic c=10f
.ends herd_empty
