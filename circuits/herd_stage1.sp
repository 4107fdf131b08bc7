* HERD first stage

.subckt herd_stage1 VDD VSS INP INN X1P X1N VBP CMG VBN

* tail source
XMTAIL TAIL VBP VDD VDD sg13_lv_pmos w=64u l=1.04u ng=32 as=11.56p ad=10.88p ps=79.56u pd=74.88u $ 32 VBP units, 80 uA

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
* common-mode loop that the tail's output conductance closes through Rf.
* Keep the replica's finger widths equal to the main devices': the kit's sg13_lv_pmos model
* gives a 20.4 um finger 2.5 times the current density of a 25.5 um finger at the same bias.
XMRTAIL RTAIL VBP VDD VDD sg13_lv_pmos w=16u l=1.04u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u $ 8 VBP units, 20 uA, a quarter of the tail
XRRDEG1 RTAIL rdeg1 VSS rppd w=2u l=5.15u $ two Rdeg units in series, same drop as Rdeg
XRRDEG2 rdeg1 RS VSS rppd w=2u l=5.15u
XMRINP VBN INP RS RTAIL sg13_lv_pmos w=51u l=1.04u ng=2 as=17.34p ad=8.67p ps=103.4u pd=51.68u $ two fingers of the pair
XMRINN VBN INN RS RTAIL sg13_lv_pmos w=51u l=1.04u ng=2 as=17.34p ad=8.67p ps=103.4u pd=51.68u $ two fingers of the pair
XMVBN VBN VBN VSS VSS sg13_lv_nmos w=60.32u l=8u ng=16 as=11.54p ad=10.25p ps=73.98u pd=65.76u $ 16 load fingers at 1.25 uA

* fixed share of the loads
XMLOADP X1P VBN VSS VSS sg13_lv_nmos w=113.1u l=8u ng=30 as=20.51p ad=19.23p ps=131.5u pd=123.3u $ 30 fingers, 37.5 uA, L = 8 um for A0, wide for X1 near 0.27 V
XMLOADN X1N VBN VSS VSS sg13_lv_nmos w=113.1u l=8u ng=30 as=20.51p ad=19.23p ps=131.5u pd=123.3u $ 30 fingers, 37.5 uA, L = 8 um for A0, wide for X1 near 0.27 V

* CMFB share of the loads
XMCMP X1P CMG VSS VSS sg13_lv_nmos w=3.5u l=1.04u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ two CMO fingers, 4.4 uA with the mid-code DAC current
XMCMN X1N CMG VSS VSS sg13_lv_nmos w=3.5u l=1.04u ng=2 as=1.19p ad=0.595p ps=8.36u pd=4.18u $ two CMO fingers, 4.4 uA with the mid-code DAC current

.ends herd_stage1
