* HERD common-mode feedback

.subckt herd_cmfb VDD VSS OUTP OUTN VOCM VBN CMO

* output sense divider, ratio 1/2
XRSENP OUTP SENSE VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRSENN OUTN SENSE VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRSENA SENSE VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRSENB SENSE VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XCSENP OUTP SENSE cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCSENN OUTN SENSE cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCSENA SENSE VSS cap_cmim w=20.8u l=20.8u $ 650 fF, divides by 7.5 above 0.5 MHz
XCSENB SENSE VSS cap_cmim w=20.8u l=20.8u $ 650 fF, divides by 7.5 above 0.5 MHz

* reference divider, same ratio
XRREFP VOCM REF VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRREFN VOCM REF VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRREFA REF VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRREFB REF VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XCREFP VOCM REF cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCREFN VOCM REF cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCREFA REF VSS cap_cmim w=20.8u l=20.8u $ matches the sense divider
XCREFB REF VSS cap_cmim w=20.8u l=20.8u $ matches the sense divider

* tail bias from the replica
XMCBN VBC VBN VSS VSS sg13_lv_nmos w=15.08u l=8u ng=4 as=3.845p ad=2.564p ps=24.66u pd=16.44u $ four load fingers, 10 uA
XMCBP VBC VBC VDD VDD sg13_lv_pmos w=8u l=1.04u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ four tail units

* PMOS comparison pair
XMTAIL CTAIL VBC VDD VDD sg13_lv_pmos w=32u l=1.04u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u $ 16 tail units, 40 uA
XMSEN CMO SENSE CTAIL CTAIL sg13_lv_pmos w=24u l=0.52u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ gm/Id 15, small gate on the divider
XMREF DUMP REF CTAIL CTAIL sg13_lv_pmos w=24u l=0.52u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ gm/Id 15, small gate on the divider

* diode outputs
* Half of the reference side's current is taken from the CMO diode, so its 10 uA moves by 1.5
* times the sense side's change and the share devices copy it 1.5 times. The DC gain to the
* loads is 3.75 times a plain diode's, and the capacitive sense divider takes it back above 0.5 MHz.
XMCMO CMO CMO VSS VSS sg13_lv_nmos w=7u l=4u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u $ four 1.75 um fingers, 10 uA
XMCX CMO DUMP VSS VSS sg13_lv_nmos w=7u l=4u ng=4 as=1.785p ad=1.19p ps=12.54u pd=8.36u $ half of the dump diode
XMDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=14u l=4u ng=8 as=2.975p ad=2.38p ps=20.9u pd=16.72u $ 20 uA, eight 1.75 um fingers

.ends herd_cmfb
