* HERD common-mode feedback

.subckt herd_cmfb VDD VSS OUTP OUTN VOCM VBP CMO

* output sense divider, ratio 1/2
XRSENP OUTP SENSE VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRSENN OUTN SENSE VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRSENA SENSE VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRSENB SENSE VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XCSENP OUTP SENSE cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCSENN OUTN SENSE cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCSENA SENSE VSS cap_cmim w=5.8u l=5.8u $ 50 fF, with the gate and rhigh ends keeps the ratio flat
XCSENB SENSE VSS cap_cmim w=5.8u l=5.8u $ 50 fF, with the gate and rhigh ends keeps the ratio flat

* reference divider, same ratio
XRREFP VOCM REF VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRREFN VOCM REF VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRREFA REF VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XRREFB REF VSS VSS rhigh w=0.5u l=135u $ 440 kOhm unit
XCREFP VOCM REF cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCREFN VOCM REF cap_cmim w=8.16u l=8.16u $ 100 fF, above the pair's gate
XCREFA REF VSS cap_cmim w=5.8u l=5.8u $ 50 fF, with the gate and rhigh ends keeps the ratio flat
XCREFB REF VSS cap_cmim w=5.8u l=5.8u $ 50 fF, with the gate and rhigh ends keeps the ratio flat

* PMOS comparison pair
XMTAIL CTAIL VBP VDD VDD sg13_lv_pmos w=32u l=1.04u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u $ 16 VBP units, 40 uA
XMSEN CMO SENSE CTAIL CTAIL sg13_lv_pmos w=24u l=0.52u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ gm/Id 15, small gate on the divider
XMREF DUMP REF CTAIL CTAIL sg13_lv_pmos w=24u l=0.52u ng=2 as=8.16p ad=4.08p ps=49.36u pd=24.68u $ gm/Id 15, small gate on the divider

* diode outputs
XMCMO CMO CMO VSS VSS sg13_lv_nmos w=14u l=4u ng=8 as=2.975p ad=2.38p ps=20.9u pd=16.72u $ 20 uA, 10 /V, L of the CMFB share
XMDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=14u l=4u ng=8 as=2.975p ad=2.38p ps=20.9u pd=16.72u $ matches the CMO diode

.ends herd_cmfb
