* HERD first stage

.subckt herd_stage1 VDD VSS INP INN X1P X1N VBP CMG VBN VBC

* tail source
XMTAIL TAIL VBP VDD VDD sg13_lv_pmos w=128u l=2.08u ng=32 as=23.12p ad=21.76p ps=147.6u pd=138.9u $ 32 units of 4 um, 80 uA, 2.08 um halves the inner CM loop

* degenerated input pair
* The pair's bulk is tied to the tail node. This lowers |Vt| by the body effect and gives
* the tail more headroom at 1.08 V and -40 C.
XRDEGP TAIL SP VSS rppd w=2u l=5.15u $ 700 Ohm, gm1 x Rdeg = 0.5
XRDEGN TAIL SN VSS rppd w=2u l=5.15u $ 700 Ohm, gm1 x Rdeg = 0.5
XMINP X1P INP SP TAIL sg13_lv_pmos w=204u l=1.04u ng=8 as=43.35p ad=34.68p ps=258.4u pd=206.7u $ gm/Id 19 for gm1 0.71 mS at 37 uA, 8 Lmin for output resistance
XMINN X1N INN SN TAIL sg13_lv_pmos w=204u l=1.04u ng=8 as=43.35p ad=34.68p ps=258.4u pd=206.7u $ gm/Id 19 for gm1 0.71 mS at 37 uA, 8 Lmin for output resistance

* replica of the input stage
* A quarter-scale copy of the tail, Rdeg and pair, with its gates on the summing nodes, sets
* the load bias. The loads and the CMFB tail then follow the tail over process and temperature,
* and also when the summing-node common mode moves the tail's drain, which cancels the positive
* common-mode loop that the tail's output conductance closes through Rf. The replica tail has
* the main tail's length, so that the two follow each other over the corners.
* Keep the replica's finger widths equal to the main devices': the kit's sg13_lv_pmos model
* gives a 20.4 um finger 2.5 times the current density of a 25.5 um finger at the same bias.
XMRTAIL RTAIL VBP VDD VDD sg13_lv_pmos w=32u l=2.08u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u $ 8 units of 4 um, 20 uA, a quarter of the tail
XRRDEG1 RTAIL rdeg1 VSS rppd w=2u l=5.15u $ two Rdeg units in series, same drop as Rdeg
XRRDEG2 rdeg1 RS VSS rppd w=2u l=5.15u
XMRINP VBN INP RS RTAIL sg13_lv_pmos w=51u l=1.04u ng=2 as=17.34p ad=8.67p ps=103.4u pd=51.68u $ two fingers of the pair
XMRINN VBN INN RS RTAIL sg13_lv_pmos w=51u l=1.04u ng=2 as=17.34p ad=8.67p ps=103.4u pd=51.68u $ two fingers of the pair
XMVBNL vbnl VBN VSS VSS sg13_lv_nmos w=32u l=8u ng=16 as=6.12p ad=5.44p ps=42.12u pd=37.44u $ 16 load fingers at 1.25 uA
XMVBNU VBN VBN vbnl VSS sg13_lv_nmos w=256u l=1.04u ng=16 as=48.96p ad=43.52p ps=294.1u pd=261.4u $ 16 upper fingers, same composite as the loads

* fixed share of the loads
* Each load is a composite of a narrow 8 um device and a wide 1.04 um device on the same gate.
* The lower device runs near the edge of saturation and degenerates the upper one, which gives
* the load about a tenth of the output conductance of a plain 8 um device (1.2 uS at the fast
* corner with 1.08 V against 10.9 uS) in the same headroom. The second-stage driver runs at
* gm/Id 8 to 12 to hold X1 at 0.34 V to 0.45 V over the corners. At the fast corner with 1.08 V
* and full output swing X1 falls to 0.33 V, the upper device sits about 35 mV inside its
* saturation voltage, and A0 drops by about 1 dB.
XMLOADP lp VBN VSS VSS sg13_lv_nmos w=50u l=8u ng=25 as=8.77p ad=8.77p ps=60.39u pd=60.39u $ 25 fingers, 31.5 uA, 2 um by 8 um each
XMLOADN ln VBN VSS VSS sg13_lv_nmos w=50u l=8u ng=25 as=8.77p ad=8.77p ps=60.39u pd=60.39u $ 25 fingers, 31.5 uA, 2 um by 8 um each
XMCASP X1P VBN lp VSS sg13_lv_nmos w=400u l=1.04u ng=25 as=70.19p ad=70.19p ps=421.7u pd=421.7u $ 62 times the W/L of the lower device, 1.04 um for its own gds
XMCASN X1N VBN ln VSS sg13_lv_nmos w=400u l=1.04u ng=25 as=70.19p ad=70.19p ps=421.7u pd=421.7u $ 62 times the W/L of the lower device, 1.04 um for its own gds

