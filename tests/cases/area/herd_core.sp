* Area case: drawn part

.subckt herd_core A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=2u l=1u ng=2 as=0.5p ad=0.5p ps=3u pd=3u $ pair
XR1 A B VSS rppd w=1u l=10u
.ends herd_core
