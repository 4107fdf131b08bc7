* HERD first stage

.subckt herd_stage1 VDD VSS INP INN X1P X1N VBP CMG VBN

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
XMLOADP lp VBN VSS VSS sg13_lv_nmos w=62u l=8u ng=31 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ 31 fingers, 38.8 uA, 2 um by 8 um each
XMLOADN ln VBN VSS VSS sg13_lv_nmos w=62u l=8u ng=31 as=10.88p ad=10.88p ps=74.88u pd=74.88u $ 31 fingers, 38.8 uA, 2 um by 8 um each
XMCASP X1P VBN lp VSS sg13_lv_nmos w=496u l=1.04u ng=31 as=87.04p ad=87.04p ps=522.9u pd=522.9u $ 62 times the W/L of the lower device, 1.04 um for its own gds
XMCASN X1N VBN ln VSS sg13_lv_nmos w=496u l=1.04u ng=31 as=87.04p ad=87.04p ps=522.9u pd=522.9u $ 62 times the W/L of the lower device, 1.04 um for its own gds

* CMFB share of the loads
XMCMP X1P CMG VSS VSS sg13_lv_nmos w=3.5u l=2.08u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ two CMO fingers, 3.6 uA at tt, 2.08 um halves its gds on X1
XMCMN X1N CMG VSS VSS sg13_lv_nmos w=3.5u l=2.08u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ two CMO fingers, 3.6 uA at tt, 2.08 um halves its gds on X1

.ends herd_stage1
