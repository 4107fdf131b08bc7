* HERD common-mode feedback

.subckt herd_cmfb VDD VSS OUTP OUTN VOCM VBN CMO VBC

* output sense divider, ratio 1/2
* The divider is a lag network. Its 1/2 resistive ratio gives the loop its DC gain, and the
* capacitive ratio of 1/15 sets the crossover near 5 MHz. The zero at Rtop x Ctop (0.7 MHz)
* is the closed loop's slow pole, so keep Rtop x Ctop short for start-up.
XRSENP1 OUTP senp1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm, zero at 0.74 MHz with the top caps
XRSENP2 senp1 senp2 VSS rhigh w=0.5u l=92u
XRSENP3 senp2 senp3 VSS rhigh w=0.5u l=92u
XRSENP4 senp3 SENSE VSS rhigh w=0.5u l=92u
XRSENN1 OUTN senn1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm
XRSENN2 senn1 senn2 VSS rhigh w=0.5u l=92u
XRSENN3 senn2 senn3 VSS rhigh w=0.5u l=92u
XRSENN4 senn3 SENSE VSS rhigh w=0.5u l=92u
XRSENA1 SENSE sena1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm
XRSENA2 sena1 sena2 VSS rhigh w=0.5u l=92u
XRSENA3 sena2 sena3 VSS rhigh w=0.5u l=92u
XRSENA4 sena3 VSS VSS rhigh w=0.5u l=92u
XRSENB1 SENSE senb1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm
XRSENB2 senb1 senb2 VSS rhigh w=0.5u l=92u
XRSENB3 senb2 senb3 VSS rhigh w=0.5u l=92u
XRSENB4 senb3 VSS VSS rhigh w=0.5u l=92u
XCSENP OUTP SENSE cap_cmim w=11u l=11u $ 180 fF
XCSENN OUTN SENSE cap_cmim w=11u l=11u $ 180 fF
XCSENA SENSE VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF, DC to HF gain ratio 7.5
XCSENB SENSE VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF

* reference divider, same ratio
XRREFP1 VOCM refp1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm
XRREFP2 refp1 refp2 VSS rhigh w=0.5u l=92u
XRREFP3 refp2 refp3 VSS rhigh w=0.5u l=92u
XRREFP4 refp3 REF VSS rhigh w=0.5u l=92u
XRREFN1 VOCM refn1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm
XRREFN2 refn1 refn2 VSS rhigh w=0.5u l=92u
XRREFN3 refn2 refn3 VSS rhigh w=0.5u l=92u
XRREFN4 refn3 REF VSS rhigh w=0.5u l=92u
XRREFA1 REF refa1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm
XRREFA2 refa1 refa2 VSS rhigh w=0.5u l=92u
XRREFA3 refa2 refa3 VSS rhigh w=0.5u l=92u
XRREFA4 refa3 VSS VSS rhigh w=0.5u l=92u
XRREFB1 REF refb1 VSS rhigh w=0.5u l=92u $ four 0.3 MOhm segments, 1.2 MOhm
XRREFB2 refb1 refb2 VSS rhigh w=0.5u l=92u
XRREFB3 refb2 refb3 VSS rhigh w=0.5u l=92u
XRREFB4 refb3 VSS VSS rhigh w=0.5u l=92u
XCREFP VOCM REF cap_cmim w=11u l=11u $ 180 fF
XCREFN VOCM REF cap_cmim w=11u l=11u $ 180 fF
XCREFA REF VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF, same response as the sense side for VOCM steps
XCREFB REF VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF

* start-up clamps
* Outputs held near VDD at power-up leave the sense divider charged far above REF, and the
* loop would hold the outputs at ground until it discharges. The clamps drain SENSE into the
* low outputs instead. They are off in operation (SENSE stays 0.1 V below the lowest output),
* and the matched pair on REF cancels their leakage at 95 C.
XMSUP SENSE SENSE OUTP VSS sg13_lv_nmos w=2u l=1.04u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ conducts above 0.4 V
XMSUN SENSE SENSE OUTN VSS sg13_lv_nmos w=2u l=1.04u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ conducts above 0.4 V
XMSUA REF REF VOCM VSS sg13_lv_nmos w=2u l=1.04u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ leakage match
XMSUB REF REF VOCM VSS sg13_lv_nmos w=2u l=1.04u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ leakage match

* power-up detector
* At a fast power-up REF sits at VOCM/2 at once, while SENSE charges through the divider, so the
* loop would hold the outputs at VDD for over 2 us at slow. XMDET copies five of the seven dump
* fingers against one tail unit, so SAT rises only when the reference side carries less than a
* quarter of its share, and XMCHG then charges SENSE from VDD. SAT sits near ground in operation,
* which holds the gate of XMCHG 0.3 V below its source.
XMDET SAT DUMP VSS VSS sg13_lv_nmos w=17.5u l=2.08u ng=5 as=3.57p ad=3.57p ps=23.04u pd=23.04u $ five dump fingers
XMDSRC SAT VBC VDD VDD sg13_lv_pmos w=2u l=2.08u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one tail unit, 2.7 uA
XMCHG VDD SAT SENSE VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ weak, so that SENSE does not overshoot REF

* tail bias from the replica
XMCBNL vbcl VBN VSS VSS sg13_lv_nmos w=16u l=8u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u $ eight load fingers, 10 uA
XMCBNU VBC VBN vbcl VSS sg13_lv_nmos w=128u l=1.04u ng=8 as=27.2p ad=21.76p ps=163.4u pd=130.7u $ eight upper fingers of the load composite
XMCBP VBC VBC VDD VDD sg13_lv_pmos w=8u l=2.08u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u $ four tail units, 2.08 um for matching

* PMOS comparison pair
XMTAIL CTAIL VBC VDD VDD sg13_lv_pmos w=24u l=2.08u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u $ 12 tail units, 32 uA at tt, 27 uA at slow with 0.29 V Vds
XMSEN CMO SENSE CTAIL CTAIL sg13_lv_pmos w=48u l=1.04u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u $ gm/Id 17, 0.27 mS
XMREF DUMP REF CTAIL CTAIL sg13_lv_pmos w=48u l=1.04u ng=4 as=12.24p ad=8.16p ps=74.04u pd=49.36u $ gm/Id 17, 0.27 mS

* diode outputs
* XMCX takes 6/7 of the reference side's current out of the CMO diode, which is left with
* 1/7 of it (about 2 uA). A change at the sense input moves the CMO current by 1 + 6/7 times the
* sense side's change, and the two-finger shares copy it twice. The transconductance into X1
* is 3.7 times the pair's, so that mismatch at X1 costs little output common mode.
* The CMO diode and the shares have the length of XMCX and XMDUMP, so the copy ratios follow
* the finger counts. The load finger count of herd_stage1 sets the centre.
XMCMO CMO CMO VSS VSS sg13_lv_nmos w=1.75u l=2.08u ng=1 as=0.595p ad=0.595p ps=4.18u pd=4.18u $ one finger, the shares' length
XMCX CMO DUMP VSS VSS sg13_lv_nmos w=21u l=2.08u ng=6 as=4.76p ad=3.57p ps=30.72u pd=23.04u $ six of the seven dump fingers, 2.08 um for ratio matching
XMDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=24.5u l=2.08u ng=7 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ seven fingers at 2.3 uA

.ends herd_cmfb