* local common-mode loop at X1
* Each X1 node sits on 2 MOhm of rhigh to X1CM, so X1CM carries the common mode of X1 and
* no differential signal. A fifth of a driver finger senses it against a copy of the stage-2
* load current, and half the difference steals from the diode of six load fingers whose gate
* drives six more fingers on each side. The loop lowers the common-mode resistance at X1 about
* eightfold, which divides the inner loop through the tail and Rf by as much. The diode is fed
* from VBC, the replica's copy in the CMFB, so that the six fingers follow the tail as the other
* loads do. Fed from VBP they fell out of the replica's cancellation and raised the inner loop
* sixfold before the local loop divided it. The strings are bypassed by 0.2 pF to X1CM, because
* the rhigh lines alone left X1CM 0.3 V behind X1 after start-up and the loop then overshot.
XRX1P1 X1P x1p1 VSS rhigh w=0.5u l=92u $ eight 0.25 MOhm segments, 2 MOhm, 0.5 uS on X1
XRX1P2 x1p1 x1p2 VSS rhigh w=0.5u l=92u
XRX1P3 x1p2 x1p3 VSS rhigh w=0.5u l=92u
XRX1P4 x1p3 x1p4 VSS rhigh w=0.5u l=92u
XRX1P5 x1p4 x1p5 VSS rhigh w=0.5u l=92u
XRX1P6 x1p5 x1p6 VSS rhigh w=0.5u l=92u
XRX1P7 x1p6 x1p7 VSS rhigh w=0.5u l=92u
XRX1P8 x1p7 X1CM VSS rhigh w=0.5u l=92u
XRX1N1 X1N x1n1 VSS rhigh w=0.5u l=92u $ eight 0.25 MOhm segments, 2 MOhm, 0.5 uS on X1
XRX1N2 x1n1 x1n2 VSS rhigh w=0.5u l=92u
XRX1N3 x1n2 x1n3 VSS rhigh w=0.5u l=92u
XRX1N4 x1n3 x1n4 VSS rhigh w=0.5u l=92u
XRX1N5 x1n4 x1n5 VSS rhigh w=0.5u l=92u
XRX1N6 x1n5 x1n6 VSS rhigh w=0.5u l=92u
XRX1N7 x1n6 x1n7 VSS rhigh w=0.5u l=92u
XRX1N8 x1n7 X1CM VSS rhigh w=0.5u l=92u
XCX1P X1P X1CM cap_cmim w=11.5u l=11.5u $ 0.2 pF, X1CM follows the X1 common mode within the rhigh's lag
XCX1N X1N X1CM cap_cmim w=11.5u l=11.5u $ 0.2 pF, X1CM follows the X1 common mode within the rhigh's lag
XMXSEN CMERR X1CM VSS VSS sg13_lv_nmos w=0.85u l=1.04u ng=1 as=0.289p ad=0.289p ps=2.38u pd=2.38u $ driver length, 3.1 uA at the balance of the drivers and their loads
XMXREF CMERR VBP VDD VDD sg13_lv_pmos w=4.8u l=1.04u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u $ stage-2 load length, 5.8 uA, leaves 2.7 uA in the error diode
XMXERR CMERR CMERR VSS VSS sg13_lv_nmos w=2u l=2.08u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ error diode, never starved in operation
XMXSTL VBL CMERR VSS VSS sg13_lv_nmos w=1u l=2.08u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half the error current, sets the loop gain near eight
XMXFEED VBL VBC VDD VDD sg13_lv_pmos w=7.1u l=2.08u ng=1 as=2.414p ad=2.414p ps=14.88u pd=14.88u $ 8.6 uA from the replica's VBC, puts the output common mode at 598 mV for the hot start-up
XMVBLL vbll VBL VSS VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.106p ad=2.106p ps=14.49u pd=14.49u $ six load fingers
XMVBLU VBL VBL vbll VSS sg13_lv_nmos w=96u l=1.04u ng=6 as=16.85p ad=16.85p ps=101.2u pd=101.2u $ six upper fingers, same composite as the loads
XMLOCLP llp VBL VSS VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.106p ad=2.106p ps=14.49u pd=14.49u $ six load fingers, 7.1 uA
XMLOCLN lln VBL VSS VSS sg13_lv_nmos w=12u l=8u ng=6 as=2.106p ad=2.106p ps=14.49u pd=14.49u $ six load fingers, 7.1 uA
XMLOCUP X1P VBL llp VSS sg13_lv_nmos w=96u l=1.04u ng=6 as=16.85p ad=16.85p ps=101.2u pd=101.2u $ upper fingers of the local share
XMLOCUN X1N VBL lln VSS sg13_lv_nmos w=96u l=1.04u ng=6 as=16.85p ad=16.85p ps=101.2u pd=101.2u $ upper fingers of the local share

* CMFB share of the loads
XMCMP X1P CMG VSS VSS sg13_lv_nmos w=3.5u l=2.08u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ two CMO fingers, 4.0 uA at tt, 2.08 um halves its gds on X1
XMCMN X1N CMG VSS VSS sg13_lv_nmos w=3.5u l=2.08u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ two CMO fingers, 4.0 uA at tt, 2.08 um halves its gds on X1

.ends herd_stage1
