* HERD common-mode feedback

.subckt herd_cmfb VDD VSS OUTP OUTN VOCM VBN CMO

* output sense divider, ratio 1/2
XRSENP OUTP SENSE VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XRSENN OUTN SENSE VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XRSENA SENSE VSS VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XRSENB SENSE VSS VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XCSENP OUTP SENSE cap_cmim w=11u l=11u $ 180 fF
XCSENN OUTN SENSE cap_cmim w=11u l=11u $ 180 fF
XCSENA SENSE VSS cap_cmim w=27.7u l=27.7u $ 1.15 pF
XCSENB SENSE VSS cap_cmim w=27.7u l=27.7u $ 1.15 pF

* reference divider, same ratio
XRREFP VOCM REF VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XRREFN VOCM REF VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XRREFA REF VSS VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XRREFB REF VSS VSS rhigh w=0.5u l=540u $ 1.76 MOhm
XCREFP VOCM REF cap_cmim w=11u l=11u $ 180 fF
XCREFN VOCM REF cap_cmim w=11u l=11u $ 180 fF
XCREFA REF VSS cap_cmim w=27.7u l=27.7u $ 1.15 pF
XCREFB REF VSS cap_cmim w=27.7u l=27.7u $ 1.15 pF

* tail bias from the replica
XMCBN VBC VBN VSS VSS sg13_lv_nmos w=30.16u l=8u ng=8 as=6.409p ad=5.127p ps=41.1u pd=32.88u $ eight load fingers, 10 uA
XMCBP VBC VBC VDD VDD sg13_lv_pmos w=8u l=1.04u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ four tail units

* PMOS comparison pair
XMTAIL CTAIL VBC VDD VDD sg13_lv_pmos w=24u l=1.04u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u $ 12 tail units, 30 uA
XMSEN CMO SENSE CTAIL CTAIL sg13_lv_pmos w=24u l=2.08u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ gm/Id 15, small gate on the divider
XMREF DUMP REF CTAIL CTAIL sg13_lv_pmos w=24u l=2.08u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ gm/Id 15, small gate on the divider

* diode outputs
* Half of the reference side's current is taken from the CMO diode, so its 10 uA moves by 1.5
* times the sense side's change and the share devices copy it 1.5 times. The DC gain to the
* loads is 3.75 times a plain diode's, and the capacitive sense divider takes it back above 0.5 MHz.
XMCMO CMO CMO VSS VSS sg13_lv_nmos w=3.5u l=4u ng=2 as=0.595p ad=0.595p ps=4.18u pd=4.18u $ two dump fingers, 5 uA
XMCX CMO DUMP VSS VSS sg13_lv_nmos w=7u l=4u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u $ two thirds of the dump diode
XMDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=10.5u l=4u ng=6 as=2.38p ad=1.785p ps=16.72u pd=12.54u $ six fingers at 2.5 uA

.ends herd_cmfb
